# Cascode, follower and package (bukaro_lna, bukaro_buf)

## Input match

M1 and M2 are nfet_01v8 of 320 um in 64 fingers. M1 sits at L = 0.18 um because its flicker noise
still showed at 401.635 MHz at L = 0.15 um (6.7 % of the output noise at 0.18 um, 13 % at 0.15 um
with half the width). It carries 4 mA from a 1:40 mirror of IB_LNA, which puts it near gm = 54 mS and
gm/Id near 13 at tt. Three MIM capacitors of 28 x 30 um from gate to source bring Ctot near 5 pF,
so the real part of the input, gm Ls / Ctot plus the series losses, is 50 ohm with Ls = 4 nH, and
the board's Lg of 28 nH tunes it out with the bond wire and the 100 pF DC block.

Rb (res_high_po, about 2.4 kohm) feeds the gate from the mirror diode, which is bypassed by 10 pF.
It was 3.9 kohm in the first cut. There the Ls current at ss_cold settled 1.5 us after the end of
the supply ramp, because the gate still lagged the diode by Rb (100 pF + Ctot) times the diode's
slew at the end of the ramp. At 2.4 kohm it settles within 0.2 us, for about 0.1 dB of NF.

## Tank and follower

The tank is the board's Ld of 33 nH (Q = 10) with three MIM capacitors of 28 x 24 um on core and a
poly Rp of about 440 ohm, which sets the loaded Q near 4. S21 at tt is near 21 dB. The follower M3
(96 um, L = 0.15 um) runs at 4.5 mA from a 1:45 mirror (M4, 180 um, L = 0.5 um). Its body is at VSS,
so the buffer loses 5.1 dB at tt into port 2 (rf prints it as buf_gain_db). At ss, 1.62 V, 85 C
with code 011 the PTAT current has raised the sink to 5.8 mA and RFOUT sits at 0.54 V, which leaves
M4 0.21 V above its Vdsat (`.venv/bin/python benches/sink_headroom.py`, schematic).

The supply pad carries 20 pF of MIM in series with a 10 ohm poly resistor (res_generic_po), which
damps the resonance of the supply and ground bond wires near 1.1 GHz.

## Package model

`benches/package.spice` holds the board and package of the architecture. Every pin that leaves the
die has a 1 nH, 0.1 ohm bond wire, RFIN has 0.2 pF of pad, and Lg, Ls and Ld are lumped with Q = 10
at 401.635 MHz as a series resistor with tc1 = 2e-3. Ls returns to the bench's ground through the
node LSGND, where the start-up bench reads its current.

## Benches

Every deck includes the top, the package and `benches/tester.inc`, which drives TRIM2..0 and TSEL
and either holds ATB at 0.9 V or loads it with the 1 Mohm, 10 pF meter. `benches/trim_pick.inc`
is the production pick. It reads IB_TEST at 27 C and 1.8 V, looks the code up in
`data/trim_thresholds.spice` and restores the corner's supply, test select and meter before the
deck measures anything.

| bench | what it does | figures |
|---|---|---|
| rf | two AC sweeps from 10 MHz to 10 GHz, one per driving port, and .noise at 401.635 MHz; `benches/rf_post.py` turns the raw files into S-parameters | s21_db s11_db s22_db s12_db nf_db mu_min buf_gain_db code |
| trim | command bench `benches/trim_bench.py`: the pick, then NF at six temperatures from -40 to 85 C with the picked code and with 000 | nf_spread_db nf_spread_untrimmed_db code reading_ua |
| testmode | TSEL = 1, 0.5 us of silence, then a -35 dBm tone for 2.5 us, then S21 from .sp; `benches/testmode_post.py` turns the ATB step into S21 through `data/detector_cal.spice` | det_error_db delta_v_mv hold_dc_v |
| startup | the operating point that rf uses, then a 10 us supply ramp run to 30 us | t_start_us ls_error_pct rest_error_pct |
| power | mean supply current over 0.5 us of a transient, test mode off | p_mw |

The start-up bench calls the bias settled when the Ls current and the rest of the supply current
(the follower, the bias and the detector) stay within 1 % of their 30 us values. It prints 99 us
when either current at 30 us differs by more than 3 % from the operating point that rf works from,
which covers a bias that never starts and one that starts into another state.

## Layout

Both blocks are drawn by Magic Tcl scripts, `layout/bukaro_lna.tcl` and `layout/bukaro_buf.tcl`,
which place the PDK's device generators through `magic::gencell` and wire them with paint, contacts
and vias. `make layout` runs every script in `layout/` and writes `build/layout/BLOCK.gds`. The
helpers in `layout/lib/draw.tcl` are shared with the detector. A few more are defined at the top of
each of our scripts: `strap` takes a source or drain strip up to metal2 through a column of vias,
`gate_row` fills a row of gate contacts into one bar, `ring_tie` contacts a guard ring side, `stack`
puts vias from one metal to another over an area and `plate_bar` joins MIM top plates in metal5.
The pictures are `doc/bukaro_lna.png` and `doc/bukaro_buf.png` (`$PYTHON_EXE layout/snapshot.py BLOCK`).

| block | area (um2, lvs) | size (um) | DRC (Magic, KLayout) | LVS |
|---|---|---|---|---|
| bukaro_lna | 35511 | 144.0 x 246.6 | clean | 50 devices and 7 ports match |
| bukaro_buf | 2600 | 49.6 x 52.4 | clean | 6 devices and 5 ports match |

### LNA

M1 sits directly under M2. Both are 64 fingers of 5 um at the same 0.48 um pitch, so every drain
strip of M1 lies under a source strip of M2, and the two guard rings share a side. drain1 is 33
straight metal2 straps about 7 um long, joined by one metal2 bar in the gap between the devices.
M1's sources go down to an LSRC bus in metal2 and metal3 that runs straight into the bottom plates
of XCex, which sits under M1. M2's drains go up to the LTANK bus, which climbs to metal4 and feeds
the four XCtank units above and XRp beside the pair, and leaves the block on the right edge. RFIN
enters at the bottom edge, on XCex's top plate, about 40 um below the nearest LTANK metal.

The PDK's generator contacts the gate of a finger at one end only, alternating between the ends,
whenever L is under 0.26 um. M1 is therefore generated with `min_allc 0`, which puts a contact at
both ends of every finger, and each row of contacts is filled into a continuous poly, li and
metal1 bar. Both bars are fed from both ends by metal2 and metal3 connectors, which meet the RFIN
bar in metal4. M2 is drawn the same way and its top row is brought out as IB_CAS.

XMdiode and XMcasrep stand to the left of M1 and M2, in the same rows and with vertical fingers, and
XMcasdiode, XRcas and XRb below them. The capacitor arrays fill the top of the block: XCtank (4),
XCcas (5), XCbias (10) and XCdec (20) in rows of 1 pF units. Their bottom plates share one VSS sheet
in metal3 (damp for XCdec), and the top plates of each array are joined by a metal5 bar. IB_CAS and
IB_LNA come down the left edge in metal5, VDD down the right edge. XRdamp sits left of XCdec.

| pin | metal | place |
|---|---|---|
| RFIN | metal4 | bottom edge, under XCex's left unit |
| LSRC | metal3 | bottom edge, under XCex's right unit |
| LTANK | metal4 | right edge, y 42 to 45 um |
| VDD | metal5 | top right corner |
| VSS | metal3 | left edge, y 60 to 62 um |
| IB_LNA | metal2 | left edge, y 6.3 to 7.7 um |
| IB_CAS | metal2 | left edge, y 43.6 to 44.8 um |

### Gate resistance of M1

The kit's nfet cards have no gate resistance and the extraction holds capacitance only, so the
gate resistance is estimated from the drawn geometry and the kit's typical sheet and contact
values (poly 48.2 ohm/sq, licon on poly 145.28 ohm, mcon 9.3 ohm, via 4.5 ohm, via2 and via3
3.41 ohm, metal1 and metal2 0.125 ohm/sq, metal3 and metal4 0.047 ohm/sq). The via counts are
taken from `build/layout/bukaro_lna.gds`.

| part | geometry | ohm |
|---|---|---|
| channel poly | 48.2 x 5 / 0.18 = 1339 ohm a finger, fed at both ends (/12), 64 in parallel | 1.74 |
| finger ends | a licon (145.3), 0.85 sq of poly from the diffusion to it (41), li and an mcon (15), at both ends of 64 fingers (/128) | 1.58 |
| metal1 bars | 0.79 and 1.24 um wide over 30.2 um, fed at both ends (/12), in parallel | 0.21 |
| vias and connectors | 10 and 15 via1 a bar end, 2 um wide metal2 and metal3 connectors, 16 via2 and 12 via3 a side, both sides | 0.36 |
| RFIN bar and plates | metal4 from XCex's top plates to the connectors | about 0.15 |
| total | | about 4.0 |

At res high (poly 53.5 ohm/sq, licon 213.9 ohm, vias about twice typical) the same sum is about
5.3 ohm, and at res low about 3.0 ohm. Contacting one end only would have given 4 x 1.74 ohm for
the channel alone. The estimate is to be carried into simulation as a resistor in series with M1's
gate only, since XCex joins RFIN at the plate side of the feed. On the schematic, 4 ohm there
moved NF from 2.24 to 2.29 dB at tt and from 2.81 to 2.86 dB at ss_hot (`signoff sim
signoff/bukaro.toml rf --corner C --schematic --samples 0` with a resistor added by hand, not
committed).

### Buffer

The sink M4 (18 fingers of 10 um) sits under the follower M3 (11 fingers of 6 um), with RFOUT as a
3 um metal2 and metal3 bus between them that runs out to the right edge. M3's fingers are contacted
at alternate ends, so both of its gate rows are joined to LTANK on the left. XRfilt and XMdiode
stand right of the pair, and the two XCfilt units lie under everything, with their top plates
joined in metal4 above them. Pins: LTANK (metal3, left), RFOUT (metal3, right), IB_BUF (metal2,
right), VDD and VSS (metal2 rails, left ends).

### Schematic changes for drawing

- The Cwire estimates are gone from both schematics, and `signoff/bukaro.toml` simulates the
  extraction of both blocks (`parasitics = "c"`).
- XCfilt is two 1 pF units of 22.36 um, because the PDK's generator draws no MIM over 30 um.
- XRdamp is w = 8.25, l = 1.65 um (the same 0.2 squares, 9.7 ohm), because the generator draws no
  res_generic_po shorter than 1.65 um.
- XRcas is drawn as two 16.5 um units in series, which LVS merges into the schematic's 33 um.

The largest wiring capacitances of the LNA's extraction are LTANK to VSS 205 fF (the LTANK bus and
the plate stubs), RFIN to LSRC 118 fF (the RFIN bar over the LSRC bus, in parallel with XCex) and
drain1 to LTANK and to LSRC 81 and 80 fF. The schematic had estimated 30, 0 and 20 fF.

### Block rows

`signoff/bukaro_core.toml` (kind analog) judges each block alone at tt, ss_cold and ff_cold, on its
extraction. `benches/lna_block.sp` drives the LNA from port 1 through the package model of
`benches/package.spice` with 100 and 10 uA into IB_LNA and IB_CAS and the drawn buffer (100 uA into
IB_BUF) on LTANK, and prints the gain from the 1 V available at port 1 to LTANK at 401.635 MHz.
`benches/buf_block.sp` drives LTANK through 120 ohm at the supply's DC and prints the gain from LTANK
to 50 ohm behind 100 pF.

| row | limit | tt | ss_cold | ff_cold |
|---|---|---|---|---|
| lna_gain (dB) | at least 23 | 25.54 | 26.87 | 26.54 |
| buf_gain (dB) | at least -8 | -6.41 | -6.16 | -5.36 |

These come from `signoff run signoff/bukaro_core.toml` (extraction), which ends SIGNOFF PASS.

### Front end before and after drawing

Each figure comes from `signoff sim signoff/bukaro.toml BENCH --corner C -j 1 --samples 0`. Before
is the schematic of commit cb7807a, with its wire-load estimates. After is the extraction of both
blocks, with the PTAT and the detector still on their schematics.

| corner | S21 (dB) | NF (dB) | S11 (dB) | mu |
|---|---|---|---|---|
| tt, before | 19.36 | 2.25 | -52.6 | 1.140 |
| tt, after | 19.05 | 2.30 | -22.1 | 1.140 |
| ss_hot, before | 18.74 | 2.83 | -18.5 | 1.140 |
| ss_hot, after | 18.25 | 2.91 | -14.5 | 1.140 |
| ss_cold, before | 18.32 | 1.87 | -15.8 | 1.163 |
| ss_cold, after | 17.77 | 1.95 | -12.6 | 1.163 |
| ff_cold, before | 20.52 | 1.67 | -16.5 | 1.115 |
| ff_cold, after | 20.40 | 1.68 | -23.1 | 1.115 |

Start-up at tt took 0.527 us before and 0.525 us after, and the power at tt was 15.95 and 15.94 mW.
The extra RFIN to LSRC capacitance adds to Ctot and pulls the input resonance down, and the LTANK
capacitance detunes the tank by about 2.5 %. Every locked row still holds, so neither the board nor
XCtank was retuned. With lg = 55 nH the match recentres (S11 -30.5 dB at tt, -14.7 dB at ss_cold,
NF 0.08 dB lower at tt and ss_hot, from the same command with `benches/package.spice` edited by
hand and restored), which is worth doing once the gate resistance is in the simulation.
