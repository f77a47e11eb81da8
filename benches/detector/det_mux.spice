* Bukaro detector: test bus mux, TSEL pull-down, hold output resistance and RFOUT load

.include ../../blocks/bukaro_det.spice
.param f0=401.635e6
.options reltol=1e-5

Vdd vdd 0 {vdd}
Vss vss 0 0

* Xon, TSEL=1 with the meter on ATB and a 0.25 uA step into ATB at 1 us
Vtsel_on tsel_on 0 {vdd}
Iibdet_on vdd ibdet_on 10u
Iibtest_on vdd ibtest_on 0
Vrf_on src_on 0 dc 0.9 ac 1
Rsrc_on src_on rfout_on 25
Xon vdd vss rfout_on tsel_on ibdet_on ibtest_on atb_on bukaro_det
Rmeter_on atb_on 0 1meg
Cmeter_on atb_on 0 10p
Istep_on 0 atb_on pwl(0 0 1u 0 1.01u 0.25u)

* Xoff, TSEL=0 with the tester holding ATB at 0.9 V and a 100 mV tone at RFOUT
Vtsel_off tsel_off 0 0
Iibdet_off vdd ibdet_off 0
Iibtest_off vdd ibtest_off 10u
Vrf_off src_off 0 dc 0.9 ac 1 sin(0.9 0.1 {f0})
Rsrc_off src_off rfout_off 25
Xoff vdd vss rfout_off tsel_off ibdet_off ibtest_off atb_off bukaro_det
Vatb_off atb_off 0 0.9

* Xopen, TSEL left open after starting at VDD
Iibdet_open vdd ibdet_open 0
Iibtest_open vdd ibtest_open 0
Vrf_open src_open 0 0.9
Rsrc_open src_open rfout_open 25
Xopen vdd vss rfout_open tsel_open ibdet_open ibtest_open atb_open bukaro_det
Rmeter_open atb_open 0 1meg
Cmeter_open atb_open 0 10p
.ic v(tsel_open)={vdd}

.control
tran 50p 2u 0 50p
meas tran hold_dc_v avg v(xon.hold) from=0.75u to=1u
meas tran atb_before avg v(atb_on) from=0.75u to=1u
meas tran atb_after avg v(atb_on) from=1.75u to=2u
meas tran ibdet_v avg v(ibdet_on) from=0.75u to=1u
meas tran tsel_pd_a avg i(vtsel_on) from=0.75u to=1u
meas tran atb_test_a avg i(vatb_off) from=1u to=2u
meas tran ibtest_v avg v(ibtest_off) from=1u to=2u
meas tran tsel_open_v avg v(tsel_open) from=1.75u to=2u
let rmeas = (atb_after - atb_before)/0.25e-6
let zout_kohm = 1/(1/rmeas - 1/1e6)/1000
let tsel_pd_ua = -tsel_pd_a*1e6
let atb_test_ua = atb_test_a*1e6
let ibtest_drop_mv = (ibtest_v - 0.9)*1000
print hold_dc_v ibdet_v zout_kohm tsel_pd_ua atb_test_ua ibtest_drop_mv tsel_open_v
ac lin 1 401.635e6 401.635e6
let rfout_on_ff = imag(-i(vrf_on))/(2*pi*401.635e6)*1e15
let rfout_off_ff = imag(-i(vrf_off))/(2*pi*401.635e6)*1e15
print rfout_on_ff rfout_off_ff
.endc

.end
