* Bukaro ESD bench: HBM current path and the voltage left on the gates, not survival (the kit has no snapback or thermal failure)
.include ../blocks/bukaro.spice

* The macro is unpowered, with VSS grounded and every other pin open. Neither the package model
* nor the tester's connections are included, because the zap is applied at the pin and the
* tester's sources would hold the open pins. The bond wire's 1 nH is negligible beside the HBM's
* 7.5 uH.
.param v_rfin = 0 v_trim = 0

* HBM networks: 100 pF charged to the test voltage, 1.5 kohm and 7.5 uH. The one not in use is
* left open by a 1 Tohm resistor.
Chbm_rfin hbm_rfin 0 100p ic={v_rfin}
Rhbm_rfin hbm_rfin lhbm_rfin {v_rfin == 0 ? 1e12 : 1.5k}
Lhbm_rfin lhbm_rfin rfin 7.5u
Chbm_trim hbm_trim 0 100p ic={v_trim}
Rhbm_trim hbm_trim lhbm_trim {v_trim == 0 ? 1e12 : 1.5k}
Lhbm_trim lhbm_trim trim0 7.5u

Vss vss 0 0
Xdut vdd vss rfin lsrc ltank rfout trim2 trim1 trim0 tsel atb bukaro

.control
save v(rfin) v(lsrc) v(trim0) v(xdut.trim0_core) v(vdd)

* RFIN at 1 kV, both polarities
alterparam v_rfin = 1000
reset
tran 1n 500n 0 1n uic
meas tran rfin_pos_vss max v(rfin)
let rfin_lsrc = v(rfin) - v(lsrc)
meas tran rfin_pos_lsrc max rfin_lsrc
meas tran vdd_pos max v(vdd)
alterparam v_rfin = -1000
reset
tran 1n 500n 0 1n uic
meas tran rfin_neg_vss min v(rfin)
let rfin_lsrc = v(rfin) - v(lsrc)
meas tran rfin_neg_lsrc min rfin_lsrc

* TRIM0 at 2 kV, both polarities, read at the core side of the series resistor
alterparam v_rfin = 0
alterparam v_trim = 2000
reset
tran 1n 500n 0 1n uic
meas tran trim_pos_core max v(xdut.trim0_core)
meas tran trim_pos_pad max v(trim0)
alterparam v_trim = -2000
reset
tran 1n 500n 0 1n uic
meas tran trim_neg_core min v(xdut.trim0_core)
meas tran trim_neg_pad min v(trim0)

let rfin_peak_v = max(max(rfin_pos_vss, rfin_pos_lsrc), max(-rfin_neg_vss, -rfin_neg_lsrc))
let trim_peak_v = max(trim_pos_core, -trim_neg_core)
let trim_pad_peak_v = max(trim_pos_pad, -trim_neg_pad)
echo "rfin_peak_v = $&rfin_peak_v"
echo "trim_peak_v = $&trim_peak_v"
echo "trim_pad_peak_v = $&trim_pad_peak_v"
.endc
.end
