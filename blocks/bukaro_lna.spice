* Bukaro cascode LNA: inductively degenerated common source with a tuned load

.subckt bukaro_lna VDD VSS RFIN LSRC LTANK IB_LNA IB_CAS

* bias mirror, cascoded as M1 and M2 are
* XMdiode's drain sits below XMcasrep, so it sees M1's own Vds whatever the supply does.
XMdiode dref IB_LNA VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.18 nf=2 ad=2 as=2.32 pd=9 ps=9.2 ; 1:40 of M1, 100 uA in
XMcasrep IB_LNA IB_CAS dref VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2 as=2.32 pd=9 ps=9.2 ; 1:40 of M2
XCbias1 IB_LNA VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; 10 pF in all, shunts the diode's noise
XCbias2 IB_LNA VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCbias3 IB_LNA VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCbias4 IB_LNA VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCbias5 IB_LNA VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCbias6 IB_LNA VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCbias7 IB_LNA VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCbias8 IB_LNA VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XRb IB_LNA RFIN VSS sky130_fd_pr__res_high_po w=0.69 l=4 ; 2.4 kohm, Rb (100 pF + Ctot) near 0.25 us for start-up, 0.1 dB of NF
Cwire_rfin RFIN VSS 20f ; wire load, estimate

* cascode gate stack
* The gate stack sits one M1-density Vgs plus 10 uA times XRcas up, so M1's Vds holds near 0.3 V over the supply.
XMcasdiode vcas_low vcas_low VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; near M1's current density at 10 uA, w=0.84 falls in a bin that stops ngspice
XRcas IB_CAS vcas_low VSS sky130_fd_pr__res_high_po w=0.35 l=33 ; about 33 kohm, 0.33 V at 10 uA
XCcas1 IB_CAS VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35 ; 5 pF in all, M2's gate at RF ground, charged by IB_CAS in 0.5 us
XCcas2 IB_CAS VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
Cwire_ib_cas IB_CAS VSS 10f ; wire load, estimate

* input device and cascode
XM1 drain1 RFIN LSRC VSS sky130_fd_pr__nfet_01v8 w=320 l=0.18 nf=64 ad=80 as=86 pd=352 ps=371 ; 4 mA at gm/Id near 13, L above minimum for flicker
XCex1 RFIN LSRC sky130_fd_pr__cap_mim_m3_1 w=28 l=30 ; Ctot near 5 pF with Cgs, so Lg stays near 28 nH
XCex2 RFIN LSRC sky130_fd_pr__cap_mim_m3_1 w=28 l=30
XCex3 RFIN LSRC sky130_fd_pr__cap_mim_m3_1 w=28 l=30
XM2 LTANK IB_CAS drain1 VSS sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=64 ad=80 as=86 pd=352 ps=371 ; cascode at M1's width
Cwire_drain1 drain1 VSS 20f ; wire load, estimate
Cwire_lsrc LSRC VSS 20f ; wire load, estimate

* tank load
XCtank1 LTANK VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=24 ; 4 pF, resonates Ld and the bond wire at 401.635 MHz
XCtank2 LTANK VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=24
XCtank3 LTANK VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=24
XRp LTANK VDD VSS sky130_fd_pr__res_high_po w=1.41 l=0.7 ; about 440 ohm, loaded Q near 4 against the MIM spread
Cwire_ltank LTANK VSS 30f ; wire load, estimate

* damped supply decoupling
XCdec1 VDD damp sky130_fd_pr__cap_mim_m3_1 w=30 l=28 ; 20 pF in all against 2 nH of bond wires
XCdec2 VDD damp sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCdec3 VDD damp sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCdec4 VDD damp sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCdec5 VDD damp sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCdec6 VDD damp sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCdec7 VDD damp sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCdec8 VDD damp sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCdec9 VDD damp sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCdec10 VDD damp sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCdec11 VDD damp sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCdec12 VDD damp sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XRdamp damp VSS sky130_fd_pr__res_generic_po w=4 l=0.8 ; 10 ohm, the bond wires' sqrt(L/C), Q near 1
.ends bukaro_lna
