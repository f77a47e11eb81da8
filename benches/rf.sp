* Bukaro rf bench: S-parameters from 10 MHz to 10 GHz and NF at 401.635 MHz, after the trim pick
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

* port 1 driving
ac dec 40 10e6 10e9
write rf_sweep_1.raw v(p1) v(p2) v(ltank) v(rfout)
ac lin 1 401.635e6 401.635e6
write rf_f0_1.raw v(p1) v(p2) v(ltank) v(rfout)

* port 2 driving
alter @vport1[acmag] = 0
alter @vport2[acmag] = 1
ac dec 40 10e6 10e9
write rf_sweep_2.raw v(p1) v(p2) v(ltank) v(rfout)
ac lin 1 401.635e6 401.635e6
write rf_f0_2.raw v(p1) v(p2) v(ltank) v(rfout)

* noise against port 1
alter @vport1[acmag] = 1
alter @vport2[acmag] = 0
noise v(p2) vport1 lin 1 401.635e6 401.635e6
write rf_noise.raw inoise_spectrum onoise_spectrum

echo "code = $picked_code"
echo "reading_ua = $picked_reading"
.endc
.end
