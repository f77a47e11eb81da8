# Crossings

The configured corners pair slow transistors with high passives and fast with low, at the supply
and temperature of each corner. The crossings below fall outside them. Each was run once with
`make crossings` (`benches/crossings.py`) on commit b5d3673, with all four blocks simulated from
their extraction (the LNA with M1's gate resistance estimate, the PTAT with its fingers merged).
Runs named "own deck" take the netlists that `signoff sim` simulated at tt and read the kit's
models from `$PDK_ROOT` with the passives moved against the transistors, since no configured corner
does that. The same run writes `build/crossings/crossings.csv`, which `make datasheet` reads.

## Results

| crossing | bench | run | figures |
|---|---|---|---|
| R1 DC blocks 1 nF | startup | ss_cold board_cdc=1n | t_start_us 99, code 3 |
| R1 DC blocks 16 nF | startup | ss_cold board_cdc=16n | t_start_us 99, code 3 |
| R1 DC blocks 100p | startup | ss_cold board_cdc=100p | t_start_us 0.67427, code 3 |
| R1 DC blocks 110p | startup | ss_cold board_cdc=110p | t_start_us 0.6311, code 3 |
| R1 DC blocks 120p | startup | ss_cold board_cdc=120p | t_start_us 1.2994, code 3 |
| R1 DC blocks 150p | startup | ss_cold board_cdc=150p | t_start_us 2.4787, code 3 |
| R1 DC blocks 220p | startup | ss_cold board_cdc=220p | t_start_us 4.8362, code 3 |
| R1 DC blocks 470p | startup | ss_cold board_cdc=470p | t_start_us 13.132, code 3 |
| supply ramp 1 us | startup | ss_cold ramp_us=1 | t_start_us 3.6984, code 3 |
| supply ramp 1 us | startup | tt ramp_us=1 | t_start_us 2.2664, code 3 |
| supply ramp 100 us | startup | ss_cold ramp_us=100 | t_start_us 0, code 3 |
| supply ramp 100 us | startup | tt ramp_us=100 | t_start_us 0.4825, code 3 |
| R7 code 011 | rf | ss_cold forced_code=3 | code 3, s21_db 18.098, s11_db -18.395, s22_db -27.168, nf_db 2.0097, mu_min 1.1598 |
| R7 code 100 | rf | ss_cold forced_code=-4 | code -4, s21_db 18.099, s11_db -18.396, s22_db -27.16, nf_db 2.0096, mu_min 1.1598 |
| ff 1.62 V 85 C | rf | ff_cold vdd=1.62 temp=85 | code 2, s21_db 19.308, s11_db -15.152, s22_db -12.351, nf_db 2.7934, mu_min 1.1095 |
| ff 1.62 V 85 C | startup | ff_cold vdd=1.62 temp=85 | t_start_us 0.75191, code 2 |
| ff 1.62 V 85 C | testmode | ff_cold vdd=1.62 temp=85 | code 2, det_error_db 0.4702 |
| ss, low passives, 1.62 V -40 C | rf | own deck ss, low passives, 1.62 V, -40 C | code 2, s21_db 18.4643, s11_db -16.1158, s22_db -17.6272, nf_db 1.97977, mu_min 1.13704 |
| ss, low passives, 1.62 V -40 C | startup | own deck ss, low passives, 1.62 V, -40 C | t_start_us 0.74737, code 2 |
| ss, low passives, 1.62 V 85 C | rf | own deck ss, low passives, 1.62 V, 85 C | code 2, s21_db 18.0187, s11_db -15.1242, s22_db -12.7725, nf_db 2.91715, mu_min 1.11298 |
| ss, low passives, 1.62 V 85 C | startup | own deck ss, low passives, 1.62 V, 85 C | t_start_us 0.96519, code 2 |
| ff, high passives, 1.98 V -40 C | rf | own deck ff, high passives, 1.98 V, -40 C | code 3, s21_db 19.538, s11_db -19.744, s22_db -18.8225, nf_db 1.91476, mu_min 1.1371 |
| ff, high passives, 1.98 V -40 C | startup | own deck ff, high passives, 1.98 V, -40 C | t_start_us 0.92075, code 3 |
| ff, high passives, 1.62 V 85 C | rf | own deck ff, high passives, 1.62 V, 85 C | code 3, s21_db 19.7771, s11_db -25.6391, s22_db -15.1254, nf_db 2.79153, mu_min 1.12196 |
| ff, high passives, 1.62 V 85 C | startup | own deck ff, high passives, 1.62 V, 85 C | t_start_us 0.99529, code 3 |

## What they show

Every crossing meets every locked row except the larger input DC blocks of R1 and the fastest
supply ramp. With the passives against the transistors S11 stays at or below -15.1 dB, S22 at or
below -12.8 dB, S21 at least 18.0 dB and NF at most 2.92 dB, and start-up takes at most 1.0 us.
Fast transistors hot at 1.62 V give S22 of -12.4 dB and a detector error of 0.47 dB.

R7 (a slow die at -40 C) gives the same S21 with codes 011 and 100, 18.10 dB. The unsteered floor
sets the cold current of every code, so the steep codes no longer starve a cold slow die.

R1 is an application condition. Rb (2.4 kohm) charges the input DC block, and at ss_cold the bias
settles within 2 us of the end of the supply ramp with up to 120 pF (1.30 us), but takes 2.48 us
with 150 pF and does not settle within 20 us of the ramp (printed as 99 us) with 1 nF and 16 nF.
The input DC block must therefore be 120 pF or less; the package model uses 100 pF. The output DC
block does not take part in start-up. The figures at 100 and 110 pF (0.67 and 0.63 us) are not in
order. The settling time is the last time either current leaves its 1 % band, and the two
waveforms were not examined to say why the larger block settles first.

The supply ramp is the second application condition. The specification's start-up row is taken
after a 10 us ramp. A 100 us ramp leaves the bias settled by the end of the ramp at ss_cold and
0.48 us after it at tt. A 1 us ramp misses the 2 us limit, with 3.70 us at ss_cold and 2.27 us at
tt, because the start-up pull-up and Rb's charging of the DC block then run mostly after the supply
has arrived. The supply must therefore ramp in 10 us or more. Ramps between 1 and 10 us were not run.
