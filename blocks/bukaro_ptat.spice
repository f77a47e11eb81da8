* Bukaro PTAT bias: self-biased PTAT core, Vgs/R current, slope DAC and output mirrors
.subckt bukaro_ptat VDD VSS TRIM2 TRIM1 TRIM0 TSEL IB_LNA IB_BUF IB_DET IB_TEST IB_CAS

* core
XMP1 nb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8 ; 10 uA, lvt so that two diodes fit in 1.62 V, 1 uA a finger in every pMOS mirror
XMP2 pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8 ; 1:1 with XMP1
XMN1 nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 ; wide for weak inversion, which keeps dVgs near PTAT
XMN2 pb nb ns VSS sky130_fd_pr__nfet_01v8 w=320 l=1 nf=32 ad=92.8 as=92.8 pd=658.56 ps=658.56 ; 8 times XMN1, dVgs near 77 mV at 27 C
XR1 ns VSS VSS sky130_fd_pr__res_high_po w=1.41 l=33.3 ; 7.9 kohm, sets the 10 uA core current
Cwire_pb pb VSS 5f ; wire load, estimate
Cwire_nb nb VSS 5f ; wire load, estimate

* start-up
* The injector is kept on its own line so that a fault bench can open it by renaming pb there.
XMstartup_pull1 pull VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, two long devices in series keep it near 0.5 uA
XMstartup_pull2 st VSS pull VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; second half of the pull-up
XMstartup_sense st nb VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 ; same as XMN1, sinks far more than the pull-up once the core runs
XMstartup_inject pb st VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, only has to pull pb below VDD by a pMOS threshold

* core copies
XMPc nc pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8 ; 10 uA for the nMOS diode
XMNc nc nc VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=10 ad=2.9 as=2.9 pd=25.8 ps=25.8 ; 1 uA a finger in every nMOS mirror
Cwire_nc nc VSS 5f ; wire load, estimate

* I2 = Vgs / R2
XMPb ds pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1:20, 0.5 uA keeps XMsense deep in weak inversion
XMsense ds g2 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 ; weak inversion, so its Vgs falls about 1 mV/K
XMfollow pd ds g2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 ; source follower copies the Vgs onto XR2
XR2 g2 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=190.5 ; 44 kohm, sized so that I2 equals the core current at 27 C
XMPd pd pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8 ; I2 diode, 1 uA a finger like XMP2
Cwire_ds ds VSS 5f ; wire load, estimate
Cwire_pd pd VSS 5f ; wire load, estimate

* code pull-downs and inverters
XMpull0 TRIM0 nc VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; open pin reads 0, 0.4 to 0.75 uA over the corners
XMinvn0 trim0_n TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
XMinvp0 trim0_n TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nMOS width
XMpull1 TRIM1 nc VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; open pin reads 0, 0.4 to 0.75 uA over the corners
XMinvn1 trim1_n TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
XMinvp1 trim1_n TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nMOS width
XMpull2 TRIM2 nc VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; open pin reads 0, 0.4 to 0.75 uA over the corners
XMinvn2 trim2_n TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
XMinvp2 trim2_n TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nMOS width
XMinvn_tsel tsel_n TSEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
XMinvp_tsel tsel_n TSEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nMOS width

* slope DAC, summed at pq
* Every branch adds core current and takes away as much I2, so the 27 C current stays put while
* the slope moves. TRIM2 is inverted, which turns the two's complement code into 0 to 7 steps
* above code 100. One step is 6 fingers (6 uA) in XMsink0 and XMsource0, twice that in bit 1 and
* four times in bit 2. XMsource sets the slope at code 100, and XMsink is 5 fingers more so that
* pq carries 5 uA at 27 C. Sizes stay literal because a .param used in a kit device's w or nf
* shifts its threshold in ngspice.
XMsink sink nc VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64 ; core current, 8 uA
XMsink_sw pq VDD sink VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=8 ad=1.16 as=1.16 pd=12.64 ps=12.64 ; always on, same drop as the switched sinks
XMsource source pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74 ; I2, 3 uA
XMsource_sw pq VSS source VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74 ; always on, same drop as the switched sources
XMsink0 sink0 nc VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=6 ad=1.74 as=1.74 pd=15.48 ps=15.48 ; one step of core current
XMsink0_sw pq TRIM0 sink0 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=6 ad=0.87 as=0.87 pd=9.48 ps=9.48 ; on while TRIM0 is high
XMsource0 source0 pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=2 nf=6 ad=3.48 as=3.48 pd=27.48 ps=27.48 ; one step of I2
XMsource0_sw pq trim0_n source0 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=6 ad=1.74 as=1.74 pd=15.48 ps=15.48 ; on while trim0_n is low
XMsink1 sink1 nc VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 nf=12 ad=3.48 as=3.48 pd=30.96 ps=30.96 ; 2 steps of core current
XMsink1_sw pq TRIM1 sink1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=12 ad=1.74 as=1.74 pd=18.96 ps=18.96 ; on while TRIM1 is high
XMsource1 source1 pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=12 ad=6.96 as=6.96 pd=54.96 ps=54.96 ; 2 steps of I2
XMsource1_sw pq trim1_n source1 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=12 ad=3.48 as=3.48 pd=30.96 ps=30.96 ; on while trim1_n is low
XMsink2 sink2 nc VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=2 nf=24 ad=6.96 as=6.96 pd=61.92 ps=61.92 ; 4 steps of core current
XMsink2_sw pq trim2_n sink2 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=24 ad=3.48 as=3.48 pd=37.92 ps=37.92 ; on while trim2_n is high
XMsource2 source2 pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=24 ad=13.92 as=13.92 pd=109.92 ps=109.92 ; 4 steps of I2
XMsource2_sw pq TRIM2 source2 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=24 ad=6.96 as=6.96 pd=61.92 ps=61.92 ; on while TRIM2 is low
XMPq pq pq VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9 ; 5 uA at 27 C, clips to zero when the sources win in the cold
Cwire_pq pq VSS 5f ; wire load, estimate

* outputs
XMlna_floor IB_LNA pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=162 l=2 nf=81 ad=46.98 as=46.98 pd=370.98 ps=370.98 ; 81 uA floor, 81 fingers of the core current
XMlna_steer IB_LNA pq VDD VDD sky130_fd_pr__pfet_01v8_lvt w=38 l=2 nf=19 ad=11.02 as=11.02 pd=87.02 ps=87.02 ; 19 uA at 27 C, 19 fingers of pq
XMbuf_floor IB_BUF pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=162 l=2 nf=81 ad=46.98 as=46.98 pd=370.98 ps=370.98 ; as for IB_LNA
XMbuf_steer IB_BUF pq VDD VDD sky130_fd_pr__pfet_01v8_lvt w=38 l=2 nf=19 ad=11.02 as=11.02 pd=87.02 ps=87.02 ; as for IB_LNA
XMdet det pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8 ; 10 uA copy of the core, free of the code
XMdet_swn det TSEL IB_DET VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; on at TSEL=1, lvt passes the pin near 0.9 V at 1.62 V
XMdet_swp IB_DET tsel_n det VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; standard Vt so that it leaks under 1 nA when off
XMcas IB_CAS pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8 ; 10 uA for the LNA's cascode gate stack, free of the code
XMtest test pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8 ; 10 uA copy of the core, free of the code
XMtest_swn test tsel_n IB_TEST VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; on at TSEL=0, as for XMdet_swn
XMtest_swp IB_TEST TSEL test VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; as for XMdet_swp
.ends bukaro_ptat
