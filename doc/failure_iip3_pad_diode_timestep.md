# Two-tone run stopped at the cold corners with the pads in place

## What failed

With the drawn pads in the top, `make sweeps` (run as `benches/sweeps.py` at commit c9d576d) gave
IIP3 at tt (-13.3 dBm) and ss_hot (-10.1 dBm), and stopped at ss_cold and ff_cold. ngspice reported
"timestep too small" about 32 ns into the transient, with trouble at the internal node of the pw2nd
diode of LSRC's pad (`d.xdut.xpad_lsrc.x1.dsky130_fd_pr__diode_pw2nd_05v5#internal`). The band
runs at the same corners finished, and so did every row of `signoff run`, which has no large-signal
transient at those corners.

## Cause

Not found yet. The internal node exists because the pad diodes now carry the kit cards' series
resistance (`doc/failure_pad_diode_rs.md`). LSRC sits at 0 V, so that diode has no bias, and its
junction capacitance at -40 C is the only other element on the node.

## Fix

None yet. The cold corners of the two-tone sweep stay unmeasured and the item is listed in
`signoff/pending`. What to try next: a tighter `reltol` or a smaller maximum step at those corners,
and `option gmin` on the internal node's conductance, each checked against the tt figures.
