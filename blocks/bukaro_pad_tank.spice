* Bukaro tank pad: two diodes in series to VDD, so LTANK's swing about VDD stays clear of them

.subckt bukaro_pad_tank PAD VDD VSS

XDup1 PAD mid sky130_fd_pr__diode_pd2nw_05v5 area=190.44 perim=55.2 ; as the RF pad's, turn-on near 1.2 V with XDup2
XDup2 mid VDD sky130_fd_pr__diode_pd2nw_05v5 area=190.44 perim=55.2 ; second of the pair, in its own n-well
XDdown VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=174.24 perim=52.8 ; as the RF pad's

.ends bukaro_pad_tank
