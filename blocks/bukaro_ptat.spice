* Bukaro PTAT bias: self-cascode PTAT core, Vgs/R current, slope DAC and output mirrors
.subckt bukaro_ptat VDD VSS TRIM2 TRIM1 TRIM0 TSEL IB_LNA IB_BUF IB_DET IB_TEST IB_CAS PD IB_MIX PRECHARGE

* core
* Every device of the loop is a self-cascode. The short, wide top device holds the bottom one's
* drain still, so the loop barely sees the supply. The structure follows figure 8.1 of "A 130nm
* CMOS UHF Satellite Receiver Front-End for the Brazilian Environmental Data Collecting System"
* (master's thesis, 2019), section 8.1.
XMP1a xmp1_mid pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8 ; 10 uA, 1 uA a finger in every pMOS mirror, lvt so that the stacks fit in 1.62 V
XMP1b nb pb xmp1_mid VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=10 ad=46.4 as=46.4 pd=325.8 ps=325.8 ; top of the self-cascode, short and wide so that the bottom keeps about 0.4 V
XMP2a xmp2_mid pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8 ; diode, 1:1 with XMP1
XMP2b pb pb xmp2_mid VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=10 ad=46.4 as=46.4 pd=325.8 ps=325.8 ; top of the self-cascode, short and wide so that the bottom keeps about 0.4 V
XMN1b nb nb xmn1_mid VSS sky130_fd_pr__nfet_01v8 w=160 l=1 nf=4 ad=46.4 as=46.4 pd=322.3 ps=322.3 ; top of the self-cascode, 32 times the bottom's aspect
XMN1a xmn1_mid nb VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 ; diode, near weak inversion at 10 uA
XMN2b pb nb xmn2_mid VSS sky130_fd_pr__nfet_01v8 w=1280 l=1 nf=32 ad=371.2 as=371.2 pd=2579 ps=2579 ; top, 8 times XMN1b, keeps pb's swing off XMN2a
XMN2a xmn2_mid nb ns VSS sky130_fd_pr__nfet_01v8 w=160 l=2 nf=32 ad=46.4 as=46.4 pd=338.6 ps=338.6 ; 8 times XMN1a, dVgs near 83 mV at 27 C
XR1 ns VSS VSS sky130_fd_pr__res_high_po w=1.41 l=35.12 ; near 8.3 kohm, sets the 10 uA core current

* start-up
XMstartup_pull1 pull hold VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up near 1.1 uA, enough to lift st and its wiring during a 10 us ramp
XMstartup_pull2 st hold pull VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; second half of the pull-up, both cut at PD=1
XMstartup_sense st nb VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 ; as XMN1a, sinks far more than the pull-up once the core runs
XMstartup_inject pb st VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, only has to pull pb below VDD by a pMOS threshold

* core copy for the nMOS side
XMPca xmpc_mid pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8 ; 10 uA for the nMOS diode
XMPcb nc pb xmpc_mid VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=10 ad=46.4 as=46.4 pd=325.8 ps=325.8 ; top of the self-cascode, short and wide so that the bottom keeps about 0.4 V
XMNcb nc nc xmnc_mid VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=10 ad=23.2 as=23.2 pd=165.8 ps=165.8 ; top of the self-cascode, 32 times the bottom's aspect
XMNca xmnc_mid nc VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 nf=10 ad=2.9 as=2.9 pd=25.8 ps=25.8 ; diode, 1 uA a finger in every nMOS mirror

* I2 = Vgs / R2
XMPba xmpb_mid pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half a finger, 0.5 uA keeps XMsense deep in weak inversion
XMPbb ds pb xmpb_mid VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; top of the self-cascode
XMsense ds g2 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 ; weak inversion, so its Vgs falls about 1 mV/K
XMfollow pi2 ds g2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 ; source follower copies the Vgs onto XR2
XR2 g2 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=197 ; near 45 kohm, sized so that pq carries 6 uA at 27 C at every code
XMPda xmpd_mid pi2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8 ; I2 diode, 1 uA a finger
XMPdb pi2 pi2 xmpd_mid VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=10 ad=46.4 as=46.4 pd=325.8 ps=325.8 ; top of the self-cascode, short and wide so that the bottom keeps about 0.4 V

* code pull-downs and inverters
XMpull0b TRIM0 nc pull0_mid VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; top of the self-cascode
XMpull0a pull0_mid nc VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; half a finger, an open pin reads 0
XMinvn0 trim0_n TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
XMinvp0 trim0_n TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nMOS width
XMpull1b TRIM1 nc pull1_mid VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; top of the self-cascode
XMpull1a pull1_mid nc VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; half a finger, an open pin reads 0
XMinvn1 trim1_n TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
XMinvp1 trim1_n TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nMOS width
XMpull2b TRIM2 nc pull2_mid VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; top of the self-cascode
XMpull2a pull2_mid nc VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; half a finger, an open pin reads 0
XMinvn2 trim2_n TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
XMinvp2 trim2_n TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nMOS width
XMinvn_tsel tsel_n TSEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
XMinvp_tsel tsel_n TSEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nMOS width

* slope DAC, summed at pq
* Code 100 is the base. XMsink sinks 37 fingers of core current and XMsource gives back 31 of I2,
* so pq carries 6 uA at 27 C. Each code step adds 11 fingers to both sides (11 at bit 0, 22 at
* bit 1, 44 at the inverted bit 2), which keeps pq where it was at 27 C and adds about 0.15 %/K.
* One finger more in both XMsink and XMsource moves every code by about +0.014 %/K, and one finger
* more of step widens each step by as much. TRIM2 is inverted so that every bit steers the same way.
XMsinkb sink nc xmsink_mid VSS sky130_fd_pr__nfet_01v8 w=296 l=1 nf=37 ad=85.84 as=85.84 pd=613.5 ps=613.5 ; top of the self-cascode, 32 times the bottom's aspect
XMsinka xmsink_mid nc VSS VSS sky130_fd_pr__nfet_01v8 w=37 l=4 nf=37 ad=10.73 as=10.73 pd=95.46 ps=95.46 ; 37 fingers of core current at code 100
XMsink_sw sinksum VDD sink VSS sky130_fd_pr__nfet_01v8 w=18.5 l=0.15 nf=1 ad=5.365 as=5.365 pd=37.58 ps=37.58 ; always on, same drop as the switched sinks
XMsourcea xmsource_mid pi2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=62 l=4 nf=31 ad=17.98 as=17.98 pd=142 ps=142 ; 31 fingers of I2 at code 100
XMsourceb source pi2 xmsource_mid VDD sky130_fd_pr__pfet_01v8_lvt w=496 l=0.35 nf=31 ad=143.8 as=143.8 pd=1010 ps=1010 ; top of the self-cascode, short and wide so that the bottom keeps about 0.4 V
XMsource_sw pq VSS source VDD sky130_fd_pr__pfet_01v8_lvt w=31 l=0.35 nf=1 ad=8.99 as=8.99 pd=62.58 ps=62.58 ; always on, same drop as the switched sources
XMsink0b sink0 nc xmsink0_mid VSS sky130_fd_pr__nfet_01v8 w=88 l=1 nf=11 ad=25.52 as=25.52 pd=182.4 ps=182.4 ; top of the self-cascode, 32 times the bottom's aspect
XMsink0a xmsink0_mid nc VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=4 nf=11 ad=3.19 as=3.19 pd=28.38 ps=28.38 ; 11 fingers of core current
XMsink0_sw sinksum TRIM0 sink0 VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 ; switch, 0.5 um a finger keeps its drop near 20 mV
XMsource0a xmsource0_mid pi2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=22 l=4 nf=11 ad=6.38 as=6.38 pd=50.38 ps=50.38 ; 11 fingers of I2
XMsource0b source0 pi2 xmsource0_mid VDD sky130_fd_pr__pfet_01v8_lvt w=176 l=0.35 nf=11 ad=51.04 as=51.04 pd=358.4 ps=358.4 ; top of the self-cascode, short and wide so that the bottom keeps about 0.4 V
XMsource0_sw pq trim0_n source0 VDD sky130_fd_pr__pfet_01v8_lvt w=11 l=0.35 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 ; switch, 1 um a finger
XMsink1b sink1 nc xmsink1_mid VSS sky130_fd_pr__nfet_01v8 w=176 l=1 nf=22 ad=51.04 as=51.04 pd=364.8 ps=364.8 ; top of the self-cascode, 32 times the bottom's aspect
XMsink1a xmsink1_mid nc VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=4 nf=22 ad=6.38 as=6.38 pd=56.76 ps=56.76 ; 22 fingers of core current
XMsink1_sw sinksum TRIM1 sink1 VSS sky130_fd_pr__nfet_01v8 w=11 l=0.15 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 ; switch, 0.5 um a finger keeps its drop near 20 mV
XMsource1a xmsource1_mid pi2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=44 l=4 nf=22 ad=12.76 as=12.76 pd=100.8 ps=100.8 ; 22 fingers of I2
XMsource1b source1 pi2 xmsource1_mid VDD sky130_fd_pr__pfet_01v8_lvt w=352 l=0.35 nf=22 ad=102.1 as=102.1 pd=716.8 ps=716.8 ; top of the self-cascode, short and wide so that the bottom keeps about 0.4 V
XMsource1_sw pq trim1_n source1 VDD sky130_fd_pr__pfet_01v8_lvt w=22 l=0.35 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58 ; switch, 1 um a finger
XMsink2b sink2 nc xmsink2_mid VSS sky130_fd_pr__nfet_01v8 w=352 l=1 nf=44 ad=102.1 as=102.1 pd=729.5 ps=729.5 ; top of the self-cascode, 32 times the bottom's aspect
XMsink2a xmsink2_mid nc VSS VSS sky130_fd_pr__nfet_01v8 w=44 l=4 nf=44 ad=12.76 as=12.76 pd=113.5 ps=113.5 ; 44 fingers of core current
XMsink2_sw sinksum trim2_n sink2 VSS sky130_fd_pr__nfet_01v8 w=22 l=0.15 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58 ; switch, 0.5 um a finger keeps its drop near 20 mV
XMsource2a xmsource2_mid pi2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=88 l=4 nf=44 ad=25.52 as=25.52 pd=201.5 ps=201.5 ; 44 fingers of I2
XMsource2b source2 pi2 xmsource2_mid VDD sky130_fd_pr__pfet_01v8_lvt w=704 l=0.35 nf=44 ad=204.2 as=204.2 pd=1434 ps=1434 ; top of the self-cascode, short and wide so that the bottom keeps about 0.4 V
XMsource2_sw pq TRIM2 source2 VDD sky130_fd_pr__pfet_01v8_lvt w=44 l=0.35 nf=1 ad=12.76 as=12.76 pd=88.58 ps=88.58 ; switch, 1 um a finger
XMsink_cas pq vcn sinksum VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 ; cascode of every sink, so that pq can follow VDD
XMPcn_a xmpcn_mid pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA for the cascode bias
XMPcn_b vcn pb xmpcn_mid VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; top of the self-cascode
XMNcn vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long diode, leaves the sinks 0.19 to 0.30 V, as much as pq allows at ss, 85 C, code 011
XMPqa xmpq_mid pq VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=4 nf=6 ad=3.48 as=3.48 pd=27.48 ps=27.48 ; diode, 6 uA at 27 C, clips to zero when the sources win in the cold
XMPqb pq pq xmpq_mid VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=6 ad=27.84 as=27.84 pd=195.5 ps=195.5 ; top of the self-cascode, short and wide so that the bottom keeps about 0.4 V

* output reference
* The outputs hang on po, not on the core's own pb, so that their gate area stays out of the loop.
XMNob no_cas nc xmno_mid VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=10 ad=23.2 as=23.2 pd=165.8 ps=165.8 ; top of the self-cascode, 32 times the bottom's aspect
XMNoa xmno_mid nc VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 nf=10 ad=2.9 as=2.9 pd=25.8 ps=25.8 ; 10 uA of core current for po
XMNo_cas po vcn no_cas VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; cascode, since po follows VDD
XMPoa xmpo_mid po VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8 ; diode, 10 uA
XMPob po po xmpo_mid VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=10 ad=46.4 as=46.4 pd=325.8 ps=325.8 ; top of the self-cascode, short and wide so that the bottom keeps about 0.4 V

* outputs
XMlna_floora lna_floor_mid po VDD VDD sky130_fd_pr__pfet_01v8_lvt w=168 l=4 nf=84 ad=48.72 as=48.72 pd=384.7 ps=384.7 ; 84 uA floor, free of the code
XMlna_floorb IB_LNA po lna_floor_mid VDD sky130_fd_pr__pfet_01v8_lvt w=1344 l=0.35 nf=84 ad=389.8 as=389.8 pd=2737 ps=2737 ; top of the self-cascode, short and wide so that the bottom keeps about 0.4 V
XMlna_steera lna_steer_mid pq VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28 ; 16 uA at 27 C, 16 fingers against XMPq's 6
XMlna_steerb IB_LNA pq lna_steer_mid VDD sky130_fd_pr__pfet_01v8_lvt w=256 l=0.35 nf=16 ad=74.24 as=74.24 pd=521.3 ps=521.3 ; top of the self-cascode, short and wide so that the bottom keeps about 0.4 V
XMbuf_floora buf_floor_mid po VDD VDD sky130_fd_pr__pfet_01v8_lvt w=168 l=4 nf=84 ad=48.72 as=48.72 pd=384.7 ps=384.7 ; 84 uA floor, free of the code
XMbuf_floorb IB_BUF po buf_floor_mid VDD sky130_fd_pr__pfet_01v8_lvt w=1344 l=0.35 nf=84 ad=389.8 as=389.8 pd=2737 ps=2737 ; top of the self-cascode, short and wide so that the bottom keeps about 0.4 V
XMbuf_steera buf_steer_mid pq VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28 ; 16 uA at 27 C, 16 fingers against XMPq's 6
XMbuf_steerb IB_BUF pq buf_steer_mid VDD sky130_fd_pr__pfet_01v8_lvt w=256 l=0.35 nf=16 ad=74.24 as=74.24 pd=521.3 ps=521.3 ; top of the self-cascode, short and wide so that the bottom keeps about 0.4 V
XMcasa xmcas_mid po VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8 ; 10 uA for the LNA's cascode gate stack, free of the code
XMcasb IB_CAS po xmcas_mid VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=10 ad=46.4 as=46.4 pd=325.8 ps=325.8 ; top of the self-cascode, short and wide so that the bottom keeps about 0.4 V
XMdeta xmdet_mid po VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8 ; 10 uA copy of the core, free of the code
XMdetb det po xmdet_mid VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=10 ad=46.4 as=46.4 pd=325.8 ps=325.8 ; top of the self-cascode, short and wide so that the bottom keeps about 0.4 V
XMdet_swn det TSEL IB_DET VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; on at TSEL=1, lvt passes the pin near 0.9 V at 1.62 V
XMdet_swp IB_DET tsel_n det VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; standard Vt so that it leaks under 1 nA when off
XMtesta xmtest_mid po VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8 ; 10 uA copy of the core, free of the code
XMtestb test po xmtest_mid VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=10 ad=46.4 as=46.4 pd=325.8 ps=325.8 ; top of the self-cascode, short and wide so that the bottom keeps about 0.4 V
XMtest_swn test tsel_n IB_TEST VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; on at TSEL=0, as for XMdet_swn
XMtest_swp IB_TEST TSEL test VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; as for XMdet_swp

* mixer bias
XMmixa xmmix_mid po VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8 ; 20 uA copy of the core, free of the code, 2 uA a finger of 4 um
XMmixb mix po xmmix_mid VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=20 ad=92.8 as=92.8 pd=651.7 ps=651.7 ; top of the self-cascode, short and wide so that the bottom keeps about 0.4 V
XMmix_sw IB_MIX run mix VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; open at PD=1, passes the mixer's diode near 0.7 V

* power-down pin
* PD's pull-down must not come from the core, which PD turns off, so it is a long stack at VDD.
* The stack uses w=0.55 because w=0.42 at l=20 falls in a model bin that stops ss runs.
XMpdpull1 PD VDD pdpull1 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=20 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68 ; ten in series stay under 1 uA at ff, 1.98 V, -40 C, as TSEL's
XMpdpull2 pdpull1 VDD pdpull2 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=20 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68 ; stack unit
XMpdpull3 pdpull2 VDD pdpull3 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=20 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68 ; stack unit
XMpdpull4 pdpull3 VDD pdpull4 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=20 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68 ; stack unit
XMpdpull5 pdpull4 VDD pdpull5 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=20 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68 ; stack unit
XMpdpull6 pdpull5 VDD pdpull6 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=20 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68 ; stack unit
XMpdpull7 pdpull6 VDD pdpull7 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=20 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68 ; stack unit
XMpdpull8 pdpull7 VDD pdpull8 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=20 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68 ; stack unit
XMpdpull9 pdpull8 VDD pdpull9 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=20 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68 ; stack unit
XMpdpull10 pdpull9 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=20 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68 ; stack unit
XMrun_n run PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
XMrun_p run PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nMOS width
XMhold_n hold run VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
XMhold_p hold run VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nMOS width

* power-down switches
* Standard Vt throughout, so that each leaks little into its node while PD=0.
XMoff_pb pb run VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; core held off
XMoff_i2 pi2 run VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; I2 and the DAC sources off
XMoff_pq pq run VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; steered outputs off
XMoff_po po run VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; floors, cascode, detector, test and mixer copies off
XMoff_nb nb hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; core held off
XMoff_nc nc hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sinks, code pull-downs and po's reference off
XMoff_vcn vcn hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; cascodes off
XMoff_ds ds hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; XMfollow off whatever XMPb leaks
XMoff_st st hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; start-up injector off
* An off output's leakage would come back through each mirror's ratio, so the diodes' gates are
* pulled down as well.
XMoff_lna IB_LNA hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; M1 and M1's gate to 0 V through Rb
XMoff_buf IB_BUF hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; buffer's sink off
XMoff_cas IB_CAS hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; M2 off
XMoff_mix IB_MIX hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mixer's mirror off

* precharge one-shot
* PRECHARGE is high after PD falls until late, charged through XRdelay, reaches the input
* threshold of XMlate_n and XMlate_p, a little below VDD less a pMOS threshold. XMreset charges XCdelay to the supply at PD=1,
* so every release gives a whole pulse. Its top plate is on VDD, so with PD low late follows the
* supply up and no pulse fires at power-up, where the start-up relies on Rb.
XRdelay run late VSS sky130_fd_pr__res_high_po w=0.35 l=1040 ; about 1 Mohm, drawn as eight 130 um strips in series
XCdelay VDD late sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF, the largest unit, with XRdelay a time constant near 2 us
XMreset late hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pulls late to VSS within 0.2 us
XMlate_n late_n late VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak and long, so late_n falls only as late nears VDD less a pMOS threshold
XMlate_p late_n late VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong
XMnand_n1 pulse_n run nand_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
XMnand_n2 nand_mid late_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
XMnand_p1 pulse_n run VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
XMnand_p2 pulse_n late_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
XMpre_n PRECHARGE pulse_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives one small gate
XMpre_p PRECHARGE pulse_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nMOS width

* po and pi2 start from VDD and would take about a microsecond to come down on their own 10 uA,
* because the output mirrors and the DAC's sources hang on them. After PD falls they are joined to
* pb, which the start-up pulls down at once. All three are 1 uA a finger diodes, but pq multiplies
* any difference between them, so the switches open at early, when late passes about 0.6 V, well
* before the precharge ends. The loops then settle, and IB_LNA with RFIN, while the switch to RFIN
* is still closed.
XMwake_po po early pb VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; passes 0.75 to 0.9 V weakly at 1.62 V, so po takes about 0.25 us to follow pb at ss_cold
XMwake_i2 pi2 early pb VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XMwake_po, for the DAC's sources
XMearly_n early_n late VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong, so early_n falls with late near 0.45 V
XMearly_p early_n late VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak and long, little current while late crosses
XMearly2_n early early_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
XMearly2_p early early_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nMOS width
.ends bukaro_ptat
