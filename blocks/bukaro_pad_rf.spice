* Bukaro RF pad: bond pad over a VSS shield, dual diodes for 1 kV HBM

.subckt bukaro_pad_rf PAD VDD VSS

* The kit's diode cards divide rs by area, so each diode is the least that keeps the pin under 5 V at
* 0.67 A. The pw2nd diode carries a negative zap alone, and the pd2nw diode's path adds the clamp.
XDup PAD VDD sky130_fd_pr__diode_pd2nw_05v5 area=190.44 perim=55.2 ; 13.8 x 13.8 um, 3.2 ohm and 146 fF
XDdown VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=174.24 perim=52.8 ; 13.2 x 13.2 um, 5.6 ohm and 237 fF

.ends bukaro_pad_rf
