* Bukaro PTAT: start-up on a 10 us supply ramp

.lib corners.lib tt
.include ../../blocks/bukaro_ptat.spice
.temp 27

.param vsup=1.8 code2=0 code1=0 code0=0 tsel=0
Vdd vdd 0 pwl 0 0 10u {vsup}
Btrim2 trim2 0 v={code2}*v(vdd)
Btrim1 trim1 0 v={code1}*v(vdd)
Btrim0 trim0 0 v={code0}*v(vdd)
Btsel tsel 0 v={tsel}*v(vdd)
Xptat vdd 0 trim2 trim1 trim0 tsel lna buf det test bukaro_ptat

* loads, with the bias decoupling that the LNA and buffer cells put on their pins
Vmeas_lna lna lna_load 0
XMlna_load lna_load lna_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Clna_load lna_load 0 10p
Vmeas_buf buf buf_load 0
XMbuf_load buf_load buf_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cbuf_load buf_load 0 1p
Vmeas_det det det_load 0
XMdet_load det_load det_load 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vtest test 0 0.9

.control
set num_threads=1
tran 10n 40u uic
let ilna = i(vmeas_lna)
let ibuf = i(vmeas_buf)
let idet = i(vmeas_det)
let itest = i(vtest)
wrdata ramp.txt ilna ibuf idet itest

* settling to 1 % of the value at 40 us; -1 means the measurement failed
let lna_us = -1
let buf_us = -1
let out_us = -1
meas tran lna_end find ilna at=40u
meas tran buf_end find ibuf at=40u
let lna_err = abs(ilna/lna_end - 1)
let buf_err = abs(ibuf/buf_end - 1)
meas tran lna_s when lna_err=0.01 fall=last
meas tran buf_s when buf_err=0.01 fall=last
let lna_us = lna_s*1e6
let buf_us = buf_s*1e6
echo "settle_us lna $&lna_us buf $&buf_us end_ua lna $&lna_end buf $&buf_end"
.endc
.end
