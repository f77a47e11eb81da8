* Bukaro detector alone: ATB step for a -35 dBm tone at RFOUT, and the hold node's DC
.include ../../blocks/bukaro_det.spice

.param f0 = 401.635e6
.param amp = 0.05
.param ton = {600/f0}

* reltol as in the other detector benches (doc/failure_det_reltol.md)
.options reltol=1e-5

* supply and test mode
Vdd vdd 0 {vdd}
Vss vss 0 0
Vtsel tsel 0 {vdd}

* The PTAT block sources 10 uA into IB_DET at TSEL=1 and leaves IB_TEST off.
Iibdet vdd ibdet 10u
Iibtest vdd ibtest 0

* -35 dBm at port 1 gives about 50 mV at RFOUT. The buffer output and the 50 ohm port in parallel
* drive it through 25 ohm, at the DC level that the calibration curve was made at.
Brf src 0 v = 0.9 + amp*sin(2*pi*f0*(time - ton))*(time > ton ? 1 : 0)
Rsrc src rfout 25

Xdut vdd vss rfout tsel ibdet ibtest atb bukaro_det

* tester's meter on ATB
Rmeter atb 0 1meg
Cmeter atb 0 10p

.control
tran 50p 3.49u 0 50p
meas tran atb_off avg v(atb) from=1.245u to=1.494u
meas tran atb_on avg v(atb) from=3.237u to=3.486u
meas tran hold_off avg v(xdut.hold) from=1.245u to=1.494u
let step_mv = (atb_on - atb_off)*1e3
echo "step_mv = $&step_mv"
echo "hold_dc_v = $&hold_off"
.endc
.end
