# Crossings

The configured corners pair slow transistors with high passives and fast with low, at the supply
and temperature of each corner. The crossings below fall outside them. Each was run once with
`make crossings` (`benches/crossings.py`) on commit aebd4ba, with the LNA, buffer and detector
extracted (the LNA with M1's gate resistance estimate) and the PTAT block on its schematic. Runs
named "own deck" take the netlists that `signoff sim` simulated at tt and read the kit's models from
`$PDK_ROOT` with the passives moved against the transistors, since no configured corner does that.

Rb was 3.4 kohm in that run. It was lowered to 2.4 kohm afterwards (`doc/failure_startup_drawn_ptat.md`)
and the crossings were not run again. A smaller Rb charges the input DC block faster, so the R1
figures below are the slower case, and the application condition drawn from them stands.

## Results

| crossing | bench | run | figures |
|---|---|---|---|
| R1 DC blocks 1 nF | startup | ss_cold board_cdc=1n | t_start_us 99, code 3 |
| R1 DC blocks 16 nF | startup | ss_cold board_cdc=16n | t_start_us 99, code 3 |
| R1 DC blocks 150p | startup | ss_cold board_cdc=150p | t_start_us 3.6193, code 3 |
| R1 DC blocks 220p | startup | ss_cold board_cdc=220p | t_start_us 6.3716, code 3 |
| R1 DC blocks 330p | startup | ss_cold board_cdc=330p | t_start_us 10.682, code 3 |
| R1 DC blocks 470p | startup | ss_cold board_cdc=470p | t_start_us 15.788, code 3 |
| R7 code 011 | rf | ss_cold forced_code=3 | code 3, s21_db 18.284, s11_db -17.849, s22_db -26.312, nf_db 1.8724, mu_min 1.1595 |
| R7 code 100 | rf | ss_cold forced_code=-4 | code -4, s21_db 18.284, s11_db -17.849, s22_db -26.297, nf_db 1.8723, mu_min 1.1595 |
| ff 1.62 V 85 C | rf | ff_cold vdd=1.62 temp=85 | code 2, s21_db 19.48, s11_db -14.831, s22_db -12.289, nf_db 2.592, mu_min 1.1098 |
| ff 1.62 V 85 C | startup | ff_cold vdd=1.62 temp=85 | t_start_us 0.7422, code 2 |
| ff 1.62 V 85 C | testmode | ff_cold vdd=1.62 temp=85 | code 2, det_error_db 0.4428 |
| ss, low passives, 1.62 V -40 C | rf | own deck ss, low passives, 1.62 V, -40 C | code 2, s21_db 18.681, s11_db -15.301, s22_db -17.3478, nf_db 1.80337, mu_min 1.13681 |
| ss, low passives, 1.62 V -40 C | startup | own deck ss, low passives, 1.62 V, -40 C | t_start_us 0.5785, code 2 |
| ss, low passives, 1.62 V 85 C | rf | own deck ss, low passives, 1.62 V, 85 C | code 2, s21_db 18.2047, s11_db -14.5645, s22_db -12.5926, nf_db 2.70546, mu_min 1.11247 |
| ss, low passives, 1.62 V 85 C | startup | own deck ss, low passives, 1.62 V, 85 C | t_start_us 0.94075, code 2 |
| ff, high passives, 1.98 V -40 C | rf | own deck ff, high passives, 1.98 V, -40 C | code 3, s21_db 19.6688, s11_db -19.1393, s22_db -18.5281, nf_db 1.78629, mu_min 1.13741 |
| ff, high passives, 1.98 V -40 C | startup | own deck ff, high passives, 1.98 V, -40 C | t_start_us 0.80325, code 3 |
| ff, high passives, 1.62 V 85 C | rf | own deck ff, high passives, 1.62 V, 85 C | code 3, s21_db 19.8954, s11_db -26.5062, s22_db -14.9789, nf_db 2.63885, mu_min 1.12234 |
| ff, high passives, 1.62 V 85 C | startup | own deck ff, high passives, 1.62 V, 85 C | t_start_us 1.01385, code 3 |
| R1 DC blocks 110 pF | startup | ss_cold board_cdc=110p | t_start_us 2.0033, code 3 |
| R1 DC blocks 120 pF | startup | ss_cold board_cdc=120p | t_start_us 2.4183, code 3 |

The last two rows come from `signoff sim signoff/bukaro.toml startup --corner ss_cold --samples 0
--at board_cdc=110p` (then 120p), run by hand to narrow the R1 limit.

## What they show

Every crossing meets every locked row except the larger DC blocks of R1. With the passives against
the transistors S11 stays at or below -14.6 dB, S22 at or below -12.3 dB, S21 at least 18.2 dB and
NF at most 2.71 dB, and start-up takes at most 1.01 us. Fast transistors hot at 1.62 V give S22 of
-12.3 dB and a detector error of 0.44 dB.

R7 (a slow die at -40 C) gives the same S21 with codes 011 and 100, 18.28 dB. The unsteered floor
sets the cold current of every code, so the steep codes no longer starve a cold slow die.

R1 is an application condition. Rb (3.4 kohm) charges the input DC block, and with more than
100 pF the bias settles later than 2 us after the end of the supply ramp at ss_cold: 2.0 us with
110 pF, 3.6 us with 150 pF, and not within 20 us of the ramp (printed as 99 us) with 1 nF and 16 nF.
The input DC block must therefore be 100 pF or less, as in the package model. The output DC block
does not take part in start-up.
