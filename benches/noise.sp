* Bukaro noise split: each device's share of the output noise at 401.635 MHz, after the trim pick
.include ../blocks/bukaro.spice
.include package.spice
.include tester.inc

Vsup vboard 0 {vdd}
Vport1 src1 0 dc 0 ac 1
Vport2 src2 0 dc 0 ac 0
Vls lsgnd 0 0
Xpkg src1 p1 src2 p2 vboard lsgnd rfin lsrc ltank rfout vdd vss bukaro_package
Xdut vdd vss rfin lsrc ltank rfout trim2 trim1 trim0 tsel atb pd ib_mix bukaro

.control
.include trim_pick.inc

* one point per summary keeps every contributor in the spectrum plot
noise v(p2) vport1 lin 1 401.635e6 401.635e6 1
setplot noise1
write noise_split.raw all
echo "code = $picked_code"
.endc
.end
