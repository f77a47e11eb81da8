* Bukaro rail clamp alone: gate during a 10 us supply ramp, the rail at 1.33 A, leakage at vdd
.include ../../blocks/bukaro_clamp.spice

* supply ramp from 0 to vdd through the bond wire's resistance, then 30 us at vdd
Vsup vsup 0 pwl(0 0 10u {vdd} 40u {vdd})
Rsup vsup vdd 0.1
Vss vss 0 0
Xramp vdd vss bukaro_clamp

* An unpowered copy takes the 1.33 A peak of a 2 kV HBM zap, with a 10 ns rise, for 100 ns.
Izap 0 zap pwl(0 0 10n 1.33 110n 1.33 120n 0)
Xzap zap vss bukaro_clamp

.control
tran 2n 40u 0 5n
meas tran ramp_gate max v(xramp.gate) from=0 to=10u
meas tran zap_rail max v(zap) from=10n to=110n
meas tran leak avg i(vsup) from=38u to=40u
let ramp_gate_v = ramp_gate
let rail_1p33a_v = zap_rail
let leak_na = -leak*1e9
echo "ramp_gate_v = $&ramp_gate_v"
echo "rail_1p33a_v = $&rail_1p33a_v"
echo "leak_na = $&leak_na"
.endc
.end
