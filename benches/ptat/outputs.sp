* Bukaro PTAT: output currents per code, supply change, compliance and test-mode switching
.include ../../blocks/bukaro_ptat.spice

Vsup vdd 0 {vdd}
Vbit2 bit2 0 0
Vbit1 bit1 0 0
Vbit0 bit0 0 0
Vsel sel 0 0
Btrim2 trim2 0 v=v(bit2)*v(vdd)
Btrim1 trim1 0 v=v(bit1)*v(vdd)
Btrim0 trim0 0 v=v(bit0)*v(vdd)
Btsel tsel 0 v=v(sel)*v(vdd)
Xptat vdd 0 trim2 trim1 trim0 tsel lna buf det test cas 0 mix pre bukaro_ptat

* pins held where the LNA, buffer, detector and tester put them
Vlna lna 0 0.75
Vbuf buf 0 0.75
Vdet det 0 0.9
Vtest test 0 0.9
Vcas cas 0 1.1
Vmix mix 0 0.7

.control
set num_threads=1

* 27 C current and supply change per code, 1.62 to 1.98 V
let worst_lna = 0
let worst_buf = 0
let worst_cas = 0
foreach code 100 101 110 111 000 001 010 011
  let bits = $code
  let b2 = floor(bits/100)
  let b1 = floor((bits - 100*b2)/10)
  let b0 = bits - 100*b2 - 10*b1
  alter vbit2 dc = $&b2
  alter vbit1 dc = $&b1
  alter vbit0 dc = $&b0
  dc vsup 1.62 1.98 0.18
  let ilna = i(vlna)
  let ibuf = i(vbuf)
  let icas = i(vcas)
  let lna_ua = ilna[1]*1e6
  let lna_pct = (ilna[2] - ilna[0])/ilna[1]*100
  let buf_pct = (ibuf[2] - ibuf[0])/ibuf[1]*100
  let cas_pct = (icas[2] - icas[0])/icas[1]*100
  echo "lna_ua_$code = $&lna_ua"
  echo "supply_lna_pct_$code = $&lna_pct"
  echo "supply_buf_pct_$code = $&buf_pct"
  echo "supply_cas_pct_$code = $&cas_pct"
  if abs(lna_pct) > worst_lna
    let worst_lna = abs(lna_pct)
  end
  if abs(buf_pct) > worst_buf
    let worst_buf = abs(buf_pct)
  end
  if abs(cas_pct) > worst_cas
    let worst_cas = abs(cas_pct)
  end
end
echo "supply_lna_worst_pct = $&worst_lna"
echo "supply_buf_worst_pct = $&worst_buf"
echo "supply_cas_worst_pct = $&worst_cas"

* at the corner's own supply, code 000, normal mode
alter vbit2 dc = 0
alter vbit1 dc = 0
alter vbit0 dc = 0
op
let lna_ua = i(vlna)*1e6
let buf_ua = i(vbuf)*1e6
let cas_ua = i(vcas)*1e6
let test_ua = i(vtest)*1e6
let det_off_na = i(vdet)*1e9
let own_ua = -i(vsup)*1e6 - lna_ua - buf_ua - cas_ua - test_ua - det_off_na*1e-3
echo "lna_ua = $&lna_ua"
echo "buf_ua = $&buf_ua"
echo "cas_ua = $&cas_ua"
echo "test_ua = $&test_ua"
echo "det_off_na = $&det_off_na"
echo "own_ua = $&own_ua"

* test mode
alter vsel dc = 1
op
let det_ua = i(vdet)*1e6
let test_off_na = i(vtest)*1e9
echo "det_ua = $&det_ua"
echo "test_off_na = $&test_off_na"
alter vsel dc = 0

* code pins at VDD draw the pull-downs
alter vbit2 dc = 1
alter vbit1 dc = 1
alter vbit0 dc = 1
op
let pull_ua = -(i(btrim2) + i(btrim1) + i(btrim0))*1e6/3
echo "pull_ua = $&pull_ua"

* compliance at code 011, the most current: loss when a pin rises to its highest voltage
alter vbit2 dc = 0
alter vbit1 dc = 1
alter vbit0 dc = 1
op
let lna_nom = i(vlna)
let cas_nom = i(vcas)
let test_nom = i(vtest)
set lna_nom = $&lna_nom
set cas_nom = $&cas_nom
set test_nom = $&test_nom
let vcas_top = v(vdd) - 0.45
alter vlna dc = 0.9
alter vcas dc = $&vcas_top
alter vtest dc = 1.0
op
let lna_loss_pct = (1 - i(vlna)/$lna_nom)*100
let cas_loss_pct = (1 - i(vcas)/$cas_nom)*100
let test_loss_pct = (1 - i(vtest)/$test_nom)*100
echo "lna_loss_at_0v9_pct = $&lna_loss_pct"
echo "cas_loss_at_0v45_pct = $&cas_loss_pct"
echo "test_loss_at_1v0_pct = $&test_loss_pct"
.endc
.end
