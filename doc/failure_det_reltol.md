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
time hardly changes. The whole-front-end testmode bench reads the same step. It now runs at
`reltol=1e-4` with the time step capped at 70 ps, which reads the same figure in half the time (next
section).

## Time step of the testmode bench

On the whole front end the tolerance costs far more than on the detector alone. At `reltol=1e-5` the
truncation error, not the 0.1 ns cap, sets the step through the tone. The 3 us transient at tt takes
85,201 timepoints, 23,966 of them rejected, and 140 s of ngspice (`rusage everything` after the
transient). At `reltol=1e-4` the cap sets the step instead (31,757 timepoints, 1,138 rejected), and
the reading then follows the cap. Each timepoint costs about the same, so the run time follows the
number of points.

We reran the deck that `signoff sim` wrote for each corner (merged LNA, `--samples 0`) with ngspice by
hand, changing only the options line and the `tran` line, and passed each run through
`benches/testmode_post.py`. The reference is the bench as it was (`signoff sim signoff/bukaro.toml
testmode --corner C --samples 0` at commit dffb9cf).

| setting | tt | ss_cold | ff_cold | ss_hot | ngspice at tt |
|---|---|---|---|---|---|
| reltol 1e-5, cap 0.1 ns (reference) | 0.5637 | 0.7183 | 0.1014 | 0.8786 | 141 s |
| reltol 1e-4, cap 0.1 ns | 0.5448 | 0.6696 | 0.1034 | 0.8311 | 51 s |
| reltol 1e-4, cap 70 ps | 0.5577 | 0.7041 | 0.1019 | 0.8659 | 80 s |
| reltol 1e-4, cap 50 ps | 0.5639 | 0.7215 | 0.1008 | 0.8832 | 96 s |
| reltol 3e-5, cap 0.1 ns | 0.5559 | 0.6962 | | 0.8566 | 98 s |
| reltol 1e-5, cap 0.1 ns, trtol=20 | 0.5565 | | | | 104 s |
| reltol 1e-5, cap 0.1 ns, method=gear | 0.5465 | | | | 195 s |

The figures are det_error_db. The times are wall clock on a machine shared with other runs, so
they carry about 10 %. A cap of 0.1 ns at `reltol=1e-4` is the fastest, but it reads up to 0.049 dB
low at ss_cold and ss_hot. At 50 ps it agrees to 0.004 dB, and at 70 ps to 0.014 dB. Gear
integration damps the tone and reads 0.017 dB low even at `reltol=1e-5`, so the reference itself
holds to about 0.02 dB. The bench now uses `reltol=1e-4` with a 70 ps cap, about 36 points in each
period of the tone.

| corner | det_error_db, before | det_error_db, now | ngspice before | ngspice now |
|---|---|---|---|---|
| tt | 0.5637 | 0.5577 | 139 s | 77 s |
| ss_cold | 0.7183 | 0.7041 | 142 s | 69 s |
| ff_cold | 0.1014 | 0.1019 | 141 s | 71 s |
| ss_hot | 0.8786 | 0.8659 | 140 s | 78 s |

Both columns come from `signoff sim signoff/bukaro.toml testmode --corner C --samples 0` with the
merged LNA, before and after the change to `benches/testmode.sp`. The hold node's tone-off level is
the same to the digits printed (0.27329 V at tt), and the ATB step moves from 8.1327 to 8.1219 mV at
tt. The `signoff sim` call takes about 45 s more than the deck, for extraction and matching.

The first three mismatch samples of `detector_mismatch` move the same way. `signoff sim
signoff/bukaro.toml testmode --corner tt --samples 3 -j 1` on the merged LNA gave 0.5580, 0.5863 and
0.5596 dB with the former setting and 0.5520, 0.5804 and 0.5535 dB with the new one, and the call
took 671 s against 383 s for the nominal die and the three samples.
