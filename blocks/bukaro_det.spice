* Bukaro envelope detector and analog test bus mux

.subckt bukaro_det VDD VSS RFOUT TSEL IB_DET IB_TEST ATB

* replica
XMrep1 IB_DET IB_DET REPS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; one follower unit, 2.5 uA of the 10 uA
XMrep2 IB_DET IB_DET REPS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; one follower unit
XMrep3 IB_DET IB_DET REPS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; one follower unit
XMrep4 IB_DET IB_DET REPS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; one follower unit
XRrep REPS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=26 ; 27 kohm unit, 10 uA puts REPS near 0.27 V

* gate bias and coupling
XRbias IB_DET GATE VSS sky130_fd_pr__res_high_po w=0.35 l=200 ; 200 kohm, 100 times the coupling cap's 2 kohm at 401.635 MHz
XCc GATE RFOUT sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 ; 0.2 pF, the most RFOUT may carry

* follower and hold
* The hold node sits near 0.3 V so that one nMOS can pass it at ss, 1.62 V, -40 C.
XMdet VDD GATE HOLD VSS sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 2.5 uA at gm/Id near 23, about 20 fF on the gate
XRtail1 HOLD TAIL1 VSS sky130_fd_pr__res_high_po w=0.35 l=26 ; four replica units in series for a quarter of the current
XRtail2 TAIL1 TAIL2 VSS sky130_fd_pr__res_high_po w=0.35 l=26 ; replica unit
XRtail3 TAIL2 TAIL3 VSS sky130_fd_pr__res_high_po w=0.35 l=26 ; replica unit
XRtail4 TAIL3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=26 ; replica unit
XChold1 HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF, with its twin keeps the RF ripple off ATB
XChold2 HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF

* test bus mux
XMatb HOLD TSEL ATB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; under 1 kohm at ss, 1.62 V, -40 C

* XMtest is low-Vt in its own n-well, tied to IB_TEST. A standard-Vt pMOS of the same size drops
* 0.23 V at ss, 1.62 V, -40 C, and a well at VDD would add body effect on top.
XMtest ATB TSEL IB_TEST IB_TEST sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 15 mV drop at 10 uA, ss, 1.62 V, -40 C

* TSEL pull-down
* The stack uses w=0.55 because w=0.42 at l=20 falls in a model bin that stops ss runs (Pclm below zero).
XMpd1 TSEL VDD PD1 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 ; ten in series stay under 1 uA at ff, 1.98 V, -40 C
XMpd2 PD1 VDD PD2 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 ; stack unit
XMpd3 PD2 VDD PD3 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 ; stack unit
XMpd4 PD3 VDD PD4 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 ; stack unit
XMpd5 PD4 VDD PD5 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 ; stack unit
XMpd6 PD5 VDD PD6 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 ; stack unit
XMpd7 PD6 VDD PD7 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 ; stack unit
XMpd8 PD7 VDD PD8 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 ; stack unit
XMpd9 PD8 VDD PD9 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 ; stack unit
XMpd10 PD9 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 ; stack unit

.ends bukaro_det
