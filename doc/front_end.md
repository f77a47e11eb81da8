# Cascode, follower and package (bukaro_lna, bukaro_buf)

## Input match and noise

M1 and M2 are nfet_01v8 of 320 um in 64 fingers of 5 um. M1 sits at L = 0.18 um because its flicker
noise still shows at 401.635 MHz at L = 0.15 um. It carries 5 mA from a 1:50 mirror of IB_LNA. Two
1 pF MIM units from gate to source bring Ctot near 2.7 pF, and the real part of the input, gm Ls / Ctot
plus the series losses, is 50 ohm with only 0.67 nH of board Ls behind the 1 nH bond wire. The board's
Lg of 57.5 nH tunes the input with the bond wire and the 100 pF DC block.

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
start-up. Rb is 4.3 kohm, which settles 1.44 us after the end of the supply ramp at ss_cold and
costs 0.2 dB of NF. At 8.6 kohm NF would be 2.09 dB but start-up takes 4.2 us, and a start-up switch
around Rb did not help (`doc/failure_rb_startup_switch.md`).

## Cascode gate and bias mirror

M2's gate sits on a stack fed by IB_CAS (10 uA from the PTAT): a diode at M1's current density plus
33 kohm, which puts M2's gate near 1.13 V and M1's drain near 0.33 V at tt. The mirror diode XMdiode
sits below a replica of M2 (XMcasrep) with the same gate, so it sees M1's own Vds. In the first cut
M2's gate was at VDD, M1's Vds followed the supply while its diode stayed at one Vgs, and M1's current
moved 30 % from 1.62 to 1.98 V. With the stack it moves 17 % at tt, and what is left comes from
IB_LNA itself (`signoff sim signoff/bukaro.toml startup --corner tt --at vdd=1.62`, then 1.98, prints
ls_ma).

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
