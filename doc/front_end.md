# Cascode, follower and package (bukaro_lna, bukaro_buf)

## Input match and noise

M1 and M2 are nfet_01v8 of 320 um in 64 fingers of 5 um. M1 sits at L = 0.18 um because its flicker
noise still shows at 401.635 MHz at L = 0.15 um. It carries 5 mA from a 1:50 mirror of IB_LNA. Two
1 pF MIM units from gate to source bring Ctot near 2.7 pF, and the real part of the input, gm Ls / Ctot
plus the series losses, is 50 ohm with only 0.65 nH of board Ls behind the 1 nH bond wire. The board's
Lg of 52 nH tunes the input with the bond wire and the 100 pF DC block. Lg and Ls were re-matched on the
extraction, where the wiring adds 118 fF from RFIN to LSRC, and set a little below the power match
(S11 of -23.5 dB at tt), which costs less NF than Lg's loss.

Ctot was chosen from the noise split that `make noise` prints. To first order M1's share of the output
noise goes as Ctot^2 and Lg's loss as 1/Ctot, so their sum is least where Lg's share is about twice
M1's. The first cut had Ctot near 5.5 pF with M1 at 31 % and Lg at 7 %. With 2 pF of Cex, Lg is at
18 % and M1 at 10 %, and NF at tt fell from 3.0 to 2.25 dB.

| Cex | M1 current | NF tt | NF ss_hot | S21 tt | Lg / M1 / Rb share at tt |
|---|---|---|---|---|---|
| 5.0 pF (first cut) | 4.0 mA | 3.04 dB | 3.97 dB | 20.9 dB | 7 / 31 / 3 % |
| 3.0 pF | 5.0 mA | 2.38 dB | 3.09 dB | 16.6 dB | 13 / 16 / 4 % |
| 2.5 pF | 5.0 mA | 2.27 dB | 2.91 dB | 17.9 dB | 15 / 13 / 5 % |
| 2.0 pF (kept) | 5.0 mA | 2.25 dB | 2.83 dB | 19.3 dB | 18 / 10 / 7 % |
| 2.5 pF | 4.5 mA | 2.35 dB | 2.98 dB | 17.2 dB | 15 / 13 / 5 % |

These are schematic figures from scratch runs of `signoff sim signoff/bukaro.toml rf` and `noise`,
with Rb at 4.3 kohm, the tank re-matched each time and the first-cut PTAT at code 011.

Rb feeds the gate from the mirror diode, which is bypassed by 10 pF. Its noise adds about
|Rs + jX|^2 / (Rs Rb) to F, where X = 1/(w Ctot) - w Ls is now near 130 ohm, so the smaller Ctot
made Rb's share grow. Rb (100 pF + Ctot) is also the time constant that the gate charges with at
start-up. Rb is 2.4 kohm, about 12 % of the output noise at tt. The self-cascode PTAT reaches its
full current late in the ramp at ss_cold, and once it was drawn later still, so the gate has little
time to charge the DC block before the ramp ends. With every block drawn, start-up at ss_cold took
2.41 us at 3.4 kohm and takes 1.78 us at 2.4 kohm (`doc/failure_startup_drawn_ptat.md`). At 8.6 kohm
NF would be about 0.35 dB lower but start-up takes over 4 us, and a start-up switch around Rb did not
help (`doc/failure_rb_startup_switch.md`).

## NF against the 2.0 dB aim

The aim for NF at tt was 2.0 dB. It is not met. The committed design gives 2.45 dB at tt (rf on the
extraction of every block, with M1's gate resistance), and the best figure reached on the way was
2.28 dB with Rb at 3.4 kohm and the PTAT on its schematic. The worst corner, ss_hot, stays within
the 3.5 dB aim.
Three attempts were made:

| attempt | change | NF at tt | why it stops there |
|---|---|---|---|
| 1 | Ctot from 5.5 to 2.7 pF, M1 from 4 to 5 mA, the follower's diode filtered | 3.04 to 2.25 dB (schematic) | Lg's loss is then 18 % of the output noise and M1 10 %, near their least sum |
| 2 | Rb from 4.3 to 8.6 kohm, with and without a start-up switch around it | 2.09 dB (schematic) | start-up 4.1 us at ss_cold, against 2 us |
| 3 | Rb back to 3.4 and then 2.4 kohm for the later-starting drawn PTAT, layout parasitics, gate resistance, Lg and Ls re-matched | 2.28 dB at 3.4 kohm, 2.45 dB at 2.4 kohm (extracted) | start-up at ss_cold leaves no room for a larger Rb |

Lg's Q of 10 sets the floor: its 52 nH carry 13 ohm of loss in series with the 50 ohm port, worth
about 1 dB by itself. Only a larger Ctot shortens Lg, and that raises M1's share faster.

## Cascode gate and bias mirror

M2's gate sits on a stack fed by IB_CAS (10 uA from the PTAT): a diode at M1's current density plus
33 kohm, which puts M2's gate near 1.13 V and M1's drain near 0.33 V at tt. The mirror diode XMdiode
sits below a replica of M2 (XMcasrep) with the same gate, so it sees M1's own Vds. In the first cut
M2's gate was at VDD, M1's Vds followed the supply while its diode stayed at one Vgs, and M1's current
moved 30 % from 1.62 to 1.98 V. With the stack and the self-cascode PTAT it moves 2.6 % at tt, from
5.46 to 5.60 mA (`signoff sim signoff/bukaro.toml startup --corner tt --samples 0 --at vdd=1.62`,
then 1.98, prints ls_ma).

## Tank and follower

The tank is the board's Ld of 33 nH (Q = 10) with four 1 pF MIM units on core and a poly Rp of about
125 ohm, which sets the loaded Q near 1.3 and S21 near 19 dB at tt. The low Q makes the tank
insensitive to the MIM spread of 11 %. The gain is kept near 19 dB so that the follower does not
clip first at large inputs.

The follower M3 (66 um in 11 fingers, L = 0.15 um) runs at 3 mA from a 1:30 mirror (M4, 180 um,
L = 0.5 um). Its gm + gmb near 25 mS gives S22 of -18 dB at tt and no worse than -13 dB at ff_cold.
The first cut ran 4.5 mA through 96 um and had S22 of -8 dB at ff_cold, because the output was then
well below 50 ohm. The sink's mirror diode reaches M4's gate through 19 kohm with 2 pF to ground, a
pole near 4 MHz, so its noise no longer reaches RFOUT. The body is at VSS, and the buffer loses
6.4 dB at tt into port 2 (rf prints buf_gain_db).

The follower's current sets its large-signal headroom. The headroom bench (`signoff sim
signoff/bukaro.toml headroom --corner tt`) drives port 1 with a tone at -40 and -20 dBm and takes
the fundamental at port 2 from a transient. The gain is 19.3 dB at -40 dBm and 16.2 dB at -20 dBm,
so the follower is 3.2 dB into compression at -20 dBm (schematic). The peak load current at that
level is about 4 mA against the 3 mA sink. More follower current would cost S22 at ff_cold and power,
and less gain would cost NF, so this is where the stretch row for IIP3 stands.

The supply pad carries 20 pF of MIM in series with a 10 ohm poly resistor (res_generic_po), which
damps the resonance of the supply and ground bond wires.

## Package model

`benches/package.spice` holds the board and package of the architecture. Every pin that leaves the
die has a 1 nH, 0.1 ohm bond wire, every signal pad (RFIN, LSRC, LTANK and RFOUT) has 0.2 pF, and
Lg, Ls and Ld are lumped with Q = 10 at 401.635 MHz as a series resistor with tc1 = 2e-3. Ls returns
to the bench's ground through the node LSGND, where the start-up bench reads its current. The DC
blocks are the parameter board_cdc (100 pF), which the crossings change.

## Benches

Every deck includes the top, the package and `benches/tester.inc`, which drives TRIM2..0 and TSEL
and either holds ATB at 0.9 V or loads it with the 1 Mohm, 10 pF meter. `benches/trim_pick.inc`
is the production pick. It reads IB_TEST at 27 C and 1.8 V, looks the code up in
`data/trim_thresholds.spice` and restores the corner's supply, test select and meter before the
deck measures anything. The parameter forced_code replaces the pick in crossing runs only.

| bench | what it does | figures |
|---|---|---|
| rf | two AC sweeps from 10 MHz to 10 GHz, one per driving port, and .noise at 401.635 MHz; `benches/rf_post.py` turns the raw files into S-parameters | s21_db s11_db s22_db s12_db nf_db mu_min buf_gain_db code |
| noise | .noise at 401.635 MHz with every contributor kept; `benches/noise_post.py` prints each instance's share (`make noise`) | nf_db and one share a contributor |
| headroom | a tone at -40 and -20 dBm, transient | gain_small_db gain_m20dbm_db compression_m20dbm_db |
| trim | command bench `benches/trim_bench.py`: the pick, then NF at six temperatures from -40 to 85 C with the picked code and with 000 | nf_spread_db nf_spread_untrimmed_db code reading_ua |
| testmode | TSEL = 1, 0.5 us of silence, then a -35 dBm tone for 2.5 us, then S21 from .sp; `benches/testmode_post.py` turns the ATB step into S21 through `data/detector_cal.spice` | det_error_db delta_v_mv hold_dc_v |
| startup | the operating point that rf uses, then a 10 us supply ramp run to 30 us | t_start_us ls_error_pct rest_error_pct ls_ma rest_ma |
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
the channel alone. The estimate is carried into simulation as a resistor in series with M1's gate
only, since XCex joins RFIN at the plate side of the feed: `make gate-estimate` extracts the LNA with
`signoff extract` and `layout/gate_estimate.py` moves the gates of M1's 64 fingers onto a node of
their own behind a 4.0 ohm resistor marked as an estimate. `layout/merge_fingers.py` then merges
the parallel fingers and MIM units (`doc/layout.md`), and `signoff/bukaro.toml` simulates the
result for bukaro_lna (its `extracted` key). On the schematic, 4 ohm there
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
