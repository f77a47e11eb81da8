* Bukaro wake-up bench: supply steady, PD high until RFIN sits near 0 V, then PD falls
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

* operating point at PD=0 with the picked code
op
let ls_op = i(vls)
let rest_op = -i(vsup) - i(vls)
set ls_op_amps = $&ls_op
set rest_op_amps = $&rest_op

* PD high from the start, released at 5 us
* The run starts from the operating point at PD=1, which holds every node of the bias at a rail,
* so RFIN starts at 0 V as after a long power-down.
alterparam pd_bit = 1
alterparam pd_fall_us = 5
reset
tran 10n 20u 0 20n
let ls_current = i(vls)
let rest_current = -i(vsup) - i(vls)
meas tran rfin_at_release find v(rfin) at=4.99u
meas tran ls_end find ls_current at=19.99u
meas tran rest_end find rest_current at=19.99u
write wakeup_wave.raw v(pd) v(rfin) v(xdut.precharge) ls_current rest_current

* A bias that does not come back, or comes back into another state, prints 99 us.
let ls_error_pct = 100*abs(ls_end/$ls_op_amps - 1)
let rest_error_pct = 100*abs(rest_end/$rest_op_amps - 1)
let t_wake_us = 99
if ls_error_pct < 3
  if rest_error_pct < 3
    let ls_band = abs(ls_current/ls_end - 1) - 0.01
    let ls_settled = 104e-6
    meas tran ls_settled when ls_band=0 cross=last
    let t_wake_us = (ls_settled - 5e-6)*1e6
  end
end

echo "t_wake_us = $&t_wake_us"
echo "rfin_at_release_v = $&rfin_at_release"
echo "ls_error_pct = $&ls_error_pct"
echo "rest_error_pct = $&rest_error_pct"
echo "code = $picked_code"
.endc
.end
