* Bukaro band bench: S-parameters and NF from 354.2 to 462.5 MHz, and S-parameters from 10 MHz to 10 GHz, after the trim pick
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

* port 1 driving, 0.1 MHz steps in the band
ac lin 1084 354.2e6 462.5e6
write band_1.raw v(p1) v(p2)
ac dec 100 10e6 10e9
write wide_1.raw v(p1) v(p2)

* port 2 driving
alter @vport1[acmag] = 0
alter @vport2[acmag] = 1
ac lin 1084 354.2e6 462.5e6
write band_2.raw v(p1) v(p2)
ac dec 100 10e6 10e9
write wide_2.raw v(p1) v(p2)

* noise against port 1
alter @vport1[acmag] = 1
alter @vport2[acmag] = 0
noise v(p2) vport1 lin 1084 354.2e6 462.5e6
* the spectrum, not the integrated plot that follows it
setplot previous
write band_noise.raw inoise_spectrum onoise_spectrum

echo "code = $picked_code"
.endc
.end
