* Bukaro PTAT: start-up of the block alone on a 10 us supply ramp
.include ../../blocks/bukaro_ptat.spice

* ramp = 0 holds the supply for the operating point that the ramp must reach
.param ramp = 0 code1 = 0 code0 = 0
Vsup vdd 0 pwl(0 {vdd*(1-ramp)} 10u {vdd} 30u {vdd})
Vbit2 bit2 0 0
Vbit1 bit1 0 {code1}
Vbit0 bit0 0 {code0}
Btrim2 trim2 0 v=v(bit2)*v(vdd)
Btrim1 trim1 0 v=v(bit1)*v(vdd)
Btrim0 trim0 0 v=v(bit0)*v(vdd)
Xptat vdd 0 trim2 trim1 trim0 0 lna buf det test cas 0 mix pre bukaro_ptat

* loads: diodes with the decoupling that the LNA and buffer put on their pins
Vmeas_lna lna lna_load 0
XMlna_load lna_load lna_load 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.18 nf=2 ad=2 as=2.32 pd=9 ps=9.2
Clna_load lna_load 0 10p
Vmeas_buf buf buf_load 0
XMbuf_load buf_load buf_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cbuf_load buf_load 0 1p
Vmeas_cas cas cas_load 0
XMcas_load cas_low cas_low 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRcas_load cas_load cas_low 0 sky130_fd_pr__res_high_po w=0.35 l=33
Ccas_load cas_load 0 5p
XMmix_load mix mix 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vtest test 0 0.9

.control
set num_threads=1
* settling to 1 % of the operating point after the ramp; 99 means the block never got there

* code 000
alterparam code1 = 0
alterparam code0 = 0
alterparam ramp = 0
reset
op
let lna_op = i(vmeas_lna)
let test_op = i(vtest)
let cas_op = i(vmeas_cas)
set lna_op = $&lna_op
set test_op = $&test_op
set cas_op = $&cas_op
alterparam ramp = 1
reset
tran 10n 30u 0 10n
let lna_band = abs(i(vmeas_lna)/$lna_op - 1) - 0.01
let test_band = abs(i(vtest)/$test_op - 1) - 0.01
let cas_band = abs(i(vmeas_cas)/$cas_op - 1) - 0.01
meas tran lna_000 when lna_band=0 cross=last
meas tran test_000 when test_band=0 cross=last
meas tran cas_000 when cas_band=0 cross=last
let start_us = (max(max(lna_000, test_000), cas_000) - 10u)*1e6
if start_us < 0
  let start_us = 0
end
let lna_last = i(vmeas_lna)
let lna_end = lna_last[length(lna_last) - 1]
if abs(lna_end/$lna_op - 1) > 0.01
  let start_us = 99
end
echo "start_us_000 = $&start_us"

* code 011
alterparam code1 = 1
alterparam code0 = 1
alterparam ramp = 0
reset
op
let lna_op = i(vmeas_lna)
let test_op = i(vtest)
let cas_op = i(vmeas_cas)
set lna_op = $&lna_op
set test_op = $&test_op
set cas_op = $&cas_op
alterparam ramp = 1
reset
tran 10n 30u 0 10n
let lna_band = abs(i(vmeas_lna)/$lna_op - 1) - 0.01
let test_band = abs(i(vtest)/$test_op - 1) - 0.01
let cas_band = abs(i(vmeas_cas)/$cas_op - 1) - 0.01
meas tran lna_011 when lna_band=0 cross=last
meas tran test_011 when test_band=0 cross=last
meas tran cas_011 when cas_band=0 cross=last
let start_us = (max(max(lna_011, test_011), cas_011) - 10u)*1e6
if start_us < 0
  let start_us = 0
end
let lna_last = i(vmeas_lna)
let lna_end = lna_last[length(lna_last) - 1]
if abs(lna_end/$lna_op - 1) > 0.01
  let start_us = 99
end
echo "start_us_011 = $&start_us"
.endc
.end
