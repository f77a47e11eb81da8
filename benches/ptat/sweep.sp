* Bukaro PTAT: IB_LNA and IB_BUF from -40 to 85 C at every slope code

.lib corners.lib tt
.include ../../blocks/bukaro_ptat.spice

.param vsup=1.8
Vdd vdd 0 {vsup}
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
Vtsel tsel 0 0
Xptat vdd 0 trim2 trim1 trim0 tsel lna buf det test bukaro_ptat

* loads
Vmeas_lna lna lna_load 0
XMlna_load lna_load lna_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmeas_buf buf buf_load 0
XMbuf_load buf_load buf_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmeas_det det det_load 0
XMdet_load det_load det_load 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vtest test 0 0.9

.control
set num_threads=1
save all @m.xptat.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xptat.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]

* the core current and I2 on their own
dc temp -40 85 1
let core = abs(@m.xptat.xmp1.msky130_fd_pr__pfet_01v8_lvt[id])
let i2 = abs(@m.xptat.xmpd.msky130_fd_pr__pfet_01v8_lvt[id])
let core_ua = core[67]*1e6
let core_slope = (core[68] - core[66])/2/core[67]*100
let core_cold = core[0]/core[67]
let i2_ua = i2[67]*1e6
let i2_slope = (i2[68] - i2[66])/2/i2[67]*100
let i2_cold = i2[0]/i2[67]
echo "core_ua $&core_ua slope_pct_per_k $&core_slope cold_ratio $&core_cold i2_ua $&i2_ua slope_pct_per_k $&i2_slope cold_ratio $&i2_cold"

* codes are the bits TRIM2 TRIM1 TRIM0, and point 67 of the sweep is 27 C
foreach code 100 101 110 111 000 001 010 011
  let bits = $code
  let b2 = floor(bits/100)
  let b1 = floor((bits - 100*b2)/10)
  let b0 = bits - 100*b2 - 10*b1
  let v2 = 1.8*b2
  let v1 = 1.8*b1
  let v0 = 1.8*b0
  alter vtrim2 dc = $&v2
  alter vtrim1 dc = $&v1
  alter vtrim0 dc = $&v0
  dc temp -40 85 1
  let ilna = i(vmeas_lna)
  let ibuf = i(vmeas_buf)
  wrdata sweep_{$code}.txt ilna ibuf
  let slope = (ilna[68] - ilna[66])/2/ilna[67]*100
  let cold = ilna[0]/ilna[67]
  let hot = ilna[125]/ilna[67]
  let lna27 = ilna[67]*1e6
  let buf27 = ibuf[67]*1e6
  echo "code $code lna_ua $&lna27 buf_ua $&buf27 slope_pct_per_k $&slope cold_ratio $&cold hot_ratio $&hot"
end
.endc
.end
