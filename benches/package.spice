* Bukaro application circuit: package, board and ports

* DC blocks on the board, both ports

* Ports are ideal sources behind these 50 ohm resistors. Port 1's resistor must make its noise at
* 290 K so that .noise gives the noise figure at any corner temperature. ngspice 45 adds TNOM (27 C)
* to a resistor's instance temp in its noise, so temp=-10.15 is 290 K there and temp=16.85 would be
* 317 K. Port 2's resistor is noiseless, since the output noise is judged against the input source only.
.param board_cdc = 100p
.subckt bukaro_package SRC1 P1 SRC2 P2 VBOARD LSGND RFIN LSRC LTANK RFOUT VDD VSS
.param f0 = 401.635e6
.param qind = 10
.param lg = 52n
.param ls = 0.65n
.param ld = 33n
.param lbond = 1n
.param rbond = 0.1

Rport1 SRC1 P1 50 temp=-10.15
Rport2 SRC2 P2 50 noisy=0

* input: DC block, Lg, bond wire
Cdc1 P1 in_block {board_cdc}
Lg in_block lg_loss {lg}
Rlg lg_loss in_bond {2*3.14159265*f0*lg/qind} tc1=2e-3
Lbond_rfin in_bond rfin_bond {lbond}
Rbond_rfin rfin_bond RFIN {rbond}

* degeneration: bond wire, then Ls to the bench's ground at LSGND (where its current is read)
Lbond_lsrc LSRC lsrc_bond {lbond}
Rbond_lsrc lsrc_bond ls_top {rbond}
Ls ls_top ls_loss {ls}
Rls ls_loss LSGND {2*3.14159265*f0*ls/qind} tc1=2e-3

* tank: Ld from the board supply, then the bond wire
Ld VBOARD ld_loss {ld}
Rld ld_loss ltank_bond {2*3.14159265*f0*ld/qind} tc1=2e-3
Lbond_ltank ltank_bond ltank_pad {lbond}
Rbond_ltank ltank_pad LTANK {rbond}

* output: bond wire, DC block
Lbond_rfout RFOUT rfout_bond {lbond}
Rbond_rfout rfout_bond out_block {rbond}
Cdc2 out_block P2 {board_cdc}

* supply and ground bond wires
Lbond_vdd VBOARD vdd_bond {lbond}
Rbond_vdd vdd_bond VDD {rbond}
Lbond_vss 0 vss_bond {lbond}
Rbond_vss vss_bond VSS {rbond}
.ends bukaro_package
