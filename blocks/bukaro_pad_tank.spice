* Bukaro tank pad: two diodes in series to VDD, so LTANK's swing about VDD stays clear of them

* rs_int restores the cards' 600 and 981 ohm um^2, which the kit's combined subcircuits scale
* by 1e-12 (layout/diode_rs.py does the same to the extraction).
.subckt bukaro_pad_tank PAD VDD VSS

XDup1 PAD mid sky130_fd_pr__diode_pd2nw_05v5 area=179.56 perim=53.6 rs_int=600 ; as the RF pad's, turn-on near 1.2 V with XDup2
XDup2 mid VDD sky130_fd_pr__diode_pd2nw_05v5 area=179.56 perim=53.6 rs_int=600 ; second of the pair, in its own n-well
XDdown VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=163.84 perim=51.2 rs_int=981 ; as the RF pad's

.ends bukaro_pad_tank
