* Bukaro RF pad: bond pad over a VSS shield, dual diodes for 1 kV HBM

* rs_int restores the cards' 600 and 981 ohm um^2, which the kit's combined subcircuits scale
* by 1e-12 (layout/diode_rs.py does the same to the extraction).
.subckt bukaro_pad_rf PAD VDD VSS

* The kit's diode cards divide rs by area, so each diode is the least that keeps the pin under 5 V at
* 0.67 A. The pw2nd diode carries a negative zap alone, and the pd2nw diode's path adds the clamp.
XDup PAD VDD sky130_fd_pr__diode_pd2nw_05v5 area=179.56 perim=53.6 rs_int=600 ; 13.4 x 13.4 um, 3.3 ohm and 138 fF
XDdown VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=163.84 perim=51.2 rs_int=981 ; 12.8 x 12.8 um, 6.0 ohm and 222 fF

.ends bukaro_pad_rf
