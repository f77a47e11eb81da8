* Bukaro test mode bench: -35 dBm tone off then on, ATB read by the meter, then S21 from .sp
.include ../blocks/bukaro.spice
.include package.spice
.include tester.inc

* -35 dBm available from port 1 is 11.25 mV of EMF amplitude. The tone starts at a zero crossing.
.param tone_emf = 11.247m
.param tone_start = 0.5u

* The ATB step is a few mV on a node near 0.27 V, which the default reltol does not resolve. At
* reltol=1e-4 the time step must also be capped at 70 ps, about 36 points a period
* (doc/failure_det_reltol.md).
.options reltol=1e-4
Vsup vboard 0 {vdd}
Vport1 src1 tone dc 0 ac 1
Btone tone 0 v = {tone_emf}*sin(2*3.14159265*401.635e6*(time - tone_start))*(time > tone_start ? 1 : 0)
Vport2 src2 0 dc 0 ac 0
Vls lsgnd 0 0
Xpkg src1 p1 src2 p2 vboard lsgnd rfin lsrc ltank rfout vdd vss bukaro_package
Xdut vdd vss rfin lsrc ltank rfout trim2 trim1 trim0 tsel atb pd ib_mix bukaro

.control
alterparam tsel_bit = 1
alterparam atb_hold = 0
reset
.include trim_pick.inc

* tone off, then on
tran 0.07n 3u 0 0.07n
meas tran atb_off avg v(atb) from=0.3u to=0.5u
meas tran atb_on avg v(atb) from=2.7u to=3u
let delta_v_mv = (atb_on - atb_off)*1e3
echo "delta_v_mv = $&delta_v_mv"
echo "hold_dc_v = $&atb_off"

* S21 at the same corner
ac lin 1 401.635e6 401.635e6
write testmode_f0.raw v(p1) v(p2)
echo "code = $picked_code"
.endc
.end
