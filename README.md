# Bukaro

Bukaro is a 401.635 MHz low-noise amplifier hard macro on SKY130 at 1.8 V for the receiver of a
satellite environmental data-collection radio. An inductively degenerated cascode is biased by a
trimmed PTAT current, so its gm rises with temperature and its noise figure stays nearly flat from
-40 to 85 C. A common-drain follower drives the 50 ohm output from a mirrored copy of the same
current. A self-biased PTAT reference with start-up and a 3-bit slope code sets the bias, and an
envelope detector reads the gain on an analog test bus. Every pin has a drawn pad with ESD diodes,
a rail clamp sits between VDD and VSS, and a PD pin powers the macro down. The macro is drawn as
one cell, 946.0 x 515.0 um with its pads, and has a LEF abstract. There is no logic.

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

Every figure below comes from one `signoff run signoff/bukaro.toml` in this tree at commit c9d576d,
with the package model and the code that the production trim picked at each corner (011, and 010 at
ff_cold). Every leaf is simulated from its extraction: the LNA with M1's gate resistance estimate
and its fingers merged (`make gate-estimate`), the PTAT and the rail clamp with their fingers merged
(`make ptat-merged`, `make clamp-merged`), and the pads with their diodes' series resistance
(`make pad-rs`). The worst corner is named. The datasheet, `doc/datasheet.md`, is written from the
same run. It was not written again after the two-tone sweep reached the cold corners, so its sweeps
table still gives no IIP3 at ss_cold and ff_cold; `doc/sweeps.md` has them. It does not describe the
drawn top yet, and it names its generator by the path it had then (`tools/datasheet.py` now). The
column "before" is the run of the README's previous version (commit b887bbf), without the pads, the
clamp and the power-down circuit, where 0.2 pF stand-ins sat at the RF pins.

| row | limit | tt | worst | worst corner | before: tt, worst |
|---|---|---|---|---|---|
| S21 (dB) | at least 15 | 19.05 | 18.05 | ss_cold | 18.97, 18.10 |
| NF (dB) | at most 4.5 | 2.49 | 2.99 | ss_hot | 2.45, 2.90 |
| S11 (dB) | at most -8 | -25.8 | -15.1 | ss_cold | -26.0, -15.6 |
| least mu, 10 MHz to 10 GHz | at least 1 | 1.139 | 1.115 | ff_cold | 1.139, 1.115 |
| NF spread, -40 to 85 C, 1.8 V (dB) | at most 1.2 | 0.898 | 0.912 | ss_hot | 0.886, 0.891 |
| detector error at -35 dBm (dB) | at most 2 | 0.64 | 0.96 | ss_hot | 0.56, 0.88 |
| start-up after a 10 us ramp (us) | at most 2 | 1.36 | 1.36 | tt | 1.34, 1.34 |
| power, test mode off (mW) | at most 18 | 16.2 | | tt only | 16.1 |
| model gain error (dB) | at most 0.5 | 0.070 | 0.111 | ss_hot | 0.004, 0.034 |
| IIP3 from the model (dBm), stretch | at least -20 | -13.3 | -16.9 | ss_cold | -13.3, -17.0 |
| S22 from the model (dB), stretch | at most -10 | -19.5 | -13.7 | ff_cold | -19.0, -13.4 |
| model S21 (dB), project row | at least 15 | 18.98 | 17.96 | ss_cold | |
| standby current, PD = 1 (uA), project row | at most 0.2 at tt | 0.014 | | tt only | new |
| standby current at ff, 1.98 V, 85 C (uA), project row | at most 5 | | 0.30 | ff_cold at 85 C | new |
| wake-up after PD falls (us), project row | at most 2 | 2.07 | 3.81 | ss_cold | new, missed |
| ESD, RFIN at 1 kV HBM (V), project row | at most 5 | 4.42 | 4.49 | ss_cold | new |
| ESD, TRIM0 at 2 kV HBM, core side (V), project row | at most 5 | 4.09 | 4.09 | tt | new |

The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C) and ss_cold (1.62 V, -40 C) with high
resistors and capacitors, and ff_cold (1.98 V, -40 C) with low ones. In the same run the 30-sample
mismatch rows at tt hold (S21 at least 18.5 dB, NF at most 2.53 dB, S11 at most -23.6 dB, detector
error at most 0.66 dB, start-up at most 1.54 us; the spread at most 0.91 dB over 10 samples). The
mismatch draws are new ones since the LNA's fingers were merged (`doc/layout.md`). The three planted
circuit faults are caught (start-up injector to VSS, Rp drawn in generic poly, which the model
follows down to an S21 near 0 dB, and PD's input inverter on VSS, which leaves the core running at
PD = 1). `signoff run signoff/bukaro_core.toml` passes DRC and LVS of the nine leaves and their block
rows on the extraction (the RF pad at most 450 fF, the clamp's gate during a 10 us ramp at most
0.3 V), and its layout fault is caught by LVS.

The pads moved the locked rows a little: NF at tt rose by 0.03 dB, and the worst S11 moved from
-15.6 dB at ff_cold to -15.1 dB at ss_cold. Lg and Ls were checked against the drawn pads and kept
(`doc/pads.md`). The detector error also carries testmode's new time step (0.014 dB at most). Every
locked row holds. The wake-up row misses its 2 us at tt, ss_hot and ss_cold and is listed in
`signoff/pending` with its attempts (`doc/failure_wakeup_precharge.md`). The nearest candidate, a
precharge amplifier on RFIN with a faster po, is drawn and kept as `doc/wakeup_amplifier.patch`. On
its extraction it gave 1.62, 2.14, 2.51 and 1.01 us (tt, ss_hot, ss_cold, ff_cold), so it is not in
the blocks yet.

The long runs are recorded apart from CI: two-tone IIP3 on the transistors and the band from 354.2
to 462.5 MHz in `doc/sweeps.md`, and the crossings and the application conditions that they set
(input DC block at most 120 pF, supply ramp of 10 us or more) in `doc/crossings.md`. With the pads
in place the two-tone IIP3 is -13.3 dBm at tt, -10.1 dBm at ss_hot, -17.0 dBm at ss_cold and
-15.9 dBm at ff_cold (`make sweeps` at commit 92b52ae, extraction). The cold corners needed the
iip3 deck to move the sidewall branch of LSRC's pw2nd diode out of reach of a charge step in
ngspice's diode model (`doc/failure_iip3_pad_diode_timestep.md`).

### The drawn top

The top `bukaro` is drawn as one cell by `layout/bukaro.tcl` (`doc/top.md`, picture `doc/bukaro.png`):
the leaves in one row, the RF pads on the south edge, the static pads on the north edge, six free
pad slots for the downconverter, and VSS and VDD rings in metal3 and metal5. `make lef` writes its
abstract.

![the drawn top](doc/bukaro.png)

The rows are split between two configurations:

- `signoff/bukaro.toml` keeps listing the leaves, so every row of the table above, locked or the
  project's own, is judged on the leaves' extractions wired by `blocks/bukaro.spice`.
- `signoff/bukaro_macro.toml` lists the top alone. It judges DRC, LVS and the LEF of the whole cell,
  catches its layout fault (the LTANK route to the follower's gate left open) by LVS, and runs S21,
  NF and S11 at tt, ss_cold and ff_cold on the top's flat extraction, with the routes and rings
  that the leaves' netlists do not have.

The top's extraction against the leaves' (`signoff run` of both configurations in the fresh-clone CI
run of commit b7cde09, with the same package model and trim pick):

| corner | S21 leaves / top (dB) | NF leaves / top (dB) | S11 leaves / top (dB) |
|---|---|---|---|
| tt | 19.05 / 19.04 | 2.485 / 2.491 | -25.8 / -25.4 |
| ss_cold | 18.05 / 18.01 | 2.071 / 2.079 | -15.1 / -14.8 |
| ff_cold | 20.23 / 20.25 | 1.890 / 1.892 | -16.4 / -16.7 |

The routes add 15.6 fF to RFIN (under the 30 fF that the plan allows), 18.4 fF to LSRC, 31.4 fF
to LTANK and 27.9 fF to RFOUT, read from Magic's extraction of the top against the leaves'. The
cell is 946.0 x 515.0 um, 0.487 mm^2, over the plan's 0.3 to 0.4 mm^2. Two pad rows of nine slots
at 100 um pitch set its width, and the PTAT (528 um wide since the power-down circuit) sits beside
the LNA in the row between them.

| block | area (um^2) |
|---|---|
| bukaro_lna | 35511 |
| bukaro_buf | 2600 |
| bukaro_det | 4640 |
| bukaro_ptat | 117960 (80377 before the power-down circuit) |
| bukaro_pad_rf | 5388 |
| bukaro_pad_tank | 5704 |
| bukaro_pad_io | 5859 |
| bukaro_pad_atb | 5565 |
| bukaro_clamp | 4472 |
| bukaro, the drawn top with its pads and rings (946.0 x 515.0 um) | 487190 |

`.ci/run` took 3747 s (62 minutes) on the 8-core machine here, on a fresh clone of commit b7cde09
with an empty HOME, the specification beside it and nothing else running. It ran the README's main
command first (`make sim CORNER=ss VDD=1.62 TEMP=85`, which built the leaves, the top, the
extraction and the model by itself and printed S21 18.9 dB, NF 3.0 dB, S11 -18.8 dB), then pytest
(182 pass), `signoff run signoff/bukaro.toml`, which ended SIGNOFF OPEN with the wake-up row as its
one open item and the three faults caught, and `signoff/bukaro_core.toml` and
`signoff/bukaro_macro.toml` side by side, which both ended SIGNOFF PASS. That is over the aim of
30 minutes, and the aim stands in `signoff/pending`. The machine is slower than the one that ran
commit 4d8f066 in 1356 s: one testmode run at tt took 305 s here (`signoff sim signoff/bukaro.toml
testmode --corner tt --samples 0`, idle machine) against about 120 s recorded in
`doc/failure_det_reltol.md`, and the 34 testmode runs of `signoff/bukaro.toml` took 307 to 443 s
each. Run alone in the working tree before that commit, with the same blocks and benches,
`signoff run signoff/bukaro.toml` took 2805 s and `signoff run signoff/bukaro_macro.toml` 269 s.
Later commits change documents and the pending list, and take two unused variables out of
`layout/bukaro.tcl` (its GDS compares identical in KLayout) with the fault patch's line numbers.

What is not met is listed in `signoff/pending`, which CI prints: the NF aim of 2.0 dB at tt and
the NF spread aim of 0.6 dB, each with its three recorded attempts, the wake-up row, and the aims
of start-up after a 1 us supply ramp and with a 1 nF input DC block. For those two, eight attempts
on the schematic are recorded in `doc/failure_powerup_precharge.md`. The best met the 1 us ramp at
every corner on the schematic (1.70 us at worst) but is not drawn, and no attempt brought the 1 nF
block within 2 us (7.7 us at best). The CI time aim of 30 minutes is listed there as well, with
the figures above.

## Commands

```
make sim CORNER=tt VDD=1.8 TEMP=27   # sets up .venv, draws the leaves and the top, runs the rf bench, prints "S21 19.0 dB, NF 2.5 dB, S11 -25.8 dB (extracted ...)"
make test                            # draws and extracts the leaves and the top, builds the model and the LEF, pytest, signoff run on the three configurations, prints signoff/pending
```

CI runs `bash .ci/run`, which installs what it needs and calls `make test`. Other targets:

| target | what it does |
|---|---|
| `make noise CORNER=tt VDD=1.8 TEMP=27` | each device's and resistor's share of the output noise at 401.635 MHz |
| `make trim CORNER=tt` | the production pick at 27 C and 1.8 V, then NF from -40 to 85 C (the trim bench) |
| `make testmode CORNER=ss VDD=1.62 TEMP=85` | the tester's detector reading against S21 |
| `make layout` | draws every leaf of `layout/` in batch Magic into `build/layout/`, then the top `bukaro` from them |
| `make macro-layout` | draws the top alone from the leaves already drawn |
| `make macro-netlist` | extracts the top flat and writes the netlist that its rows simulate (M1's gate estimate, the diodes' series resistance, merged fingers) |
| `make lef` | writes the top's abstract, `build/lef/bukaro.lef`, from its GDS with Magic |
| `make gate-estimate` | extracts the LNA, adds M1's gate resistance estimate and merges its parallel fingers and MIM units, which the rows simulate |
| `make ptat-merged` | extracts the PTAT and merges its parallel fingers, which the rows simulate |
| `make pad-rs` | extracts the pad cells and gives their diodes the kit cards' series resistance, which the rows simulate |
| `make clamp-merged` | extracts the rail clamp and merges its 600 fingers, which the rows simulate |
| `make extract` | DRC (Magic and KLayout), netgen LVS and capacitance extraction of every leaf through `signoff` |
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
`headroom`, `det_tone`, `det_mux`, `standby`, `wakeup` and `esd`, and the pad and clamp benches with
`signoff sim signoff/bukaro_core.toml pad_cap --corner C` and `clamp`.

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
| `blocks/` | the top `bukaro`, the four core leaves, the four pad cells and the rail clamp, hand-written SPICE |
| `layout/` | one Magic Tcl script for each leaf and one for the top (`bukaro.tcl`), the shared drawing and pad procedures, the gate resistance estimate, the finger merge, the pad diodes' series resistance and the picture script |
| `model/` | the Verilog-A model (`bukaro.va`) and its fit |
| `benches/` | package model, tester connections, the trim pick, the decks and their Python posts (with the pad, clamp, ESD, standby and wake-up decks) |
| `tools/` | the generators of the records: sweeps, crossings, S-parameter files, datasheet, trim table and detector curve |
| `meas/` | raw-file reader, S-parameters and mu, noise figure and noise split, two-tone intercepts, worst corner, trim table, detector curve, signoff values |
| `data/` | generated trim thresholds and detector curve, each naming its generator |
| `signoff/` | `bukaro.toml` (every row of the macro, on the leaves' extractions), `bukaro_core.toml` (the nine drawn leaves alone, DRC, LVS and their block rows), `bukaro_macro.toml` (the drawn top alone, DRC, LVS, LEF and its rf rows on its own extraction), the copy of the locked limits, and `pending` |
| `tests/` | pytest cases, `tests/cases/` for inputs the project writes, `tests/faults/` for planted faults |
| `doc/` | the datasheet, block notes, the top (`top.md`), model, sweeps, layout, trim and crossings notes, the design review table, pictures and one note for each design failure |
