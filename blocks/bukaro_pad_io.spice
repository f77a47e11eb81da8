* Bukaro static pad: dual diodes for 2 kV HBM, a series resistor and a small diode pair at CORE

* rs_int restores the cards' 600 and 981 ohm um^2, which the kit's combined subcircuits scale
* by 1e-12 (layout/diode_rs.py does the same to the extraction).
.subckt bukaro_pad_io PAD VDD VSS CORE

* pad diodes
XDup PAD VDD sky130_fd_pr__diode_pd2nw_05v5 area=400 perim=80 rs_int=600 ; 20 x 20 um, 1.5 ohm at 1.33 A into the clamp
XDdown VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=400 perim=80 rs_int=981 ; 20 x 20 um, 2.5 ohm

* series resistor and core diodes
* The resistor is 2.85 um wide because it carries the core diodes' current, some tens of mA in a zap.
XRseries PAD CORE VSS sky130_fd_pr__res_high_po w=2.85 l=2 ; about 370 ohm
XDcoreup CORE VDD sky130_fd_pr__diode_pd2nw_05v5 area=16 perim=16 rs_int=600 ; 4 x 4 um, 38 ohm
XDcoredown VSS CORE sky130_fd_pr__diode_pw2nd_05v5 area=16 perim=16 rs_int=981 ; 4 x 4 um, 61 ohm

.ends bukaro_pad_io
