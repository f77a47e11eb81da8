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
