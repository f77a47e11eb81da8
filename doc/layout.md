# Layout

Each core leaf is drawn by one Magic Tcl script in `layout/`, which places the kit's device
generators and wires them with paint, contacts and vias. There is no router and no schematic
writer: the script is the layout's source, and the GDS is built from it. The detector
(`layout/bukaro_det.tcl`) is the first block drawn, and the LNA, buffer and PTAT scripts will follow
the same pattern.

![bukaro_det](bukaro_det.png)

The picture is `doc/bukaro_det.png`, written by `$PYTHON_EXE layout/snapshot.py bukaro_det` from
the GDS that `make layout` builds. The block is 60.5 x 76.7 um, 4640 um^2 (`bukaro_det.area_um2`
in `signoff run signoff/bukaro_core.toml`).

## The detector as drawn

The block reads from the bottom up as the hold capacitor, the resistors and the transistor row, and
the TSEL pull-down stack.

- **Hold capacitor.** XChold1 and XChold2 are drawn as eight 11.1 x 11.1 um MIM units in four
  columns of two, 0.25 pF each. The generator joins each column, and the script joins the top
  plates in metal4 above the array and the bottom plates (VSS) in metal3 between the columns.
- **Resistors.** The replica unit XRrep and the four tail units XRtail1..4 are one array of
  res_high_po at 0.35 x 26 um, in the order dummy, tail1, tail2, rep, tail3, tail4, dummy, so the
  replica sits at the centroid of the tail. XRbias (200 kohm) is eight 0.35 x 25 um units in series
  between two dummies in an array of its own. Both arrays have their own substrate ring, and every
  dummy has both ends on VSS.
- **Replica and follower.** XMrep1..4 and XMdet are five 10/0.25 um units in one row, dummy, rep1,
  rep2, det, rep3, rep4, dummy, so the replica's centroid is on the follower. Each unit has its own
  guard ring, placed so that neighbours share their ring sides, and the left and right pairs have
  their drains on the outer strips, which makes the row mirror-symmetric about XMdet. The dummies
  have gate, drain and source on the ring. Four metal2 tracks run over the row (IB_DET, REPS, HOLD,
  VDD), and a fifth along its lower gate pads carries GATE.
- **Test mux.** XMatb sits at the right end of the row, next to XMtest, whose n-well ring is tied to
  IB_TEST on metal1. ATB, IB_TEST and TSEL leave on metal2 to the right edge.
- **Coupling capacitor.** XCc (9.8 x 9.8 um) stands alone at the right edge, with its bottom plate
  brought out on metal3 as RFOUT. Its top plate leaves westward on metal4 to a via stack 1.7 um
  from the MIM (the rules ask 1.34 um), where GATE arrives on metal2.
- **Pull-down.** XMpd1..10 (0.55/20 um) are stacked with shared ring sides and joined in series by
  metal2 jumpers that snake right and left. Their gates are on one metal2 line at VDD.

Substrate ties are the guard rings of every nMOS and resistor group, all on VSS. A metal2 rail under
the resistors and a metal3 line on the left edge collect them.

| port | layer | edge |
|---|---|---|
| VDD | metal2 | top |
| VSS | metal3 | top left |
| IB_DET | metal3 | top left |
| RFOUT | metal3 | right |
| TSEL | metal2 | right |
| IB_TEST | metal2 | right |
| ATB | metal2 | right |

### Extracted figures

`parasitics = "c"`, so the extraction adds wiring capacitance only. The nets that matter are these
(from `build/extracted/bukaro_det.spice`, written by `signoff extract signoff/bukaro_core.toml`):

| net | capacitance | note |
|---|---|---|
| GATE to every net but RFOUT | 11.0 fF | 6.5 fF of it to VSS and 2.6 fF to IB_DET; the schematic's estimate was 5 fF |
| GATE to RFOUT | 9.2 fF | in parallel with XCc, mostly Magic's metal4-to-metal3 overlap counted inside the MIM |
| HOLD to VSS | 112 fF | the same overlap inside XChold, beside its 2 pF |

The gate therefore sees less of the tone than on the schematic, and the step falls by about 7 %.

| figure | tt | ss_cold | ff_cold | command |
|---|---|---|---|---|
| ATB step for 50 mV at RFOUT (mV), extraction | 7.21 | 8.78 | 8.09 | `signoff run signoff/bukaro_core.toml` |
| hold node DC (V), extraction | 0.275 | 0.291 | 0.240 | `signoff run signoff/bukaro_core.toml` |
| ATB step for 50 mV at RFOUT (mV), schematic | 7.80 | | | `signoff sim signoff/bukaro_core.toml detector --corner tt --schematic` |

The schematic has no wire-load capacitors any more, so it reads higher than the 7.47 mV that the
schematic gave with its 5 fF estimates. The rows of `signoff/bukaro_core.toml` hold the hold node
at or below 0.45 V (R5) and the step at 5 mV or more, two thirds of its typical value.

## Flow

```
make layout     # every leaf's layout/*.tcl in batch Magic, writes build/layout/BLOCK.gds and BLOCK.log, then the top
make extract    # signoff run signoff/bukaro_core.toml --only drc,lvs,pex, then signoff extract
make gate-estimate  # the LNA's extraction with M1's gate estimate, fingers and MIM units merged, which the rows simulate
make ptat-merged  # the PTAT's extraction with its parallel fingers merged, which the rows simulate
```

`make layout` runs `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc`
on each script from the project's root. Magic carries on after a Tcl error, so the target deletes the
GDS first and fails unless the script writes it again. The drawing takes about a second.

DRC (Magic's full rules and the kit's KLayout deck), LVS (Magic's extraction against the schematic)
and the capacitance extraction belong to `signoff`, and we write no runner of our own. A drawn block
is listed in two configurations:

- `signoff/bukaro_core.toml` (kind analog) lists it as a cell with its layout and schematic, and
  judges it alone at tt, ss_cold and ff_cold. Its rows come from a block bench, for the detector
  `benches/detector/block.sp`.
- `signoff/bukaro.toml` gives it a `[[cell]]` entry with the layout and `parasitics = "c"`, so every
  whole-front-end row simulates its extraction. Its schematic loses the `Cwire_*` estimates.

The top `bukaro`, which places the leaves and the pad cells, is drawn by `layout/bukaro.tcl` after
the leaves and has a configuration of its own, `signoff/bukaro_macro.toml` (`doc/top.md`).

`make test` builds the layout before `signoff run`, since CI starts from a fresh clone.
`build/layout/` is not committed.

## How a block script is laid out

A script reads top to bottom as place, then wire, then label:

```
source [file join [file dirname [info script]] lib draw.tcl]
open_block bukaro_det

# place
place XMdet sky130_fd_pr__nfet_01v8 $x $y w 10 l 0.25 nf 1 guard 1 viagl 100 viagr 100

# wire
via1 [expr {$x + 0.27}] $track_hold
hwire m2 $track_hold $x0 $x1

# label
pin ATB m2 ...

close_block bukaro_det build/layout
quit -noprompt
```

`layout/lib/draw.tcl` holds the helpers, all in um in the block's own frame:

| helper | what it draws |
|---|---|
| `place NAME DEVICE X Y PARAMS` | a kit generator through `magic::gencell`, with the device's origin at (X, Y) |
| `rect LAYER X0 Y0 X1 Y1`, `square LAYER X Y HALF` | paint |
| `hwire LAYER Y X0 X1 WIDTH`, `vwire LAYER X Y0 Y1 WIDTH` | a wire by its centre line |
| `mcon`, `via1 X Y [v or h]`, `via2`, `via3`, `via12` | a contact with landing pads that meet the enclosure and area rules |
| `pin NAME LAYER X0 Y0 X1 Y1` | port metal, its label and the port flag |
| `open_block`, `close_block` | the top cell, and the GDS written into `build/layout/` |

Instance names follow the schematic (XMdet, XRbias). An array that holds several of the schematic's
devices is named after them: XRtails holds XRtail1..4 and XRrep, XChold holds XChold1 and XChold2.

We keep to a few conventions so that the scripts stay readable:

- Metal1 is the generators' own (device strips, gate pads, ring sides) plus short local links.
  Metal2 runs horizontally in tracks, metal3 vertically between them, and metal4 carries MIM top
  plates.
- Terminal positions come from the generator's geometry for the sizes used, written once near the
  top of the wiring section. For a single-finger MOSFET the source and drain strips are at
  +-(l/2 + 0.145) um and the gate pads at +-(w/2 + 0.275) um from the origin; resistor units are
  0.83 um apart with their pads centred l/2 + 1.0 um off the middle.
- Every net reaches its devices on its own track, so the wiring never depends on a crossing of two
  nets on one layer.

### Traps

- A ring whose four sides all get contacts (`viagl`, `viagr`, `viagt` and `viagb` at 100) breaks
  mcon spacing and metal1 width at its corners. Put contacts on two opposite sides only.
- Rings stacked with shared sides leave notches between their metal1 sides. Draw the side whole.
- A gate pad that nothing joins is under metal1's minimum area (0.083 um^2). Every unused pad gets a
  stub or a link to its own net.
- A metal3 island under a via stack needs 0.24 um^2, and must stay 1.2 um from a MIM bottom plate
  and 1.34 um from the MIM itself.
- Via landing pads on the 0.23 um metal1 strips of a device are 0.26 um wide across the strip and
  0.32 um along it (`via1 X Y v`); `via1 X Y h` turns the pad for a horizontal gate bar.

`doc/failure_det_layout_drc.md` records the first DRC run of the detector.

## Layout fault

`tests/faults/det_hold_via.patch` leaves out the via1 from the source strip of XMdet to the HOLD
track. Its `[[fault]]` entry in `signoff/bukaro_core.toml` rebuilds with `make layout` and expects
`lvs` to fail. In `signoff run signoff/bukaro_core.toml` it is caught: the layout has 20 nets against
the schematic's 19, with the follower's source on a net of its own.

## The PTAT block as drawn

`layout/bukaro_ptat.tcl` draws the bias block as rows of matched groups on a common pitch, with a
bus of one metal3 line per net east of the rows. Each group interleaves the fingers of the devices
that must match, with a dummy column at each end: the output mirrors on po (IB_LNA and IB_BUF, 21
fingers each, with the IB_CAS, IB_DET and IB_TEST copies), the I2 mirror with the DAC's sources, the
steered outputs on pq, the core's pMOS mirror, and the DAC's sinks with the nMOS copies on nc. Every
code step is made of the same unit finger, so the DAC's steps match as its finger counts do. The
self-cascode PTAT pair (XMN1 against XMN2, 1:8) is one row of 36 single-finger columns with a dummy
at each end, XMN1 at columns 5, 14, 23 and 32, so both centroids sit on the middle of the row. The
single devices (start-up, follower of the I2 loop, inverters, test-bus switches) stand in a row of
their own, and XR1 and XR2 lie side by side in the same orientation, each between two dummies, so
their ratio holds over the resistor corner.

The power-down and precharge circuit stands east of XR1, in a second row of single devices with
lanes of its own between the first row's lanes and XR1's bus stub (y 28 to 41 um). Nets with both
a gate and a strip on that row are joined by metal3 risers at its east end. The PD pull-down stack
(ten 0.55/20 um devices with shared ring sides, snaking as TSEL's does in the detector) lies under
the row. XRdelay (eight 130 um strips of res_high_po_0p35 in series between two dummies, both ends
at the bottom) and XCdelay (one 30 um MIM unit, top plate up to the VDD rail in metal4, bottom plate
down a metal3 strap to late) stand above it. In the LNA, XMprecharge (1/0.15 um) sits between XRcas
and XRb: IB_LNA drops to the IB_LNA bus in metal2, RFIN rises through a via stack to the RFIN bar
in metal4, and PRECHARGE leaves on metal2 to the left edge.

### What the rows simulate

Magic writes each finger of the PTAT as a transistor of its own, 1249 in all, and every Newton
iteration of a whole-front-end transient on that netlist took about ten times as long as on the
schematic (`doc/failure_ptat_extraction_runtime.md`). `make ptat-merged` extracts the block with `signoff
extract` and `layout/merge_fingers.py` joins the fingers that share model, size and all four nets
into one instance with `m` and `mult` set to their count. Shorted dummies are left out and every
capacitor stays. The `[[cell]]` entry of `signoff/bukaro.toml` names the result,
`build/extracted/bukaro_ptat_merged.spice`, as the block's `extracted` netlist, and signoff matches it
against the schematic before each run. The PTAT's fault rebuilds with `make layout ptat-merged`, so
the planted slip reaches the merged netlist too.

## The LNA as simulated

Magic writes M1 and M2 as 64 fingers each and every MIM unit of the LNA as a capacitor of its own,
133 transistors and 41 MIM units in all. `make gate-estimate` extracts the block, moves M1's fingers
behind the 4 ohm gate resistance estimate (`layout/gate_estimate.py`, see `doc/front_end.md`), and
then runs `layout/merge_fingers.py bukaro_lna_gate`, which writes
`build/extracted/bukaro_lna_gate_merged.spice`. The `[[cell]]` entry of `bukaro_lna` in
`signoff/bukaro.toml` names that file as `extracted`, so the estimate resistor is simulated with
the merged devices. Half of the fingers of M1 and of M2 are drawn with drain and source exchanged, and
the merge keeps the two orientations apart, so each device becomes two instances of 32. MIM units
merge when they share model, w, l and both plates in the same order (top plate first). The block goes
from 174 devices to 14, and the resistors and every extracted capacitor stay as Magic wrote them.
The script merges whatever it finds by those rules, so a device added later simply becomes one
more instance.

The kit's `sky130_fd_pr__cap_mim_m3_1` has two multipliers. ngspice's `m` on the instance multiplies
the capacitance and the series resistance, while the subcircuit's own `mf` only divides the mismatch
sigma by sqrt(mf). We checked this in an AC deck from 0.1 to 1 GHz at tt with 22.36 um units behind
50 ohm. Two units in parallel and one unit with `m=2` both gave 2.02936 pF and 0.02457 ohm, and one
unit with `mf=2` alone gave 1.01468 pF and 0.04914 ohm. Over 200 copies at `tt_mm`, single units
spread by 0.122 % (sigma), `m=4 mf=4` by 0.063 % and `m=4` alone by 0.127 %. A merged MIM therefore
gets both `m` and `mf` set to its unit count, as a merged transistor gets `m` and `mult`. signoff's
match sees the same total MIM area (4999.7 um^2 for the ten XCbias units) and passes, and all of
Magic's wiring capacitance is kept.

| figure | tt, finger by finger | tt, merged | ss_cold, finger by finger | ss_cold, merged |
|---|---|---|---|---|
| S21 (dB) | 18.971 | 18.971 | 18.098 | 18.098 |
| NF (dB) | 2.4526 | 2.4526 | 2.0097 | 2.0097 |
| S11 (dB) | -25.966 | -25.966 | -18.395 | -18.395 |
| least mu | 1.1394 | 1.1394 | 1.1598 | 1.1598 |
| ATB step (mV) | 8.1327 | 8.1327 | 8.1497 | 8.1497 |
| detector error (dB) | 0.5637 | 0.5637 | 0.7183 | 0.7183 |
| start-up after the ramp (us) | 1.3416 | 1.3416 | 0.67427 | 0.67427 |
| power (mW) | 16.124 | 16.124 | 9.6366 | 9.6366 |

Every figure is the same to the digits printed, from `signoff sim signoff/bukaro.toml BENCH
--corner C --samples 0` for rf, testmode, startup and power, run on the netlist as extracted from a
copy of the tree at commit d99da42 and on the merged one. Each call spends about 45 s extracting
and matching the four blocks before the deck runs, so the deck's own time is given beside the call's.

| bench | finger by finger, tt / ss_cold | merged, tt / ss_cold |
|---|---|---|
| rf | 52 s (6.8 s of deck) / 60 s (6.2 s) | 52 s (4.5 s) / 50 s (4.4 s) |
| startup | 55 s (6.7 s) / 58 s (6.9 s) | 50 s (4.3 s) / 56 s (4.6 s) |
| power | 53 s (5.0 s) / 51 s (4.7 s) | 47 s (3.1 s) / 53 s (3.6 s) |
| testmode | 259 s / 267 s (224 s) | 185 s (139 s) / 196 s (142 s) |
| trim | 75 s (13.7 s) / | 54 s (7.3 s) / |
| model | 183 s (124 s) / | 133 s (79 s) / |

The deck time is the span from the run's deck to its log in the run folder (for trim and model,
the span of the run folder). Testmode was run at its former setting, `reltol=1e-5` with a 0.1 ns
cap. Its call at tt before the merge was timed as a whole, and a later call at tt, while the
machine was busier, took 383 s with 330 s of deck. Other runs shared the machine throughout, so
every time here carries 10 to 20 %. Testmode gains most, about 80 s of its 3 us
transient, because that deck evaluates every device at some 85,000 timepoints.

The model fault (`tests/faults/model_rp_generic_poly.patch`) is rebuilt with `make gate-estimate`,
so its slip reaches the merged netlist too. With the patch applied to a copy of the tree,
`signoff sim signoff/bukaro.toml model --corner tt --samples 0` gave a model S21 of 0.38 dB, so
`model_s21` still fails under it.

Each merged instance draws its mismatch once, with the sigma of the sum of its fingers or units
(the kit divides by sqrt(l w mult) and sqrt(mf)). M1 now has two draws where it had 64, so a sample
no longer averages many small draws inside the netlist but takes one draw of the same spread. The
kit's draws are also taken in netlist order, so the merge changes every block's draw in a given
sample, not only the LNA's. The IB_TEST reading of sample 1, which comes from the PTAT, moved from
10.033 to 9.723 uA. The mismatch rows are therefore new draws of the same spread, and their extremes
move within it.

| row | limit | finger by finger | merged |
|---|---|---|---|
| `s21_mismatch` (dB) | at least 15 | 18.162 to 19.642 (sigma 0.388) | 18.205 to 19.791 (sigma 0.376) |
| `nf_mismatch` (dB) | at most 4.5 | 2.385 to 2.560 (sigma 0.041) | 2.390 to 2.533 (sigma 0.036) |
| `s11_mismatch` (dB) | at most -8 | -26.356 to -24.662 (sigma 0.429) | -26.193 to -24.758 (sigma 0.320) |

Both are `signoff sim signoff/bukaro.toml rf --corner tt --samples 30 -j 1`, which took 282 s
before the merge and 211 s after it. The other mismatch rows (`detector_mismatch`,
`startup_mismatch`, `nf_spread_mismatch`) were not rerun over their samples.

## Areas

From the lvs check of `signoff run signoff/bukaro_core.toml` (the drawn cells' bounding boxes):

| block | area (um^2) |
|---|---|
| bukaro_lna | 35511 |
| bukaro_buf | 2600 |
| bukaro_det | 4640 |
| bukaro_ptat | 117960 (80377 before the power-down circuit) |

`doc/bukaro_core.png` shows the nine leaves side by side (`$PYTHON_EXE layout/snapshot.py bukaro_lna
bukaro_buf bukaro_ptat bukaro_det bukaro_pad_rf bukaro_pad_tank bukaro_pad_io bukaro_pad_atb
bukaro_clamp`), and the LNA, buffer, PTAT, detector, RF pad and clamp have their own pictures in `doc/`.
