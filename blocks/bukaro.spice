* Bukaro LNA macro top: wires the four leaves

.subckt bukaro VDD VSS RFIN LSRC LTANK RFOUT TRIM2 TRIM1 TRIM0 TSEL ATB PD IB_MIX
Xlna VDD VSS RFIN LSRC LTANK IB_LNA IB_CAS PRECHARGE bukaro_lna
Xbuf VDD VSS LTANK RFOUT IB_BUF bukaro_buf
Xptat VDD VSS TRIM2 TRIM1 TRIM0 TSEL IB_LNA IB_BUF IB_DET IB_TEST IB_CAS PD IB_MIX PRECHARGE bukaro_ptat
Xdet VDD VSS RFOUT TSEL IB_DET IB_TEST ATB bukaro_det
.ends bukaro
