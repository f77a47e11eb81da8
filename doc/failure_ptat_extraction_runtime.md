# Whole-front-end transients on the PTAT's extraction

## What failed

With the PTAT's `[[cell]]` in `signoff/bukaro.toml` and Magic's netlist simulated as it comes, one
testmode run at tt took 20 min 42 s (`/usr/bin/time signoff sim signoff/bukaro.toml testmode --corner
tt --samples 0`), against about 3 min with the PTAT's schematic. The detector's mismatch row runs that
bench 30 times, which CI could not afford.

## Cause

The time step was not the problem. We reran the run's deck by hand with `rusage everything` after
each analysis, on Magic's netlist, on the schematic, and on the merged netlist described below. All three
take the same steps.

| stretch of the testmode deck | PTAT netlist | timepoints (rejected) | iterations | transient CPU |
|---|---|---|---|---|
| trim pick, 300 ns | schematic | 308 (0) | 614 | 0.42 s |
| trim pick, 300 ns | Magic's, as extracted | 308 (0) | 614 | 4.1 s |
| trim pick, 300 ns | merged | 308 (0) | 614 | 0.64 s |
| tone off, first 300 ns | schematic | 3008 (0) | 6014 | 4.0 s |
| tone off, first 300 ns | Magic's, as extracted | 3008 (0) | 6014 | 39.3 s |
| tone off, first 300 ns | merged | 3008 (0) | 6014 | 5.1 s |
| tone off and on, 3 us | schematic | 84740 (23489) | 249221 | 163 s |
| tone off and on, 3 us | merged | 85267 (24031) | 250831 | 214 s |

The rejected points come with the tone and with the bench's `reltol=1e-5` (see
`doc/failure_det_reltol.md`), and they are the same with the schematic. What differs is the cost of
each iteration. Magic writes every finger as a transistor of its own, so the block has 1249 MOSFETs
(72 of them shorted dummies) where the schematic has 91 multi-finger instances. The circuit grows from
1524 to 7328 equations, and the matrix load, which evaluates every BSIM4 instance, takes two thirds of
the run.

## Fix

`layout/merge_fingers.py` (run by `make ptat-merged`) rewrites `build/extracted/bukaro_ptat.spice`
into `build/extracted/bukaro_ptat_merged.spice`, which the `[[cell]]` entry names as `extracted`.
Fingers with the same model, w, l and the same four nets in the same order become one instance with
`m` and `mult` set to their count, and ad, as, pd and ps set to the mean over the fingers. With
`parasitics = "c"` those fingers already share their nodes, and junction charge is linear in area and
perimeter, so the merged netlist is the same circuit. The kit divides each device's mismatch sigma by
sqrt(l w mult), which gives the merged instance the spread of its fingers' sum. Devices with all four
terminals on one net are left out. Every extracted capacitor stays.

Node voltages of the first 300 ns agree with Magic's netlist to 1e-8 V, and the testmode figures at tt
are the same to the digits printed (table in `doc/ptat.md`). The 1177 fingers become 139 instances.

The mismatch scaling was checked on 200 copies of one nfet_01v8 finger (w = 1 um, l = 4 um, 0.9 V on
gate and drain, tt with the mismatch switch on, one seed). The drain current spread by 1.23 % for
single fingers, 0.39 % for instances with `m=10 mult=10` and 1.18 % for `m=10` alone, so `mult` is
what gives a merged instance the spread of ten fingers. The startup bench with 10 mismatch samples
on Magic's own netlist (`signoff sim` with a scratch copy of the configuration that leaves out the
`extracted` key) gave 1.34155 us nominal against 1.34156 us merged, and 1.276 to 1.383 us over its
samples against 1.207 to 1.523 us over the 30 merged samples, which are other draws.

