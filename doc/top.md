# The drawn top

What a user places on a die is one cell, `bukaro`, drawn by `layout/bukaro.tcl`. The script reads
the nine drawn leaves from `build/layout/` unchanged, places them with the pad cells, and wires them
with straight metal, as the leaves' own scripts do. There is no router. `make layout` draws the
leaves and then the top, and `make macro-layout` redraws the top alone from the leaves already
drawn.

![bukaro](bukaro.png)

The picture is `doc/bukaro.png` (`$PYTHON_EXE layout/snapshot.py bukaro`). The cell is 946.0 x
515.0 um, 0.487 mm^2 (`bukaro.area_um2` in `signoff run signoff/bukaro_macro.toml`).

## Floorplan

The RF pins are on the south edge and the static pins on the north edge. The leaves sit in one row
between them, west to east: the detector, the follower, the LNA and the PTAT. The follower and the
LNA are mirrored, so that the follower's gate pin faces the LNA's LTANK pin, the follower's RFOUT
pin faces the detector's, and the LNA's bias pins face the PTAT.

| edge | pads, west to east (centre x in um) |
|---|---|
| south | RFOUT (40), LTANK (140), LSRC (240), RFIN (340), VDD (440), rail clamp, VSS (580), free (680, 780, 880) |
| north | free (40), ATB (140), free (240, 340), TRIM0 (440), TRIM1 (540), TRIM2 (640), TSEL (740), PD (840) |

The six free slots at 100 um pitch are kept for the downconverter's MIXIN, LO, IFP, IFN, VDDM and
VSSM. The south pads are turned by 180 degrees, so every pad cell has its bond pad at the die edge
and its diodes on the core side. VDD and VSS have a bond pad of metal5 with its passivation opening
and no devices, since the schematic gives them no pad cell. The rail clamp sits in the pad row
between them. IB_MIX has no pad. It leaves the cell as a metal2 pin on the east edge, where the
downconverter will take it.

| pin | layer | where |
|---|---|---|
| RFIN, LSRC, LTANK, RFOUT, VDD, VSS | metal5 | south bond pads |
| TRIM2..0, TSEL, PD, ATB | metal5 | north bond pads |
| IB_MIX | metal2 | east edge, y = 375.0 um in the layout's own coordinates |

## Supplies

VSS runs as a 10 um ring of metal3 just inside the pads, and VDD as a 10 um ring of metal5 inside
it. Every signal crosses the rings in metal2 or metal4, so no crossing needs a break in either ring.
Each pad cell joins VSS from its metal1 shield in the gap beside the pad, and VDD from its metal2
pin, in the same gap or, for the tank pad, straight up from its core side. The leaves are fed as
follows:

| leaf | VDD | VSS |
|---|---|---|
| bukaro_lna | metal5 from its north edge to the north ring | metal3 from its pin down the east side to the south ring |
| bukaro_buf | metal5 from its pin to the LNA's metal5 spine | metal3 down to the south ring |
| bukaro_det | metal5 from its pin to the north ring | metal3 west to the west ring |
| bukaro_ptat | three metal5 straps from its north metal4 band to the north ring | three metal3 straps from its south metal4 band to the south ring |
| bukaro_clamp | metal5 from its metal3 trunk to the south ring | metal3 from its sheet to the south ring |

The follower's VSS strap keeps 1.34 um from its MIM capacitor (capm.11), which the first draw broke
(`doc/failure_top_first_drc.md`).

## Signal routes

RFIN is one straight metal4 run from the pad's diode stack to M1's gate plate, 4 um wide and about
59 um long, over a metal1 shield on VSS. LSRC leaves its pad in metal2, passes under the rings and
enters the LNA's source plate in metal3. LTANK and RFOUT run in metal4 along two lanes between the
south ring and the leaves. LTANK ends in the 10 um gap between the follower and the LNA, where a via
stack takes the LNA's metal4 pin down to the follower's metal3 gate pin. RFOUT ends in the gap
between the detector and the follower, where a metal3 bridge joins both RFOUT pins.

The capacitance that the routes add was read from Magic's extraction of the top against the
extractions of the leaves (the top's net less the leaves' parts of it, coupling included):

| net | added by the top's routes (fF) |
|---|---|
| RFIN | 15.6 |
| LSRC | 18.4 |
| LTANK | 31.4 |
| RFOUT | 27.9 |

Each PTAT pin runs up in metal3 from the pin bus on the PTAT's north edge to a track of its own,
along the channel in metal2 and down in metal4 to its pin. IB_LNA, PRECHARGE and IB_CAS go down the
gap between the LNA and the PTAT. IB_BUF, IB_DET, IB_TEST and TSEL go west over the LNA and down the
gap between the detector and the follower. The static pads' CORE pins come down in metal4 across the
rings to their tracks, and ATB comes straight down from its pad to the detector.

## Sign-off of the top

`signoff/bukaro_macro.toml` (kind analog) lists the top alone, with the ten schematic files that its
LVS needs, at tt, ss_cold and ff_cold. It runs DRC, LVS, the capacitance extraction and the LEF check
of the whole cell, and three rf rows on the top's own extraction. Those rows simulate
`build/extracted/bukaro_gate_rs_merged.spice`, which `make macro-netlist` writes from the flat
extraction as the leaves' netlists are written: M1's gate resistance estimate, the pad diodes'
series resistance, and merged parallel fingers and MIM units. The flat netlist has 1,535 wiring
capacitors. One rf run of it, trim pick included, took about 90 s at tt (`signoff sim
signoff/bukaro_macro.toml rf --corner tt`).

`make lef` writes `build/lef/bukaro.lef` from the same GDS with Magic (`lef write -hide`), so every
shape but the pins is an obstruction, and the configuration reads it. The abstract is the drawn
bounding box, 946.0 x 515.0 um with its origin at (5.0, 3.0) of the layout.

The layout fault `tests/faults/macro_ltank_open.patch` leaves out the via stack between the LNA's
LTANK pin and the follower's gate. LVS of the top catches it.

The leaves' configurations are unchanged. `signoff/bukaro.toml` still lists the leaves, so every
locked row is judged on the leaves' extractions with the package model. `signoff/bukaro_macro.toml`
judges S21, NF and S11 on the top's extraction, with the routes and rings that the leaves' netlists
do not have.
