# Crossings

The configured corners pair slow transistors with high passives and fast with low, at the supply
and temperature of each corner. The crossings below fall outside them. Each was run once with
`make crossings` (`tools/crossings.py`) on commit c9d576d, with the drawn pads,
the rail clamp and the power-down circuit in the top and every leaf simulated from its extraction
(the LNA with M1's gate resistance estimate, the LNA, PTAT and clamp with their fingers merged, the
pads with their diodes' series resistance).
Runs named "own deck" take the netlists that `signoff sim` simulated at tt and read the kit's
models from `$PDK_ROOT` with the passives moved against the transistors, since no configured corner
does that. The same run writes `build/crossings/crossings.csv`, which `make datasheet` reads.

## Results

| crossing | bench | run | figures |
|---|---|---|---|
| R1 DC blocks 1 nF | startup | ss_cold board_cdc=1n | t_start_us 99, code 3 |
| R1 DC blocks 16 nF | startup | ss_cold board_cdc=16n | t_start_us 99, code 3 |
| R1 DC blocks 100p | startup | ss_cold board_cdc=100p | t_start_us 0.70408, code 3 |
| R1 DC blocks 110p | startup | ss_cold board_cdc=110p | t_start_us 1.3153, code 3 |
| R1 DC blocks 120p | startup | ss_cold board_cdc=120p | t_start_us 1.759, code 3 |
| R1 DC blocks 150p | startup | ss_cold board_cdc=150p | t_start_us 2.809, code 3 |
| R1 DC blocks 220p | startup | ss_cold board_cdc=220p | t_start_us 5.0868, code 3 |
| R1 DC blocks 470p | startup | ss_cold board_cdc=470p | t_start_us 13.145, code 3 |
| supply ramp 1 us | startup | ss_cold ramp_us=1 | t_start_us 3.6674, code 3 |
| supply ramp 1 us | startup | tt ramp_us=1 | t_start_us 2.0808, code 3 |
| supply ramp 100 us | startup | ss_cold ramp_us=100 | t_start_us 0, code 3 |
| supply ramp 100 us | startup | tt ramp_us=100 | t_start_us 0.4958, code 3 |
| R7 code 011 | rf | ss_cold forced_code=3 | code 3, s21_db 18.049, s11_db -15.082, s22_db -27.034, nf_db 2.0709, mu_min 1.1598 |
| R7 code 100 | rf | ss_cold forced_code=-4 | code -4, s21_db 18.051, s11_db -15.084, s22_db -27.035, nf_db 2.0708, mu_min 1.1598 |
| ff 1.62 V 85 C | rf | ff_cold vdd=1.62 temp=85 | code 2, s21_db 19.443, s11_db -16.568, s22_db -12.915, nf_db 2.8024, mu_min 1.1095 |
| ff 1.62 V 85 C | startup | ff_cold vdd=1.62 temp=85 | t_start_us 0.76435, code 2 |
| ff 1.62 V 85 C | testmode | ff_cold vdd=1.62 temp=85 | code 2, det_error_db 0.5447 |
| ss, low passives, 1.62 V -40 C | rf | own deck ss, low passives, 1.62 V, -40 C | code 2, s21_db 18.6186, s11_db -18.5602, s22_db -18.6239, nf_db 1.9908, mu_min 1.13701 |
| ss, low passives, 1.62 V -40 C | startup | own deck ss, low passives, 1.62 V, -40 C | t_start_us 0.80481, code 2 |
| ss, low passives, 1.62 V 85 C | rf | own deck ss, low passives, 1.62 V, 85 C | code 2, s21_db 18.1593, s11_db -18.1185, s22_db -13.3551, nf_db 2.93995, mu_min 1.11296 |
| ss, low passives, 1.62 V 85 C | startup | own deck ss, low passives, 1.62 V, 85 C | t_start_us 1.00051, code 2 |
| ff, high passives, 1.98 V -40 C | rf | own deck ff, high passives, 1.98 V, -40 C | code 3, s21_db 19.6021, s11_db -17.674, s22_db -19.7491, nf_db 1.94218, mu_min 1.13709 |
| ff, high passives, 1.98 V -40 C | startup | own deck ff, high passives, 1.98 V, -40 C | t_start_us 0.9613, code 3 |
| ff, high passives, 1.62 V 85 C | rf | own deck ff, high passives, 1.62 V, 85 C | code 3, s21_db 19.8193, s11_db -22.5014, s22_db -15.7533, nf_db 2.83532, mu_min 1.12198 |
| ff, high passives, 1.62 V 85 C | startup | own deck ff, high passives, 1.62 V, 85 C | t_start_us 1.00204, code 3 |

## What they show

Every crossing meets every locked row except the larger input DC blocks of R1 and the fastest
supply ramp. With the passives against the transistors S11 stays at or below -17.7 dB, S22 at or
below -13.4 dB, S21 at least 18.2 dB and NF at most 2.94 dB, and start-up takes at most 1.0 us.
Fast transistors hot at 1.62 V give S22 of -12.9 dB and a detector error of 0.54 dB.

R7 (a slow die at -40 C) gives the same S21 with codes 011 and 100, 18.05 dB. The unsteered floor
sets the cold current of every code, so the steep codes no longer starve a cold slow die.

R1 is an application condition. Rb (2.4 kohm) charges the input DC block, and at ss_cold the bias
settles within 2 us of the end of the supply ramp with up to 120 pF (1.76 us), but takes 2.81 us
with 150 pF and does not settle within 20 us of the ramp (printed as 99 us) with 1 nF and 16 nF.
The input DC block must therefore be 120 pF or less; the package model uses 100 pF. The output DC
block does not take part in start-up. In the run before the pads (commit b5d3673) 110 pF settled
before 100 pF; with the pads the times rise in order (0.70, 1.32 and 1.76 us at 100, 110 and
120 pF).

The supply ramp is the second application condition. The specification's start-up row is taken
after a 10 us ramp. A 100 us ramp leaves the bias settled by the end of the ramp at ss_cold and
0.50 us after it at tt. A 1 us ramp misses the 2 us limit, with 3.67 us at ss_cold and 2.08 us at
tt, because the start-up pull-up and Rb's charging of the DC block then run mostly after the supply
has arrived. The supply must therefore ramp in 10 us or more. Ramps between 1 and 10 us were not run.

## Fast ramps and large DC blocks

Start-up within 2 us after a 1 us ramp at every corner, and with a 1 nF input DC block at ss_cold,
are aims that the drawn circuit misses, and both stand in `signoff/pending`. Eight attempts on the
schematic are recorded in `doc/failure_powerup_precharge.md`. The best one adds a supply detector
that fires the precharge one-shot once at power-up, sinks that hold po, pq and pi2 below their bias
during the ramp, and an OTA that drives RFIN to IB_LNA while the pulse is high. On the schematic it
gave 1.05 to 1.70 us after a 1 us ramp at the four corners, and 14.2 us with a 1 nF block at
ss_cold (7.7 us with a wider input pair). It is not drawn, and it still has to be merged with the
wake-up circuit, which changes the same one-shot and RFIN path.
