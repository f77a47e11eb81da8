* Tester connections: trim pins, test select and the analog test bus

* The tester drives TRIM2..0, TSEL and PD to 0 or VDD. On ATB it either holds 0.9 V (atb_hold = 1, for
* the IB_TEST reading) or presents its 1 Mohm, 10 pF meter (atb_hold = 0).
.param trim_bit2 = 0 trim_bit1 = 0 trim_bit0 = 0
.param tsel_bit = 0 atb_hold = 1
* A crossing run may set a code in place of the pick; 99 leaves the pick alone.
.param forced_code = 99
Vtrim2 trim2 0 {trim_bit2*vdd}
Vtrim1 trim1 0 {trim_bit1*vdd}
Vtrim0 trim0 0 {trim_bit0*vdd}
Vtsel tsel 0 {tsel_bit*vdd}
Vatb atb_force 0 {0.9*atb_hold}
Ratb atb_force atb {atb_hold > 0.5 ? 1m : 1meg}
Cmeter atb 0 10p

* PD follows the board supply at pd_bit = 1, so it is high from the start of a ramp. A deck that
* releases it sets pd_fall_us, and the tester's driver falls in 10 ns through 50 ohm.
.param pd_bit = 0 pd_fall_us = 1e3
Vpd_edge pd_level 0 pwl(0 1 {pd_fall_us*1u} 1 {pd_fall_us*1u + 10n} 0)
Bpd pd_drive 0 v = {pd_bit}*v(vboard)*v(pd_level)
Rpd pd_drive pd 50

* IB_MIX into a diode-connected nMOS, as the downconverter's mirror will take its 20 uA
Xmix_load ib_mix ib_mix 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* thresholds of the production pick
.include ../data/trim_thresholds.spice
.csparam trim_edge_1 = {trim_edge_1}
.csparam trim_edge_2 = {trim_edge_2}
.csparam trim_edge_3 = {trim_edge_3}
.csparam trim_edge_4 = {trim_edge_4}
.csparam trim_edge_5 = {trim_edge_5}
.csparam trim_edge_6 = {trim_edge_6}
.csparam trim_edge_7 = {trim_edge_7}
.csparam trim_code_1 = {trim_code_1}
.csparam trim_code_2 = {trim_code_2}
.csparam trim_code_3 = {trim_code_3}
.csparam trim_code_4 = {trim_code_4}
.csparam trim_code_5 = {trim_code_5}
.csparam trim_code_6 = {trim_code_6}
.csparam trim_code_7 = {trim_code_7}
.csparam trim_code_8 = {trim_code_8}
.csparam forced_code = {forced_code}
.csparam corner_vdd = {vdd}
.csparam corner_tsel = {tsel_bit}
.csparam corner_atb_hold = {atb_hold}
