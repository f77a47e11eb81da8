* Bukaro detector: ATB step for a 401.635 MHz tone switched on and off at RFOUT

.include ../../blocks/bukaro_det.spice

* amp, ibdet and rfout_dc are set by signoff sim --at (benches/detector/detbench.py)
.param amp=0.05 ibdet=10u rfout_dc=0.9
.param f0=401.635e6 ton={600/f0} toff={1400/f0}

* reltol is 1e-5 because at the default of 1e-3 the step at 20 mV comes out 2 to 6 % high and moves
* with the time step.
.options reltol=1e-5

* supplies and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Vtsel tsel 0 {vdd}
Iibdet vdd ibdet {ibdet}
Iibtest vdd ibtest 0

* buffer output, 25 ohm
Brf src 0 V = {rfout_dc} + {amp}*u(time-ton)*u(toff-time)*sin(2*pi*f0*(time-ton))
Rsrc src rfout 25

Xdut vdd vss rfout tsel ibdet ibtest atb bukaro_det

* ATB meter
Rmeter atb 0 1meg
Cmeter atb 0 10p

.control
tran 50p 5.48u 0 50p
meas tran atb_off_v avg v(atb) from=1.245u to=1.494u
meas tran atb_on_v avg v(atb) from=3.237u to=3.486u
meas tran atb_end_v avg v(atb) from=5.229u to=5.478u
meas tran hold_dc_v avg v(xdut.hold) from=1.245u to=1.494u
meas tran ibias_a avg i(vdd) from=1.245u to=1.494u
let dv_mv = (atb_on_v - atb_off_v)*1000
let idd_ua = -ibias_a*1e6
print hold_dc_v atb_off_v atb_on_v atb_end_v dv_mv idd_ua
wrdata det_tone_atb.txt v(atb)
.endc

.end
