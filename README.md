# Bukaro

Bukaro is a 401.635 MHz low-noise amplifier hard macro on SKY130 at 1.8 V for the receiver of a
satellite environmental data-collection radio. An inductively degenerated cascode is biased by a
trimmed PTAT current, so its gm rises with temperature and its noise figure stays nearly flat from
-40 to 85 C. A common-drain follower drives the 50 ohm output from a mirrored copy of the same
current. A self-biased PTAT reference with start-up and a 3-bit slope code sets the bias, and an
envelope detector reads the gain on an analog test bus. There is no logic.

```
 board and package (benches/package.spice)               | core: bukaro (blocks/bukaro.spice wires the leaves)
                                                         |
 port 1 -- 100p -- Lg 52n (Q=10) -- bond 1n -+- RFIN ----+- bukaro_lna: M1 (Cex g-s, Rb bias) + M2 cascode ----- LTANK --+
 50 ohm at 290 K                  pad 0.2 pF |           |    M1 source -- LSRC -- bond 1n -- Ls 0.65n (Q=10) -- ground   |
 board VDD -- Ld 33n (Q=10) -- bond 1n -- LTANK          |    M2's gate on a stack fed by IB_CAS, Ctank and Rp at LTANK  |
                                                         | bukaro_buf: follower M3, RC-filtered sink M4 <----------------+
 port 2 -- 100p -- bond 1n ----------------- RFOUT ------+---- M3 source
 LSRC, LTANK and RFOUT pads 0.2 pF each                  | bukaro_det: AC-coupled follower, hold C, test mux -> ATB
 board VDD, ground -- bond 1n each -- VDD, VSS           | bukaro_ptat: self-cascode PTAT core + start-up, slope DAC,
 TRIM2..0, TSEL from the tester                          |    IB_LNA, IB_BUF, IB_CAS, IB_DET (TSEL=1), IB_TEST (TSEL=0)
```

## Results

Every figure below comes from one `signoff run signoff/bukaro.toml` of `.ci/run` on a fresh clone of
commit c2819c3 (the layout scripts changed after it only by moving two shared procedures), with the package model and the code that the production trim picked at each corner
(011, and 010 at ff_cold). The LNA, buffer and detector are simulated from their extraction (the LNA
with M1's gate resistance estimate); the PTAT block is drawn but the rows still simulate its
schematic (`ptat_extracted_rows` in `signoff/pending`), so signoff calls every row "met on the
schematic". The worst corner is named.

| row | limit | tt | worst | worst corner |
|---|---|---|---|---|
| S21 (dB) | at least 15 | 18.96 | 18.12 | ss_cold |
| NF (dB) | at most 4.5 | 2.45 | 2.90 | ss_hot |
| S11 (dB) | at most -8 | -26.1 | -15.6 | ff_cold |
| least mu, 10 MHz to 10 GHz | at least 1 | 1.139 | 1.115 | ff_cold |
| NF spread, -40 to 85 C, 1.8 V (dB) | at most 1.2 | 0.885 | 0.892 | ff_cold |
| detector error at -35 dBm (dB) | at most 2 | 0.53 | 0.85 | ss_hot |
| start-up after a 10 us ramp (us) | at most 2 | 1.15 | 1.15 | tt |
| power, test mode off (mW) | at most 18 | 16.1 | | tt only |
| model gain error (dB) | at most 0.5 | | | not built |

The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C) with high resistors
and capacitors, and ff_cold (1.98 V, -40 C) with low ones. In the same run the NF spread before trim
(code 000) is 0.915 to 0.923 dB, S22 is -18.5 dB at tt and no worse than -13.2 dB (ff_cold), and
the 30-sample mismatch rows at tt hold (S21 at least 18.2 dB, NF at most 2.53 dB, S11 at most
-24.8 dB, detector error at most 0.55 dB, start-up at most 1.24 us; the spread at most 0.93 dB over
10 samples). Power at tt and 1.98 V is 18.0 mW, and with every block drawn start-up at ss_cold is
1.78 us (`signoff sim ... --corner C`, one die). `signoff run` ends SIGNOFF OPEN with model_gain as
the only open row; the start-up fault is caught. `signoff run signoff/bukaro_core.toml` ends SIGNOFF
PASS: DRC and LVS of the four leaves, their block rows on the extraction, and the layout fault
caught by LVS.

| block | area (um^2) |
|---|---|
| bukaro_lna | 35511 |
| bukaro_buf | 2600 |
| bukaro_det | 4640 |
| bukaro_ptat | 80377 |

`.ci/run` took 1250 s (21 minutes) on the 8-core machine here, most of it in testmode's 30 mismatch
samples. What is not built or not met (the model, the sweeps, the datasheet, the PTAT's extraction
in the whole-front-end rows, and two aims of the repairs) is listed in `signoff/pending`, which CI
prints.

## Commands

```
make sim CORNER=tt VDD=1.8 TEMP=27   # sets up .venv, draws the core, runs the rf bench, prints "S21 19.0 dB, NF 2.5 dB, S11 -26.1 dB (extracted ...)"
make test                            # draws and extracts the core, pytest, signoff run on both configurations, prints signoff/pending
```

CI runs `bash .ci/run`, which installs what it needs and calls `make test`. Other targets:

| target | what it does |
|---|---|
| `make noise CORNER=tt VDD=1.8 TEMP=27` | each device's and resistor's share of the output noise at 401.635 MHz |
| `make trim CORNER=tt` | the production pick at 27 C and 1.8 V, then NF from -40 to 85 C (the trim bench) |
| `make testmode CORNER=ss VDD=1.62 TEMP=85` | the tester's detector reading against S21 |
| `make layout` | draws every block of `layout/` in batch Magic into `build/layout/` |
| `make gate-estimate` | extracts the LNA and adds M1's gate resistance estimate, which the rows simulate |
| `make extract` | DRC (Magic and KLayout), netgen LVS and capacitance extraction of the core through `signoff` |
| `make trim-table` | rewrites `data/trim_thresholds.spice` from slope simulations |
| `make detector-cal` | rewrites `data/detector_cal.spice` from the drawn detector alone at tt |
| `make crossings` | the shortest benches once at the crossings that no configured corner covers (outside CI) |
| `make slope` | the PTAT's temperature slope per code and corner (outside CI) |

CORNER takes tt, ss or ff (the configuration's tt, ss_hot and ff_cold corners) or a corner's name.
These targets run one die (no mismatch samples). Block benches run alone with `signoff sim
signoff/bukaro.toml BENCH --corner C`, for example `ptat_outputs`, `ptat_loop`, `ptat_sweep`,
`headroom`, `det_tone` and `det_mux`.

## Tools and packages

- ngspice 45, Magic 8.3, netgen 1.5, KLayout's Python module (`$PYTHON_EXE`) and the SKY130 PDK under
  `$PDK_ROOT`.
- `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS signs
  the macro off. SIGNOFF OPEN means that everything that failed is on the pending list.
- Python 3 with venv (Debian's python3-venv), and numpy, scipy, scikit-rf, matplotlib and pytest from
  PyPI, which `make setup` installs into `.venv`.

## Repository

| folder | contents |
|---|---|
| `blocks/` | the top `bukaro` and the four leaves, hand-written SPICE |
| `layout/` | one Magic Tcl script for each leaf, the shared drawing procedures, the gate resistance estimate and the picture script |
| `benches/` | package model, tester connections, the trim pick, the decks and their Python posts |
| `meas/` | raw-file reader, S-parameters and mu, noise figure and noise split, worst corner, trim table, detector curve |
| `data/` | generated trim thresholds and detector curve, each naming its generator |
| `signoff/` | `bukaro.toml` (every row of the macro), `bukaro_core.toml` (the drawn leaves alone, DRC, LVS), the copy of the locked limits, and `pending` |
| `tests/` | pytest cases, `tests/cases/` for inputs the project writes, `tests/faults/` for planted faults |
| `doc/` | block notes, layout, trim and crossings notes, the design review table, pictures and one note for each design failure |
