# Two-tone run stopped at the cold corners with the pads in place

## What failed

With the drawn pads in the top, `make sweeps` at commit c9d576d gave
IIP3 at tt (-13.3 dBm) and ss_hot (-10.1 dBm), and stopped at ss_cold and ff_cold. ngspice reported
"timestep too small" with trouble at the internal node of the pw2nd diode of LSRC's pad
(`d.xdut.xpad_lsrc.x1.dsky130_fd_pr__diode_pw2nd_05v5#internal`). Rerun at ss_cold in this tree
(`signoff sim signoff/bukaro.toml iip3 --corner ss_cold --samples 0`, 356 s), the six levels from
-50 to -25 dBm finished and the -20 dBm level stopped at 31.70 ns with a step of 7.8e-23 s. A deck
made from that run with only the -20 dBm level and the picked code stops at the same instant in 5 s,
and the same deck at ff_cold (code 010) stops at 26.6 ns on the same node.

## Cause

The cause is in ngspice 45, not in the design. Above fc*php its diode model continues the sidewall
depletion charge from the bottom junction's constant F1 (set by pb and mj) instead of the
sidewall's own (set by php and mjsw), as `dioload.c` reads. The charge then jumps where the
sidewall branch starts, while the capacitance that ngspice reports stays continuous. The pw2nd card
has php = 0.2 V and mjsw = 0.0009 against pb = 0.729 V and mj = 0.44, so the branch starts at only
0.1 V forward and the step is large.

We measured it with a 1 us ramp from 0.06 to 0.14 V across the drawn RF pad's pw2nd diode alone
(kit ss, extraction with `rs_int`). Apart from C dV, the charge steps by 0.77 fC at -40 C, 0.68 fC at
27 C and 0.59 fC at 85 C, exactly at 0.100 V, and by less than 1e-23 C anywhere else. The ratios
follow the bottom junction's pb(T) as the formula predicts. With a monotone step in q(V) there is
no voltage of the internal node that satisfies its equation while the pad pushes it across, and a
smaller step makes the needed current only larger, so the step size collapses.

LSRC sits at 0 V, so its pw2nd diode is the one pad diode at zero bias on a swinging node. At
-20 dBm a tone the forward voltage VSS - LSRC peaks at 0.093 V at tt, 0.084 V at ss_hot, 0.102 V at
ss_cold and 0.104 V at ff_cold, so only the cold corners cross the step. Every other RF pin keeps its
pw2nd diode at least 0.25 V reverse.

## Attempts on the simulator

Each was run on the -20 dBm level at ss_cold (the one-level deck above, which is not committed):

| change | result |
|---|---|
| none | stops at 31.70 ns |
| `option method=gear` | stops at 29.2 ns |
| maximum step 15.56 ps instead of 62.25 ps | stops at 9.27 ns |
| `option itl4=100` | stops at 31.70 ns |
| `option trtol=1` | stops at 41.7 ns |
| `option reltol=1e-4` | had not finished the 1.3 us level after 19 minutes, stopped by hand |

None can work, since the equation has no solution at the crossing.

## Fix

`benches/iip3.sp` sets `php=4` on the model of LSRC's pw2nd diode (`altermod
xdut.xpad_lsrc.x1:ndiode php=4`) after every `reset`, which moves the sidewall branch to 2 V
forward, out of reach of any level. The design, the kit files and the diodes' series resistance are
unchanged. With mjsw = 0.0009 the sidewall capacitance barely depends on php. On the same ramp from
-1.8 to 0.3 V at -40 C the diode's capacitance moved by at most 0.0025 %, and the charge step was
gone (5e-22 C). The name is the extraction's, since signoff fails a run on ngspice's error for an
absent model, so a `--schematic` run (where the diode is `xddown`) keeps the step.
`tests/test_iip3_sidewall.py` checks that the name still matches the pads' extraction.

With the fix the -20 dBm level at ss_cold and at ff_cold runs through in 59 s, as long as a level
takes elsewhere. Figures, all from the extraction:

| corner | before (dBm) | after (dBm) | command after | time after |
|---|---|---|---|---|
| tt | -13.276 | -13.276 | the run deck of tt with the `altermod` line, in plain ngspice, posted with `benches/iip3_post.py` | 346 s |
| ss_hot | -10.115 | -10.115 | as at tt | 340 s |
| ss_cold | stopped | -17.026 | `signoff sim signoff/bukaro.toml iip3 --corner ss_cold --samples 0` | 395 s |
| ff_cold | stopped | -15.894 | `make sweeps`, its run folder posted with `benches/iip3_post.py` | 424 s |

The figures before come from `signoff sim signoff/bukaro.toml iip3 --corner C --samples 0` in this
tree before the change (453 s at tt and 440 s at ss_hot, each beside one other simulation). The
`make sweeps` run carried a second `altermod` for the schematic's name, whose ngspice error made
signoff fail every iip3 corner although the simulations finished, so only its ff_cold folder was
kept and that line was taken out. A level takes as long as before, so the sweep is not slower.
