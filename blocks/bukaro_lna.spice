* Bukaro cascode LNA: inductively degenerated common source with a tuned load

.subckt bukaro_lna VDD VSS RFIN LSRC LTANK IB_LNA IB_CAS PRECHARGE

* bias mirror, cascoded as M1 and M2 are
* XMdiode's drain sits below XMcasrep, so it sees M1's own Vds whatever the supply does.
XMdiode dref IB_LNA VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=0.18 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96 ; 1:50 of M1, 100 uA in
XMcasrep IB_LNA IB_CAS dref VSS sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96 ; 1:50 of M2
XCbias1 IB_LNA VSS sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 ; 10 pF in all, shunts the diode's noise
XCbias2 IB_LNA VSS sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCbias3 IB_LNA VSS sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCbias4 IB_LNA VSS sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCbias5 IB_LNA VSS sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCbias6 IB_LNA VSS sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCbias7 IB_LNA VSS sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCbias8 IB_LNA VSS sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCbias9 IB_LNA VSS sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCbias10 IB_LNA VSS sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XRb IB_LNA RFIN VSS sky130_fd_pr__res_high_po w=0.69 l=4 ; 2.4 kohm, 12 % of the output noise, Rb (100 pF + Ctot) settles 1.8 us after the ramp at ss_cold

* precharge of the input DC block after a power-down
* The mirror's 100 uA charges the board's DC block through XMprecharge in well under a microsecond,
* where Rb alone would take about 2.3 us. The switch is small, since its capacitance adds to RFIN.
XMprecharge IB_LNA PRECHARGE RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; still near 2 kohm with RFIN at 0.86 V at ss_cold, about 10 fF on RFIN

* cascode gate stack
* The stack sits one M1-density Vgs plus 10 uA times XRcas up, so M1's Vds holds near 0.3 V over the supply.
XMcasdiode vcas_low vcas_low VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; near M1's current density at 10 uA, w=0.84 falls in a bin that stops ngspice
XRcas IB_CAS vcas_low VSS sky130_fd_pr__res_high_po w=0.35 l=33 ; about 33 kohm, 0.33 V at 10 uA
XCcas1 IB_CAS VSS sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 ; 5 pF in all, M2's gate at RF ground, charged by IB_CAS in 0.5 us
XCcas2 IB_CAS VSS sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCcas3 IB_CAS VSS sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCcas4 IB_CAS VSS sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCcas5 IB_CAS VSS sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* input device and cascode
* Ctot near 2.7 pF puts Lg's loss near twice M1's share of the noise, which is the least sum of the two.
XM1 drain1 RFIN LSRC VSS sky130_fd_pr__nfet_01v8 w=320 l=0.18 nf=64 ad=46.4 as=47.85 pd=338.56 ps=349.14 ; 5 mA, gm near 60 mS, L above minimum for flicker
XCex1 RFIN LSRC sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 ; 2 pF, Ctot near 2.7 pF with Cgs
XCex2 RFIN LSRC sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XM2 LTANK IB_CAS drain1 VSS sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=64 ad=46.4 as=47.85 pd=338.56 ps=349.14 ; cascode at M1's width

* tank load
XCtank1 LTANK VSS sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 ; 4 pF, resonates Ld, the bond wire and the pad at 401.635 MHz
XCtank2 LTANK VSS sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCtank3 LTANK VSS sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCtank4 LTANK VSS sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XRp LTANK VDD VSS sky130_fd_pr__res_high_po w=5.73 l=1 ; about 125 ohm, loaded Q near 1.3, sets S21 near 19 dB

* damped supply decoupling
XCdec1 VDD damp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 ; 20 pF in all against 2 nH of bond wires
XCdec2 VDD damp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCdec3 VDD damp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCdec4 VDD damp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCdec5 VDD damp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCdec6 VDD damp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCdec7 VDD damp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCdec8 VDD damp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCdec9 VDD damp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCdec10 VDD damp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCdec11 VDD damp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCdec12 VDD damp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCdec13 VDD damp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCdec14 VDD damp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCdec15 VDD damp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCdec16 VDD damp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCdec17 VDD damp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCdec18 VDD damp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCdec19 VDD damp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCdec20 VDD damp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XRdamp damp VSS sky130_fd_pr__res_generic_po w=8.25 l=1.65 ; 10 ohm, the bond wires' sqrt(L/C), Q near 1; the kit draws no shorter one
.ends bukaro_lna
