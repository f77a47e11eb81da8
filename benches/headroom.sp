* Bukaro large-signal headroom: gain at -40 and -20 dBm at 401.635 MHz from a transient, after the trim pick
.include ../blocks/bukaro.spice
.include package.spice
.include tester.inc

* open-circuit amplitude of port 1 for a given available power into 50 ohm
.param pin_dbm = -40
.param amp = {sqrt(8*50*1e-3*pwr(10, pin_dbm/10))}
Vsup vboard 0 {vdd}
Vport1 src1 0 dc 0 sin(0 {amp} 401.635e6)
Vport2 src2 0 0
Vls lsgnd 0 0
Xpkg src1 p1 src2 p2 vboard lsgnd rfin lsrc ltank rfout vdd vss bukaro_package
Xdut vdd vss rfin lsrc ltank rfout trim2 trim1 trim0 tsel atb pd ib_mix bukaro

.control
.include trim_pick.inc

* The fundamental at port 2 is taken over 16 periods (39.84 ns) after 60 ns of settling.
alterparam pin_dbm = -40
reset
tran 10p 99.84n 0 10p
let in_phase = v(p2)*cos(2*pi*401.635e6*time)
let quadrature = v(p2)*sin(2*pi*401.635e6*time)
meas tran i_sum integ in_phase from=60n to=99.84n
meas tran q_sum integ quadrature from=60n to=99.84n
let small = 20*log10(2*sqrt(i_sum^2 + q_sum^2)/39.84e-9/(sqrt(8*50*1e-7)/2))
set small_db = $&small

alterparam pin_dbm = -20
reset
tran 10p 99.84n 0 10p
let in_phase = v(p2)*cos(2*pi*401.635e6*time)
let quadrature = v(p2)*sin(2*pi*401.635e6*time)
meas tran i_sum integ in_phase from=60n to=99.84n
meas tran q_sum integ quadrature from=60n to=99.84n
let large = 20*log10(2*sqrt(i_sum^2 + q_sum^2)/39.84e-9/(sqrt(8*50*1e-5)/2))
let small = $small_db
let compression = small - large
echo "gain_small_db = $&small"
echo "gain_m20dbm_db = $&large"
echo "compression_m20dbm_db = $&compression"
echo "code = $picked_code"
.endc
.end
