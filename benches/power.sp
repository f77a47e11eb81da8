* Bukaro power bench: mean supply current with test mode off, after the trim pick
.include ../blocks/bukaro.spice
.include package.spice
.include tester.inc

Vsup vboard 0 {vdd}
Vport1 src1 0 0
Vport2 src2 0 0
Vls lsgnd 0 0
Xpkg src1 p1 src2 p2 vboard lsgnd rfin lsrc ltank rfout vdd vss bukaro_package
Xdut vdd vss rfin lsrc ltank rfout trim2 trim1 trim0 tsel atb pd ib_mix bukaro

.control
.include trim_pick.inc

tran 1n 1u
meas tran supply_current avg i(vsup) from=0.5u to=1u
let p_mw = -supply_current*$keep_vdd*1e3
echo "p_mw = $&p_mw"
echo "code = $picked_code"
.endc
.end
