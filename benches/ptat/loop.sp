* Bukaro PTAT: current steps into the core loop and the Vgs/R loop, overshoot and settling
.include ../../blocks/bukaro_ptat.spice

Vsup vdd 0 {vdd}
Xptat vdd 0 0 0 0 0 lna buf det test cas 0 mix pre bukaro_ptat
Vlna lna 0 0.75
Vbuf buf 0 0.75
Vdet det 0 0.9
Vtest test 0 0.9
Vcas cas 0 1.1
Vmix mix 0 0.7

* steps of about 2 % of each loop's current, one at 1 us and one at 6 us
Icore 0 xptat.nb pulse(0 0.2u 1u 1n 1n 20u 40u)
Ii2 0 xptat.g2 pulse(0 0.2u 6u 1n 1n 20u 40u)

.control
set num_threads=1
tran 2n 11u 0 2n

* core loop, seen at nb; I2 loop, seen at the I2 diode pd
let core_y = v(xptat.nb)
let i2_y = v(xptat.pi2)
meas tran core_before find core_y at=0.99u
meas tran core_after find core_y at=5.9u
meas tran core_max max core_y from=1u to=5.9u
meas tran core_min min core_y from=1u to=5.9u
meas tran i2_before find i2_y at=5.99u
meas tran i2_after find i2_y at=10.9u
meas tran i2_max max i2_y from=6u to=10.9u
meas tran i2_min min i2_y from=6u to=10.9u

* overshoot beyond the final value, as a share of the step; 999 when the step moved nothing
let core_step = core_after - core_before
let core_overshoot_pct = 999
if abs(core_step) > 1e-6
  if core_step > 0
    let core_overshoot_pct = (core_max - core_after)/core_step*100
  else
    let core_overshoot_pct = (core_min - core_after)/core_step*100
  end
end
let i2_step = i2_after - i2_before
let i2_overshoot_pct = 999
if abs(i2_step) > 1e-6
  if i2_step > 0
    let i2_overshoot_pct = (i2_max - i2_after)/i2_step*100
  else
    let i2_overshoot_pct = (i2_min - i2_after)/i2_step*100
  end
end

* settling to 2 % of the step
let core_band = abs(core_y - core_after) - 0.02*abs(core_step)
let i2_band = abs(i2_y - i2_after) - 0.02*abs(i2_step)
meas tran core_settled when core_band=0 cross=last from=1u to=5.9u
meas tran i2_settled when i2_band=0 cross=last from=6u to=10.9u
let core_settle_ns = (core_settled - 1u)*1e9
let i2_settle_ns = (i2_settled - 6u)*1e9
let core_step_mv = core_step*1e3
let i2_step_mv = i2_step*1e3
echo "core_step_mv = $&core_step_mv"
echo "core_overshoot_pct = $&core_overshoot_pct"
echo "core_settle_ns = $&core_settle_ns"
echo "i2_step_mv = $&i2_step_mv"
echo "i2_overshoot_pct = $&i2_overshoot_pct"
echo "i2_settle_ns = $&i2_settle_ns"
.endc
.end
