# Bukaro

Bukaro is a 401.635 MHz low-noise amplifier hard macro on SKY130 at 1.8 V for the receiver of a
satellite environmental data-collection radio. An inductively degenerated cascode is biased by a
trimmed PTAT current, so its gm rises with temperature and its noise figure stays nearly flat from
-40 to 85 C. A common-drain follower drives the 50 ohm output from a mirrored copy of the same
current. A self-biased PTAT reference with start-up and a 3-bit slope code sets the bias, and an
envelope detector reads the gain on an analog test bus. Every pin has a drawn pad with ESD diodes,
a rail clamp sits between VDD and VSS, and a PD pin powers the macro down. There is no logic.

```
 board and package (benches/package.spice)           | core: bukaro (blocks/bukaro.spice wires the leaves and pads)
                                                     |
 port 1 -- 100p -- Lg 52n (Q=10) -- bond 1n -- RFIN -+- pad_rf -- bukaro_lna: M1 (Cex g-s, Rb bias) + M2 cascode --- LTANK --+
 50 ohm at 290 K                                     |    M1 source -- LSRC -- pad_rf -- bond 1n -- Ls 0.65n (Q=10) -- ground |
 board VDD -- Ld 33n (Q=10) -- bond 1n -- LTANK -----+- pad_tank   M2's gate on a stack fed by IB_CAS, Ctank and Rp at LTANK |
                                                     | bukaro_buf: follower M3, RC-filtered sink M4 <-----------------------+
 port 2 -- 100p -- bond 1n -------------- RFOUT -----+- pad_rf -- M3 source
                                                     | bukaro_det: AC-coupled follower, hold C, test mux -- pad_atb -- ATB
 board VDD, ground -- bond 1n each -- VDD, VSS ------+- bukaro_clamp: RC-triggered rail clamp
 TRIM2..0, TSEL, PD from the tester -----------------+- pad_io each -- bukaro_ptat: self-cascode PTAT core + start-up, slope DAC,
                                                     |    IB_LNA, IB_BUF, IB_CAS, IB_DET (TSEL=1), IB_TEST (TSEL=0), IB_MIX (no pad);
                                                     |    PD=1 holds it off, PD falling fires the precharge of RFIN
```

## Results

Every figure below comes from one `signoff run signoff/bukaro.toml` in this tree at commit b887bbf,
with the package model and the code that the production trim picked at each corner (011, and 010 at
ff_cold). All four blocks are simulated from their extraction: the LNA with M1's gate resistance
estimate (`make gate-estimate`), the PTAT with its parallel fingers merged (`make ptat-merged`).
The worst corner is named. The datasheet, `doc/datasheet.md`, is written from the same run.

| row | limit | tt | worst | worst corner |
|---|---|---|---|---|
| S21 (dB) | at least 15 | 18.97 | 18.10 | ss_cold |
| NF (dB) | at most 4.5 | 2.45 | 2.90 | ss_hot |
| S11 (dB) | at most -8 | -26.0 | -15.6 | ff_cold |
| least mu, 10 MHz to 10 GHz | at least 1 | 1.139 | 1.115 | ff_cold |
| NF spread, -40 to 85 C, 1.8 V (dB) | at most 1.2 | 0.886 | 0.891 | ff_cold |
| detector error at -35 dBm (dB) | at most 2 | 0.56 | 0.88 | ss_hot |
| start-up after a 10 us ramp (us) | at most 2 | 1.34 | 1.34 | tt |
| power, test mode off (mW) | at most 18 | 16.1 | | tt only |
| model gain error (dB) | at most 0.5 | 0.004 | 0.034 | ff_cold |
| IIP3 from the model (dBm), stretch | at least -20 | -13.3 | -17.0 | ss_cold |
| S22 from the model (dB), stretch | at most -10 | -19.0 | -13.4 | ff_cold |

The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C) and ss_cold (1.62 V, -40 C) with high
resistors and capacitors, and ff_cold (1.98 V, -40 C) with low ones. In the same run the 30-sample
mismatch rows at tt hold (S21 at least 18.2 dB, NF at most 2.56 dB, S11 at most -24.7 dB, detector
error at most 0.58 dB, start-up at most 1.52 us; the spread at most 0.93 dB over 10 samples), and
the model's own S21 is at least 18.07 dB. Power at tt is 18.0 mW at 1.98 V and 30.2 mW at 85 C and
1.8 V, since the bias is PTAT (the datasheet's power table). Both planted circuit faults are caught
(start-up injector to VSS, and Rp drawn in generic poly, which the model follows down to an S21 near
0 dB). `signoff run signoff/bukaro_core.toml` passes DRC and LVS of the four leaves and their block
rows on the extraction, and its layout fault is caught by LVS.

The long runs are recorded apart from CI: two-tone IIP3 on the transistors of -13.2 dBm at tt and
-17.1 dBm at worst (ss_cold), and the band from 354.2 to 462.5 MHz, in `doc/sweeps.md`; the
crossings and the application conditions that they set (input DC block at most 120 pF, supply ramp
of 10 us or more) in `doc/crossings.md`.

| block | area (um^2) |
|---|---|
| bukaro_lna | 35511 |
| bukaro_buf | 2600 |
| bukaro_det | 4640 |
| bukaro_ptat | 117960 (80377 before the power-down circuit) |

`.ci/run` took 2076 s (35 minutes) on the 8-core machine here, on a fresh clone of commit 6a39c44
with an empty HOME, and both configurations ended SIGNOFF PASS with the figures above. That is over
the 30-minute aim. The spec rows took 1558 s of it, most of that in the 34 testmode transients
(four corners and 30 mismatch samples at `reltol=1e-5`), and the whole-front-end benches then
simulated the LNA's extraction finger by finger. Later commits change documents, and the comment
on the patched line of the model fault, which said 125 ohm and now names the slip. A second
`.ci/run` took 2229 s.

Since then the LNA's extraction is simulated with its fingers and MIM units merged
(`doc/layout.md`), and testmode runs at `reltol=1e-4` with a 70 ps step cap
(`doc/failure_det_reltol.md`). A testmode run takes about 75 s of ngspice instead of about 220 s, and
the model bench about 80 s instead of 125 s. From the time of each bench's run and the number of
runs that `signoff run` makes on 8 cores, we expect `.ci/run` to take about 19 to 25 minutes, but no
whole run has been made since.

What is not met is listed in `signoff/pending`, which CI prints: the NF aim of 2.0 dB at tt and
the NF spread aim of 0.6 dB, each with its three recorded attempts.

## Commands

```
make sim CORNER=tt VDD=1.8 TEMP=27   # sets up .venv, draws the core, runs the rf bench, prints "S21 19.0 dB, NF 2.5 dB, S11 -26.0 dB (extracted ...)"
make test                            # draws and extracts the core, builds the model, pytest, signoff run on both configurations, prints signoff/pending
```

CI runs `bash .ci/run`, which installs what it needs and calls `make test`. Other targets:

| target | what it does |
|---|---|
| `make noise CORNER=tt VDD=1.8 TEMP=27` | each device's and resistor's share of the output noise at 401.635 MHz |
| `make trim CORNER=tt` | the production pick at 27 C and 1.8 V, then NF from -40 to 85 C (the trim bench) |
| `make testmode CORNER=ss VDD=1.62 TEMP=85` | the tester's detector reading against S21 |
| `make layout` | draws every block of `layout/` in batch Magic into `build/layout/` |
| `make gate-estimate` | extracts the LNA, adds M1's gate resistance estimate and merges its parallel fingers and MIM units, which the rows simulate |
| `make ptat-merged` | extracts the PTAT and merges its parallel fingers, which the rows simulate |
| `make extract` | DRC (Magic and KLayout), netgen LVS and capacitance extraction of the core through `signoff` |
| `make model` | fits the Verilog-A model at each corner, compiles it with OpenVAF and compares its gain (about 2 minutes a corner) |
| `make trim-table` | rewrites `data/trim_thresholds.spice` from slope simulations |
| `make detector-cal` | rewrites `data/detector_cal.spice` from the drawn detector alone at tt |
| `make crossings` | the shortest benches once at the crossings that no configured corner covers (outside CI) |
| `make sweeps` | two-tone IIP3 and the 354.2 to 462.5 MHz band at the four corners (outside CI, about 20 minutes) |
| `make sparams` | a Touchstone file of each corner under `build/sparams/`, and the S-parameter plots |
| `make datasheet` | writes `doc/datasheet.md` and its plots from the last signoff run, the sweeps and the crossings, running any that is missing |
| `make slope` | the PTAT's temperature slope per code and corner (outside CI) |

CORNER takes tt, ss or ff (the configuration's tt, ss_hot and ff_cold corners) or a corner's name.
These targets run one die (no mismatch samples). Block benches run alone with `signoff sim
signoff/bukaro.toml BENCH --corner C`, for example `ptat_outputs`, `ptat_loop`, `ptat_sweep`,
`headroom`, `det_tone` and `det_mux`.

## Tools and packages

- ngspice 45, Magic 8.3, netgen 1.5, OpenVAF (for the Verilog-A model), KLayout's Python module
  (`$PYTHON_EXE`) and the SKY130 PDK under `$PDK_ROOT`.
- `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS signs
  the macro off. SIGNOFF OPEN means that everything that failed is on the pending list.
- Python 3 with venv (Debian's python3-venv), and numpy, scipy, scikit-rf, matplotlib, pillow and
  pytest from PyPI, which `make setup` installs into `.venv`.

## Repository

| folder | contents |
|---|---|
| `blocks/` | the top `bukaro` and the four leaves, hand-written SPICE |
| `layout/` | one Magic Tcl script for each leaf, the shared drawing procedures, the gate resistance estimate, the finger merge and the picture script |
| `model/` | the Verilog-A model (`bukaro.va`) and its fit |
| `benches/` | package model, tester connections, the trim pick, the decks and their Python posts, the sweeps, crossings and datasheet generators |
| `meas/` | raw-file reader, S-parameters and mu, noise figure and noise split, two-tone intercepts, worst corner, trim table, detector curve, signoff values |
| `data/` | generated trim thresholds and detector curve, each naming its generator |
| `signoff/` | `bukaro.toml` (every row of the macro), `bukaro_core.toml` (the drawn leaves alone, DRC, LVS), the copy of the locked limits, and `pending` |
| `tests/` | pytest cases, `tests/cases/` for inputs the project writes, `tests/faults/` for planted faults |
| `doc/` | the datasheet, block notes, model, sweeps, layout, trim and crossings notes, the design review table, pictures and one note for each design failure |
