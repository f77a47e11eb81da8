* Bukaro PTAT: IB_LNA slope at 27 C, 27 C current and -40 C floor for every slope code
.include ../../blocks/bukaro_ptat.spice

Vsup vdd 0 {vdd}
Vbit2 bit2 0 0
Vbit1 bit1 0 0
Vbit0 bit0 0 0
Btrim2 trim2 0 v=v(bit2)*v(vdd)
Btrim1 trim1 0 v=v(bit1)*v(vdd)
Btrim0 trim0 0 v=v(bit0)*v(vdd)
Xptat vdd 0 trim2 trim1 trim0 0 lna buf det test cas 0 mix pre bukaro_ptat
Vlna lna 0 0.75
Vbuf buf 0 0.75
Vdet det 0 0.9
Vtest test 0 0.9
Vcas cas 0 1.1
Vmix mix 0 0.7

* The core current is V(ns)/R1 and I2 is V(g2)/R2. Replicas of XR1 and XR2 held at those
* voltages read them, because a drawn block's devices are renumbered and cannot be probed.
Ens ns_copy 0 xptat.ns 0 1
Vns ns_copy ns_sense 0
XR1copy ns_sense 0 0 sky130_fd_pr__res_high_po w=1.41 l=35.12
Eg2 g2_copy 0 xptat.g2 0 1
Vg2 g2_copy g2_sense 0
XR2copy g2_sense 0 0 sky130_fd_pr__res_high_po w=1.41 l=197

.control
set num_threads=1

* the core current and I2 on their own
dc temp 26 28 1
let core = abs(i(vns))
let i2 = abs(i(vg2))
let core_ua = core[1]*1e6
let core_slope_pct_per_k = (core[2] - core[0])/2/core[1]*100
let i2_ua = i2[1]*1e6
let i2_slope_pct_per_k = (i2[2] - i2[0])/2/i2[1]*100
echo "core_ua = $&core_ua"
echo "core_slope_pct_per_k = $&core_slope_pct_per_k"
echo "i2_ua = $&i2_ua"
echo "i2_slope_pct_per_k = $&i2_slope_pct_per_k"

* codes are TRIM2 TRIM1 TRIM0; each dc makes a new plot, so running figures are kept in variables
set low_ua = 1e9
set high_ua = 0
set least_cold = 9
foreach code 100 101 110 111 000 001 010 011
  let bits = $code
  let b2 = floor(bits/100)
  let b1 = floor((bits - 100*b2)/10)
  let b0 = bits - 100*b2 - 10*b1
  alter vbit2 dc = $&b2
  alter vbit1 dc = $&b1
  alter vbit0 dc = $&b0
  dc temp 26 28 1
  let ilna = i(vlna)
  let lna27 = ilna[1]*1e6
  let slope = (ilna[2] - ilna[0])/2/ilna[1]*100
  echo "lna_ua_27c_$code = $&lna27"
  echo "slope_pct_per_k_$code = $&slope"
  set lna27 = $&lna27
  if lna27 < $low_ua
    set low_ua = $&lna27
  end
  if lna27 > $high_ua
    set high_ua = $&lna27
  end
  dc temp -40 85 125
  let ends = i(vlna)*1e6
  let cold = ends[0]/$lna27
  let hot = ends[1]/$lna27
  echo "cold_ratio_$code = $&cold"
  echo "hot_ratio_$code = $&hot"
  if cold < $least_cold
    set least_cold = $&cold
  end
end
let spread_27c_pct = ($high_ua - $low_ua)/($high_ua + $low_ua)*200
echo "spread_27c_pct = $&spread_27c_pct"
echo "least_cold_ratio = $least_cold"
.endc
.end
