* Bukaro test bus pad: the static pad's diodes without the series resistor

* rs_int restores the cards' 600 and 981 ohm um^2, which the kit's combined subcircuits scale
* by 1e-12 (layout/diode_rs.py does the same to the extraction).
.subckt bukaro_pad_atb PAD VDD VSS

XDup PAD VDD sky130_fd_pr__diode_pd2nw_05v5 area=400 perim=80 rs_int=600 ; as the static pad's
XDdown VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=400 perim=80 rs_int=981 ; as the static pad's

.ends bukaro_pad_atb
