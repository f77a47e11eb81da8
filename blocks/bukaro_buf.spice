* Bukaro output buffer: common-drain follower with a mirrored sink

.subckt bukaro_buf VDD VSS LTANK RFOUT IB_BUF

XMdiode IB_BUF IB_BUF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1:45 of M4, 100 uA in
XCbias1 IB_BUF VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF, quiets the sink gate
XM3 VDD LTANK RFOUT VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=24 as=26 pd=110 ps=118 ; gm + gmb near 37 mS at tt (27 ohm), wide so RFOUT keeps M4 in saturation at ss_hot
XM4 RFOUT IB_BUF VSS VSS sky130_fd_pr__nfet_01v8 w=180 l=0.5 nf=18 ad=45 as=48 pd=198 ps=208 ; 4.5 mA sink, 1:45
Cwire_rfout RFOUT VSS 30f ; wire load, estimate
.ends bukaro_buf
