* Bukaro test bus pad: the static pad's diodes without the series resistor

.subckt bukaro_pad_atb PAD VDD VSS

XDup PAD VDD sky130_fd_pr__diode_pd2nw_05v5 area=400 perim=80 ; as the static pad's
XDdown VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=400 perim=80 ; as the static pad's

.ends bukaro_pad_atb
