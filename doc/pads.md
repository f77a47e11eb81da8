# Pads, ESD and the rail clamp

Every signal pin of the macro leaves through a drawn pad cell with its own ESD diodes, and an
RC-triggered clamp across VDD and VSS takes the current that the diodes steer onto the supply. A
positive zap on a pin flows through the pin's pd2nw diode into VDD and through the clamp to VSS. A
negative zap flows from VSS through the pin's pw2nd diode. The pad cells are leaves of their own,
placed by the top `blocks/bukaro.spice`:

| pin | cell | pin's core side |
|---|---|---|
| RFIN, LSRC, RFOUT | bukaro_pad_rf | the pin itself |
| LTANK | bukaro_pad_tank | the pin itself |
| TRIM2, TRIM1, TRIM0, TSEL, PD | bukaro_pad_io | `trim2_core` .. `tsel_core` and `pd_core`, to the PTAT and detector |
| ATB | bukaro_pad_atb | the pin itself |
| VDD, VSS | bukaro_clamp | |

The package model no longer has the 0.2 pF stand-ins at RFIN, LSRC, LTANK and RFOUT, since the
drawn pads bring their own capacitance. IB_MIX has no pad, because it stays on the die for the
downconverter.

Lg and Ls were checked against the larger RFIN capacitance and left at 52 nH and 0.65 nH. With the
drawn pads the rf bench at tt gives S11 of -25.8 dB and NF of 2.485 dB at 52 nH, against -20.7 dB and
2.426 dB at 50 nH, so the match still has its minimum near 52 nH, and NF stays within 0.04 dB of
the 2.45 dB that the stand-ins gave (`signoff sim signoff/bukaro.toml rf --corner tt --samples 0`,
every leaf extracted, the clamp's fingers merged).

## Cells

| cell | devices | area (um^2) | figure | value | run |
|---|---|---|---|---|---|
| bukaro_pad_rf | pd2nw 13.4 x 13.4 um, pw2nd 12.8 x 12.8 um | 5388 | PAD capacitance at 0 V (fF) | 421 tt, 437 ss_cold, 355 ff_cold | `signoff sim signoff/bukaro_core.toml pad_cap --corner C` |
| bukaro_pad_tank | two pd2nw 13.4 x 13.4 um in series, pw2nd 12.8 x 12.8 um | 5704 | PAD capacitance at 0 V (fF) | 356 tt, 374 ss_cold, 300 ff_cold | same |
| bukaro_pad_io | pd2nw and pw2nd 20 x 20 um, 370 ohm res_high_po, pd2nw and pw2nd 4 x 4 um at CORE | 5859 | PAD capacitance at 0 V (fF) | 938 tt | same |
| bukaro_pad_atb | pd2nw and pw2nd 20 x 20 um | 5565 | PAD capacitance at 0 V (fF) | 935 tt | same |
| bukaro_clamp | 105 kohm and 2 pF trigger, three inverters, 3000 um clamp nMOS | 4472 | see below | | `signoff sim signoff/bukaro_core.toml clamp --corner C` |

The areas are from `signoff run signoff/bukaro_core.toml --only drc,lvs`, which passes DRC and LVS
on all nine leaves. Every figure of this note is on the extraction.

## Pad cells

A pad cell is a 60 x 60 um metal5 bond pad with its passivation opening 3 um inside, over a metal1
shield 1 um wider that is tied to VSS. The shield keeps the substrate's loss and noise out of the
pin. Below the pad sit the two diodes, each with its guard ring: the pd2nw diode in an n-well whose
tap ring is VDD, inside a substrate ring on VSS, and the pw2nd diode inside a substrate ring on
VSS. PAD is taken from metal5 down to each diode's metal1 through a stack of vias, and the shield
is joined to the substrate rings in metal1.

The kit's diode cards divide rs by the area (600 ohm um^2 for pd2nw, 981 for pw2nd), so rs times
the junction capacitance is fixed at about 0.44 ps and 1.3 ps, and a diode is sized for its drop at
the HBM peak. For the RF pins at 1 kV (0.61 A peak through the 7.5 uH of the HBM source) and a pin
below 5 V, that leaves about 360 fF of diodes. With the pad, its shield and the stacks (60 fF on the
extraction) the RF pad is 421 fF at tt and 437 fF at ss_cold, where the junctions are largest. The budget is
450 fF at every corner (row `pad_rf_cap`). In operation both diodes of RFIN are reverse biased, so
the pin sees less than that.

LTANK sits at VDD and swings about 0.7 V at an input of -20 dBm, which one diode to VDD would
clip. Its pad puts two pd2nw diodes in series to VDD, each in its own n-well, so they turn on near
1.2 V. The node between them has no other connection.

The static pins are rated 2 kV (1.33 A), and their pad diodes are 20 x 20 um. A 2.85 x 2 um
res_high_po of about 370 ohm follows, and a 4 x 4 um diode pair at CORE holds the core side near the
rails, so no gate sees the pad. ATB has the same pad diodes without the resistor, because the
tester reads a current through it.

### Series resistance of the diodes

The kit's combined subcircuits set `rs_int` to 600e-12 and 981e-12 while the area is in um^2, so
as loaded by signoff a pad diode has almost no series resistance. That hides the diodes' drop in
an ESD run, and the two diodes in series of the tank pad then have no operating point
(`doc/failure_pad_diode_rs.md`). Every pad diode therefore carries `rs_int=600` or `rs_int=981`.
The schematics give it on the instance, and `make pad-rs` writes `build/extracted/CELL_rs.spice`
from the extraction, which is what `signoff/bukaro.toml` simulates for the four pads. The core
configuration judges the pads on the netlist that signoff extracts, since `make pad-rs` needs that
netlist first; the pad capacitance at 0 V is the same on both (421.15 fF at tt). The
`make` targets that simulate the front end build it first.

| port | bukaro_pad_rf, bukaro_pad_tank, bukaro_pad_atb | bukaro_pad_io |
|---|---|---|
| PAD | metal5, the pad | metal5, the pad |
| VDD | metal2, left or bottom edge | metal2, bottom edge |
| VSS | metal1, the shield's left edge | metal1, the shield's left edge |
| CORE | | metal3, bottom edge |

![bukaro_pad_rf](bukaro_pad_rf.png)

The picture is `doc/bukaro_pad_rf.png` (`$PYTHON_EXE layout/snapshot.py bukaro_pad_rf`), 63.0 x 85.5 um.

## Rail clamp

The trigger is four 26 kohm res_high_po units from VDD to TRIG and two 1 pF MIM units from TRIG to
VSS, 0.21 us. During a normal supply ramp TRIG follows VDD closely, the three inverters hold GATE
low and the clamp nMOS is off. A zap's edge of a few ns leaves TRIG at VSS, GATE follows VDD and
the nMOS (six 500 um devices at L = 0.18 um) holds VDD. The time constant stays near 0.2 us, so
that a 1 us supply ramp, which lags TRIG by about 0.4 V (the time constant times the slope), leaves only a short tail of clamp
current. Every pMOS of the chain is at L = 0.35 um, since the kit's pMOS at 0.15 um leaks about
26 nA/um at ff and 85 C (`doc/failure_clamp_pmos_leak.md`).

The clamp nMOS rows are mirrored in pairs, so that the metal2 buses between them alternate VSS and
VDD, and they meet metal3 trunks on the east side. The trigger capacitor lies over the rows, the
resistor beside them and the inverters above. VDD is labelled on metal2 at the top left and VSS
on metal3 at the bottom of its trunk.

| figure | tt | ss_cold | ff_cold | ff_cold at 85 C |
|---|---|---|---|---|
| clamp gate, peak during a 10 us ramp from 0 to vdd (V), row `clamp_ramp_gate`, at most 0.3 | 0.150 | 0.186 | 0.167 | 0.121 |
| VDD - VSS at 1.33 A with a 10 ns rise (V) | 1.84 | 1.79 | 2.50 | 2.04 |
| leakage at vdd (nA) | 2.3 | 1.0 | 1.2 | 51 |

The command is `signoff sim signoff/bukaro_core.toml clamp --corner C`, with `--at temp=85` for
the last column (1.98 V). The leakage is read from a transient, 28 to 30 us after the ramp. It is a small
part of the macro's standby limits (0.2 uA at tt, 5 uA at ff, 1.98 V and 85 C).

![bukaro_clamp](bukaro_clamp.png)

The picture is `doc/bukaro_clamp.png` (`$PYTHON_EXE layout/snapshot.py bukaro_clamp`), 64.9 x 68.9 um.

## ESD bench

`benches/esd.sp` discharges 100 pF through 1.5 kohm and 7.5 uH into a pin of the unpowered top,
with VSS grounded and every other pin open. The capacitor starts charged (`uic`), so the source
needs no switch. It reads the current path and the voltages left on the gates, not survival,
because the kit's cards have no snapback or thermal failure. The network that is not in use is
left on its pin through 1 Tohm. The bench takes 75 to 105 s a corner for its four transients of
500 ns.

| row | figure | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| esd_rfin | largest of V(RFIN) - V(VSS) and V(RFIN) - V(LSRC), 1 kV, both polarities (V) | at most 5 | 4.57 | 4.53 | 4.61 | 4.61 |
| esd_trim | largest of V(trim0_core) - V(VSS), 2 kV into TRIM0, both polarities (V) | at most 5 | 4.08 | 3.75 | 3.72 | 3.90 |
| | TRIM0 at its pad, for comparison (V) | | 4.65 | 4.68 | 4.68 | 4.76 |

The command is `signoff sim signoff/bukaro.toml esd --corner C`. At RFIN the negative zap is the
worse one (-4.57 V at tt), set by the pw2nd diode's resistance. The positive zap reaches 4.42 V.
VDD itself peaks at 2.33 V in the first ns, before the clamp's gate has risen. On TRIM0 the core side peaks late (223 ns at
tt), when the trigger has charged and VDD rises on the tail of the zap.

## Effect on the front end

| figure at tt | stand-ins (before) | drawn pads (after) |
|---|---|---|
| S21 (dB) | 18.97 | 19.04 |
| NF (dB) | 2.45 | 2.48 |
| S11 (dB) | -26.0 | -26.0 |
| S22 (dB) | -18.8 | -19.7 |
| S12 (dB) | -68.6 | -61.9 |
| least mu | 1.139 | 1.139 |

Both columns are `signoff sim signoff/bukaro.toml rf --corner tt --samples 0`, before on the
tree without pads and after with the drawn pads and no stand-ins. Lg and Ls are not re-matched
here. The reverse isolation falls by about 7 dB. We take it to be RFIN and RFOUT coupling to the rails
through their pads, which was not examined further. In the same tree at tt the start-up after a 10 us ramp is 1.34 us, the power 16.1 mW, the
detector error 0.64 dB and the NF spread 0.90 dB (benches startup, power, testmode and trim). The model bench at tt fits the core with its pads to a gain error of
0.067 dB (`signoff sim signoff/bukaro.toml model --corner tt --samples 0`), and the model reads
`cpad = 0` from a package without stand-ins.
