* Bukaro LNA macro top: wires the leaves, a pad cell on every pin but IB_MIX, and the rail clamp

.subckt bukaro VDD VSS RFIN LSRC LTANK RFOUT TRIM2 TRIM1 TRIM0 TSEL ATB PD IB_MIX
Xlna VDD VSS RFIN LSRC LTANK IB_LNA IB_CAS PRECHARGE bukaro_lna
Xbuf VDD VSS LTANK RFOUT IB_BUF bukaro_buf
Xptat VDD VSS trim2_core trim1_core trim0_core tsel_core IB_LNA IB_BUF IB_DET IB_TEST IB_CAS pd_core IB_MIX PRECHARGE bukaro_ptat
Xdet VDD VSS RFOUT tsel_core IB_DET IB_TEST ATB bukaro_det

* pads and clamp
* IB_MIX stays on the die for the downconverter, so it has no pad.
Xpad_rfin RFIN VDD VSS bukaro_pad_rf
Xpad_lsrc LSRC VDD VSS bukaro_pad_rf
Xpad_rfout RFOUT VDD VSS bukaro_pad_rf
Xpad_ltank LTANK VDD VSS bukaro_pad_tank
Xpad_trim2 TRIM2 VDD VSS trim2_core bukaro_pad_io
Xpad_trim1 TRIM1 VDD VSS trim1_core bukaro_pad_io
Xpad_trim0 TRIM0 VDD VSS trim0_core bukaro_pad_io
Xpad_tsel TSEL VDD VSS tsel_core bukaro_pad_io
Xpad_pd PD VDD VSS pd_core bukaro_pad_io
Xpad_atb ATB VDD VSS bukaro_pad_atb
Xclamp VDD VSS bukaro_clamp
.ends bukaro
