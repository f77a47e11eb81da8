* Bukaro standby bench: supply current at PD=1 after a 10 us ramp with PD high, read 280 to 300 us
.include ../blocks/bukaro.spice
.include package.spice
.include tester.inc

Vsup vboard 0 pwl(0 0 10u {vdd} 300u {vdd})
Vport1 src1 0 0
Vport2 src2 0 0
Vls lsgnd 0 0
Xpkg src1 p1 src2 p2 vboard lsgnd rfin lsrc ltank rfout vdd vss bukaro_package
Xdut vdd vss rfin lsrc ltank rfout trim2 trim1 trim0 tsel atb pd ib_mix bukaro

.control
* PD high from the start, following the ramp
alterparam pd_bit = 1
reset

* The supply current is read from a transient: an operating point could settle a self-biased loop
* that PD failed to stop into its off state.
* After the ramp the follower keeps charging the output's DC block with its subthreshold current,
* which falls as 1/t (about 180 nA at 30 us, 16 nA at 300 us at tt), so the run is long.
tran 10n 300u 0 1u
let supply_current = -i(vsup)
meas tran i_vdd avg supply_current from=280u to=300u
meas tran i_ls avg i(vls) from=280u to=300u
let i_vdd_ua = i_vdd*1e6
let i_ls_ua = i_ls*1e6
echo "i_vdd_ua = $&i_vdd_ua"
echo "i_ls_ua = $&i_ls_ua"
.endc
.end
