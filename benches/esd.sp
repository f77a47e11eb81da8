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
Xdut vdd vss rfin lsrc ltank rfout trim2 trim1 trim0 tsel atb pd ib_mix bukaro

.control
save v(rfin) v(lsrc) v(trim0) v(xdut.trim0_core) v(vdd)

* RFIN at 1 kV, both polarities
alterparam v_rfin = 1000
reset
tran 1n 500n 0 1n uic
meas tran rfin_pos_vss max v(rfin)
set rfin_pos_vss = $&rfin_pos_vss
let rfin_lsrc = v(rfin) - v(lsrc)
meas tran rfin_pos_lsrc max rfin_lsrc
set rfin_pos_lsrc = $&rfin_pos_lsrc
meas tran vdd_pos max v(vdd)
set vdd_pos = $&vdd_pos
alterparam v_rfin = -1000
reset
tran 1n 500n 0 1n uic
meas tran rfin_neg_vss min v(rfin)
set rfin_neg_vss = $&rfin_neg_vss
let rfin_lsrc = v(rfin) - v(lsrc)
meas tran rfin_neg_lsrc min rfin_lsrc
set rfin_neg_lsrc = $&rfin_neg_lsrc

* TRIM0 at 2 kV, both polarities, read at the core side of the series resistor
alterparam v_rfin = 0
alterparam v_trim = 2000
reset
tran 1n 500n 0 1n uic
meas tran trim_pos_core max v(xdut.trim0_core)
set trim_pos_core = $&trim_pos_core
meas tran trim_pos_pad max v(trim0)
set trim_pos_pad = $&trim_pos_pad
alterparam v_trim = -2000
reset
tran 1n 500n 0 1n uic
meas tran trim_neg_core min v(xdut.trim0_core)
set trim_neg_core = $&trim_neg_core
meas tran trim_neg_pad min v(trim0)
set trim_neg_pad = $&trim_neg_pad

* the largest magnitude of each set
let rfin_peak_v = ($rfin_pos_vss)
if ($rfin_pos_lsrc) > rfin_peak_v
  let rfin_peak_v = ($rfin_pos_lsrc)
end
if -($rfin_neg_vss) > rfin_peak_v
  let rfin_peak_v = -($rfin_neg_vss)
end
if -($rfin_neg_lsrc) > rfin_peak_v
  let rfin_peak_v = -($rfin_neg_lsrc)
end
let trim_peak_v = ($trim_pos_core)
if -($trim_neg_core) > trim_peak_v
  let trim_peak_v = -($trim_neg_core)
end
let trim_pad_peak_v = ($trim_pos_pad)
if -($trim_neg_pad) > trim_pad_peak_v
  let trim_pad_peak_v = -($trim_neg_pad)
end
echo "rfin_peak_v = $&rfin_peak_v"
echo "trim_peak_v = $&trim_peak_v"
echo "trim_pad_peak_v = $&trim_pad_peak_v"
.endc
.end
