* Bukaro rail clamp, RC-triggered

.subckt bukaro_clamp VDD VSS

* trigger
* The time constant sits near 0.2 us, so that a 1 us supply ramp leaves only a short tail of clamp
* current, while an HBM edge of a few ns still finds TRIG at VSS.
XRtrig1 VDD trig1 VSS sky130_fd_pr__res_high_po w=0.35 l=26 ; 26 kohm unit, 105 kohm in all
XRtrig2 trig1 trig2 VSS sky130_fd_pr__res_high_po w=0.35 l=26 ; unit
XRtrig3 trig2 trig3 VSS sky130_fd_pr__res_high_po w=0.35 l=26 ; unit
XRtrig4 trig3 TRIG VSS sky130_fd_pr__res_high_po w=0.35 l=26 ; unit
XCtrig1 TRIG VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF, 2 pF in all for 0.21 us
XCtrig2 TRIG VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF

* inverter chain
* Every pMOS is at L = 0.35 because the kit's pMOS at 0.15 leaks about 26 nA/um at ff, 85 C and 1.98 V,
* which would make the off pMOS of the last stage the largest leak of the macro.
XMp1 N1 TRIG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; first stage, loads TRIG with a few fF
XMn1 N1 TRIG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; first stage
XMp2 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; taper of about 5
XMn2 N2 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; taper of about 5
XMp3 GATE N2 VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.35 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 ; charges the 6 pF gate in about 2 ns at 1.5 V
XMn3 GATE N2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; holds the gate low in normal operation

* clamp
* L is 0.18 rather than the minimum because that cuts the leakage at ff, 85 C by a factor of three
* for 20 % less current.
XMclamp1 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=500 l=0.18 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58 ; 3000 um in all, 1.33 A near 2 V
XMclamp2 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=500 l=0.18 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58 ; sixth of the clamp
XMclamp3 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=500 l=0.18 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58 ; sixth of the clamp
XMclamp4 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=500 l=0.18 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58 ; sixth of the clamp
XMclamp5 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=500 l=0.18 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58 ; sixth of the clamp
XMclamp6 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=500 l=0.18 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58 ; sixth of the clamp

.ends bukaro_clamp
