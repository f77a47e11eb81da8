# Detector step at the default reltol

## What failed

The ATB step for a 20 mV tone at tt, 27 C changed with the maximum time step of the transient. With
`det_tone.spice` at the default reltol of 1e-3 it came out 1.267 mV at 50 ps, 1.319 mV at 25 ps,
1.284 mV at 12.5 ps and 1.251 mV at 0.1 ns, so finer steps did not converge on one value.

## Cause

The step is a change of about 1 mV on a node near 0.27 V. At reltol 1e-3 the Newton iterations may
stop up to 0.27 mV from the solution on that node, and we think those errors pile up over the
thousands of RF periods that the hold node integrates. The tone-off level did not move (0.274612 V before and after), so the
error comes only while the tone runs.

## Fix

The detector benches set `.options reltol=1e-5`. There the same case gives 1.2468 mV at 50 ps and
1.2469 mV at 0.1 ns, and a 150 mV tone at -40 C gives 56.898 mV at both 50 ps and 25 ps. The CPU
time hardly changes. The whole-front-end testmode bench reads the same step and needs the same
setting.
