* Bukaro start-up bench: supply ramp (10 us unless ramp_us is set) with the picked code, then 20 us at vdd
.include ../blocks/bukaro.spice
.include package.spice
.include tester.inc

* ramp = 0 holds the supply at vdd for the pick and the operating point
.param ramp = 0
.param ramp_us = 10
.csparam ramp_us = {ramp_us}
Vsup vboard 0 pwl(0 {vdd*(1-ramp)} {ramp_us*1u} {vdd} {ramp_us*1u + 20u} {vdd})
Vport1 src1 0 0
Vport2 src2 0 0
Vls lsgnd 0 0
Xpkg src1 p1 src2 p2 vboard lsgnd rfin lsrc ltank rfout vdd vss bukaro_package
Xdut vdd vss rfin lsrc ltank rfout trim2 trim1 trim0 tsel atb pd ib_mix bukaro

.control
.include trim_pick.inc

* operating point that the rf bench works from
op
let ls_op = i(vls)
let rest_op = -i(vsup) - i(vls)
set ls_op_amps = $&ls_op
set rest_op_amps = $&rest_op

* ramp from zero, then 20 us at vdd
alterparam ramp = 1
reset
let ramp_end = ramp_us*1u
let run_end = ramp_end + 20u
set ramp_end = $&ramp_end
let end_reading = run_end - 1n
set run_end = $&run_end
set end_reading = $&end_reading
tran 10n $run_end 0 20n
let ls_current = i(vls)
let rest_current = -i(vsup) - i(vls)
meas tran ls_end find ls_current at=$end_reading
meas tran rest_end find rest_current at=$end_reading
write startup_wave.raw v(vboard) ls_current rest_current
* The state reached must be the one that gain and noise are judged in. A bias that never starts,
* or starts into another state, prints 99 us.
let ls_error_pct = 100*abs(ls_end/$ls_op_amps - 1)
let rest_error_pct = 100*abs(rest_end/$rest_op_amps - 1)
let t_start_us = 99
if ls_error_pct < 3
  if rest_error_pct < 3
    let ls_band = abs(ls_current/ls_end - 1) - 0.01
    let rest_band = abs(rest_current/rest_end - 1) - 0.01
    meas tran ls_settled when ls_band=0 cross=last
    meas tran rest_settled when rest_band=0 cross=last
    let t_start_us = (max(ls_settled, rest_settled) - $ramp_end)*1e6
    if t_start_us < 0
      let t_start_us = 0
    end
  end
end

echo "t_start_us = $&t_start_us"
echo "ls_error_pct = $&ls_error_pct"
echo "rest_error_pct = $&rest_error_pct"
let ls_ma = ls_end*1e3
let rest_ma = rest_end*1e3
echo "ls_ma = $&ls_ma"
echo "rest_ma = $&rest_ma"
echo "code = $picked_code"
.endc
.end
