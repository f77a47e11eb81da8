# Operating point lost with the tank pad in place

With the drawn pads in the top, the rf bench stopped at its first transient: gmin stepping, source
stepping and the transient operating point all failed. Taking out only the tank pad's second
diode brought the operating point back, and the RF pad at LTANK converged too.

The kit's combined subcircuits for `sky130_fd_pr__diode_pd2nw_05v5` and `..._pw2nd_05v5` set
`rs_int` to 600e-12 and 981e-12 while the area is given in um^2, so a pad diode has a series
resistance near 1e-11 ohm. The internal node that ngspice makes for it is tied to the anode by
about 1e11 S. Between the two diodes of the tank pad that node and `mid` see nothing else but the
junctions, and the matrix could not be solved. The same resistance hides the diodes' drop from the
ESD bench (a -1 kV zap on the pads and clamp alone read -0.94 V at the pin), and the stiff diodes held a 500 ns transient to
steps of a few ps, so the first ESD run did not finish in 30 minutes.

Every pad diode now carries `rs_int` at the cards' 600 and 981 ohm um^2, as the kit's own ESD
wrappers override it. The schematics give it on the instance, and `make pad-rs` writes the
pads' extraction with it (`layout/diode_rs.py`), which `signoff/bukaro.toml` simulates. The rf bench
runs again in about 90 s and the whole ESD bench in about the same time a corner.
