* Bukaro output buffer: common-drain follower with a mirrored sink

.subckt bukaro_buf VDD VSS LTANK RFOUT IB_BUF

* sink mirror
* The RC keeps the diode's noise off M4's gate, where it would reach RFOUT as M4's own does.
XMdiode IB_BUF IB_BUF VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 1:30 of M4, 100 uA in
XRfilt IB_BUF sinkg VSS sky130_fd_pr__res_high_po w=0.35 l=20 ; about 19 kohm, with XCfilt a pole near 4 MHz
XCfilt1 sinkg VSS sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 ; 2 pF in two units, the kit draws none over 30 um
XCfilt2 sinkg VSS sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* follower and sink
XM3 VDD LTANK RFOUT VSS sky130_fd_pr__nfet_01v8 w=66 l=0.15 nf=11 ad=10.44 as=10.44 pd=75.48 ps=75.48 ; gm + gmb near 25 mS at 3 mA, S22 under -12 dB at every corner
XM4 RFOUT sinkg VSS VSS sky130_fd_pr__nfet_01v8 w=180 l=0.5 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8 ; 3 mA sink, 1:30
.ends bukaro_buf
