* Bukaro PTAT: output currents, compliance and test-mode switching at one corner

.lib corners.lib tt
.include ../../blocks/bukaro_ptat.spice
.temp 27

.param vsup=1.8 code2=0 code1=0 code0=0
Vdd vdd 0 {vsup}
Vtrim2 trim2 0 {code2*vsup}
Vtrim1 trim1 0 {code1*vsup}
Vtrim0 trim0 0 {code0*vsup}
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
* the saturation margin of an output is |vds| - |vdsat| of its mirror device
foreach tsel 0 1
  let vt = 1.8*$tsel
  alter vtsel dc = $&vt
  op
  let lna_ua = i(vmeas_lna)*1e6
  let buf_ua = i(vmeas_buf)*1e6
  let det_ua = i(vmeas_det)*1e6
  let test_ua = i(vtest)*1e6
  let own_ua = -i(vdd)*1e6 - lna_ua - buf_ua - det_ua - test_ua
  let pull_ua = -(i(vtrim2) + i(vtrim1) + i(vtrim0))*1e6
  let m_lna_floor = abs(@m.xptat.xmlna_floor.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xptat.xmlna_floor.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m_lna_steer = abs(@m.xptat.xmlna_steer.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xptat.xmlna_steer.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m_buf_floor = abs(@m.xptat.xmbuf_floor.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xptat.xmbuf_floor.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m_buf_steer = abs(@m.xptat.xmbuf_steer.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xptat.xmbuf_steer.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m_det = abs(@m.xptat.xmdet.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xptat.xmdet.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m_test = abs(@m.xptat.xmtest.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xptat.xmtest.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "tsel $tsel current_ua lna $&lna_ua buf $&buf_ua det $&det_ua test $&test_ua own $&own_ua pull $&pull_ua"
  echo "tsel $tsel margin_v lna_floor $&m_lna_floor lna_steer $&m_lna_steer buf_floor $&m_buf_floor buf_steer $&m_buf_steer det $&m_det test $&m_test"
end
.endc
.end
