# Long sweeps

`make sweeps` runs two benches that are too long for CI, two-tone IIP3 and the band from 354.2 to
462.5 MHz, at the four corners of the limits file. Both go through `signoff sim signoff/bukaro.toml
BENCH --corner C --samples 0`, so the netlists are the ones the rows simulate: all four blocks on
their extraction, the LNA with M1's gate resistance estimate and the PTAT with its fingers merged. Every run carries the package and board
of `benches/package.spice` and first makes the production trim pick of `benches/trim_pick.inc`, so
each corner is measured with the code the tester would choose there. The benches are `iip3` and
`band` in `signoff/bukaro.toml`. They have no rows.

`make sweeps` runs the two benches side by side, one corner after another, and takes about 20
minutes. It writes `build/sweeps/summary.csv`, the band of each corner (`band_CORNER.csv`) and the
power sweep of each corner (`iip3_levels_CORNER.csv`), and prints the summary below.

The figures here come from the run of `make sweeps` (`tools/sweeps.py`) at
commit c9d576d, with the drawn pads, the rail clamp and the power-down circuit in the top, and every
leaf on its extraction. It ran alongside a whole `signoff run` and the crossings. The tables of the
earlier run, at commit d043a23 without the pads and with 0.2 pF stand-ins at the RF pins, are kept
beside them for comparison.

## Two-tone IIP3

Two tones of equal available power, at 401.135 and 402.135 MHz, drive port 1 (`benches/iip3.sp`).
The power of each tone steps from -50 to -20 dBm in 5 dB steps. Every level is a transient of
1.3 us with a maximum step of 62.25 ps (40 points a carrier period). The first 300 ns are left for
settling, and the remaining 1 us, one period of the 1 MHz beat, is fitted.

`benches/iip3_post.py` fits the phasors of DC and every mixing product up to fifth order at port 2
by least squares on the simulator's own time points (`meas/twotone.py`). The tones need not fit
whole periods into the window, and no resampling is needed. The input power is taken from the
source voltage of the run, not from the deck's parameter. The IM3 figure is the mean power of the
two products at 400.135 and 403.135 MHz, which never differ by more than 0.2 dB.

The small-signal region runs from the lowest level up, as long as the gain stays within 0.5 dB of
the lowest level's and IM3 lies at least 40 dBc below the fundamental. IIP3 is where lines of slope
1 and 3 through that region meet. The slopes fitted freely in the same region are printed too,
with the intercept of those free lines, so that a sweep whose slopes are off is seen at once.

| corner | code | IIP3 (dBm) | IIP3, free lines (dBm) | fundamental slope | IM3 slope | fitted levels (dBm) | gain (dB) | OIP3 (dBm) |
|---|---|---|---|---|---|---|---|---|
| tt | 011 | -13.3 | -14.6 | 0.988 | 3.082 | -50 to -35 | 19.0 | 5.7 |
| ss_hot | 011 | -10.1 | -12.4 | 0.994 | 3.144 | -50 to -35 | 18.8 | 8.7 |
| ss_cold | 011 | -17.0 | -18.1 | 0.988 | 3.065 | -50 to -40 | 17.95 | 0.9 |
| ff_cold | 010 | -15.9 | -16.9 | 0.991 | 3.063 | -50 to -40 | 20.18 | 4.3 |

Extraction with the drawn pads. The tt and ss_hot rows come from `make sweeps` at c9d576d,
and the cold rows from commit c81827a (`signoff sim signoff/bukaro.toml iip3 --corner ss_cold
--samples 0`, and the ff_cold run folder of `make sweeps` posted with `benches/iip3_post.py`).
A whole `make sweeps` at commit 92b52ae, whose iip3 deck is c81827a's, gave the same IIP3 at all
four corners to 0.01 dB (-13.28, -10.12, -17.03 and -15.89 dBm) and the same band S21, S11, S22
and NF as the table below (mu was not printed by that run).
IIP3 is the available power of one tone.

At ss_cold and ff_cold the two-tone transient used to stop with "timestep too small" in the
-20 dBm level, at LSRC's pw2nd pad diode. ngspice 45 puts a charge step of about 0.8 fC into that
diode at 0.1 V forward, which LSRC swings past at the cold corners only. The deck now moves the
diode's sidewall branch point out of reach, which changes its capacitance by less than 0.003 %
(`doc/failure_iip3_pad_diode_timestep.md`). The tt and ss_hot figures are unchanged with it
(-13.276 and -10.115 dBm). The cold corners lie within 0.1 dB of the run without the pads, and ss_cold stays the worst corner at
-17.0 dBm, 3.0 dB above the -20 dBm budget.

The earlier run, without the pads:

| corner | code | IIP3 (dBm) | IIP3, free lines (dBm) | fundamental slope | IM3 slope | fitted levels (dBm) | gain (dB) | OIP3 (dBm) |
|---|---|---|---|---|---|---|---|---|
| tt | 011 | -13.2 | -14.3 | 0.989 | 3.063 | -50 to -35 | 18.9 | 5.7 |
| ss_hot | 011 | -10.3 | -10.9 | 0.994 | 3.031 | -50 to -35 | 18.9 | 8.6 |
| ss_cold | 011 | -17.1 | -18.0 | 0.988 | 3.055 | -50 to -40 | 18.0 | 1.0 |
| ff_cold | 010 | -15.8 | -16.7 | 0.991 | 3.058 | -50 to -40 | 20.0 | 4.3 |

The text and the level table below describe that earlier run.

Every corner meets the plan's budgets of -18 dBm typical and -20 dBm worst. The typical corner,
at -13.2 dBm, is 4.8 dB better than its budget. The worst corner is ss_cold, at -17.1 dBm (2.9 dB
above -20 dBm), or -18.0 dBm on the free lines. The fitted slopes lie within 0.013 of 1 and within
0.064 of 3. The IM3 slope sits a little above 3 and the fundamental's a little below 1 at every
corner, because higher-order terms already show at the top of the region, and the free lines
therefore meet 0.7 to 1.0 dB lower.

The gain of the fundamental at -50 dBm agrees with S21 of the band run near 401.6 MHz (18.95
against 18.97 dB at tt, 18.05 against 18.10 dB at ss_cold). The follower sets the large-signal end,
as the plan expects. At tt the gain falls by 0.7 dB at -30 dBm a tone and by 2.7 dB at -25 dBm,
where the two tones together peak at about the -19 dBm of a single tone.

| level a tone (dBm) | gain tt (dB) | IM3 tt (dBc) | gain ss_cold (dB) | IM3 ss_cold (dBc) |
|---|---|---|---|---|
| -50 | 18.95 | -74.0 | 18.05 | -66.2 |
| -40 | 18.90 | -53.6 | 17.93 | -45.5 |
| -35 | 18.78 | -42.8 | 17.59 | -34.0 |
| -30 | 18.27 | -30.3 | 16.20 | -21.6 |
| -25 | 16.27 | -18.6 | 13.13 | -15.0 |
| -20 | 12.78 | -13.7 | 9.12 | -12.3 |

Extraction, from `make sweeps` as above (`build/sweeps/iip3_levels_tt.csv` and
`iip3_levels_ss_cold.csv`).

We checked the time step and tolerance once at tt, at -50 and -40 dBm, by running the deck that
signoff wrote again by hand. Halving the maximum step to 31.1 ps moved IM3 by at most 0.04 dB and
`reltol=1e-5` moved it by at most 0.02 dB, so the bench keeps the default tolerance and 62.25 ps.
A run takes about 5 minutes a corner.

## Band, 354.2 to 462.5 MHz

`benches/band.sp` sweeps both ports in 0.1 MHz steps over the band, runs .noise against port 1 at
the same points, and adds an AC sweep of both ports from 10 MHz to 10 GHz at 100 points a decade
for the plots and the stability check. `benches/band_post.py` prints the extremes over the band.

With the drawn pads (`make sweeps` at c9d576d):

| corner | code | S21 (dB) | S11 max (dB) | S22 max (dB) | NF (dB) | mu min, 10 MHz to 10 GHz |
|---|---|---|---|---|---|---|
| tt | 011 | 16.50 to 19.20 | -8.76 | -18.01 | 2.41 to 3.06 | 1.139 |
| ss_hot | 011 | 14.97 to 19.63 | -6.83 | -16.13 | 2.78 to 3.86 | 1.129 |
| ss_cold | 011 | 13.99 to 18.83 | -5.99 | -23.20 | 1.91 to 2.86 | 1.160 |
| ff_cold | 010 | 19.05 to 20.23 | -7.61 | -12.92 | 1.87 to 2.18 | 1.115 |

The pads' larger capacitance at RFIN narrows the input match: the worst S11 over the band rose by
about 1 dB at ss_hot and ss_cold, and the least S21 fell by about 0.5 dB. At 401.635 MHz every row
still holds. The earlier run, with 0.2 pF stand-ins:

| corner | code | S21 (dB) | S11 max (dB) | S22 max (dB) | NF (dB) | mu min, 10 MHz to 10 GHz |
|---|---|---|---|---|---|---|
| tt | 011 | 16.66 to 19.11 | -8.95 | -17.46 | 2.41 to 2.94 | 1.139 |
| ss_hot | 011 | 15.46 to 19.55 | -7.96 | -15.54 | 2.77 to 3.63 | 1.129 |
| ss_cold | 011 | 14.45 to 18.76 | -6.99 | -24.30 | 1.90 to 2.68 | 1.160 |
| ff_cold | 010 | 18.90 to 20.09 | -7.32 | -12.65 | 1.88 to 2.14 | 1.115 |

Extraction, from `make sweeps` (`signoff sim signoff/bukaro.toml band --corner C --samples 0`).

The rows of the specification hold at 401.635 MHz only, and the band has no limits of its own.
Over the band the input match is the narrowest part. S11 rises above -8 dB at the upper edge at
ss_hot (from 462.2 MHz) and ss_cold (from 452.4 MHz), and at the lower edge at ff_cold (up to
360.5 MHz). S21 falls under 15 dB from 455.0 MHz at ss_cold. NF is highest at ss_hot, 3.63 dB at
the upper edge. At 401.6 MHz the band run gives the rf bench's figures at tt (S21 18.97 dB, S11
-25.9 dB, NF 2.45 dB).

## S-parameter files and plots

`make sparams` (`tools/sparams.py`) runs the band bench at every corner and writes a Touchstone
file of each, `build/sparams/bukaro_CORNER.s2p` (50 ohm, real and imaginary parts, the wide sweep
and the band points together). It then draws `doc/sparams_band.png` and `doc/sparams_wide.png`
(10 MHz to 3 GHz) at tt and at the corners of least S21, worst S11 and worst S22 in the band, which
are ss_cold, ss_cold and ff_cold in this run. The plots are extraction, from `signoff sim
signoff/bukaro.toml band --corner C --samples 0`, drawn by the `make sparams` that `make datasheet`
called at commit 34bd965.

![S-parameters over the band](sparams_band.png)

![S-parameters from 10 MHz to 3 GHz](sparams_wide.png)

## Model against transistors

The model bench fits a cubic term to each stage from a one-tone power sweep of the transistors and
gives IIP3 from two tones at 401.635 MHz +-2.5 MHz on the model (`doc/model.md`). Its figures below
come from the `signoff run signoff/bukaro.toml` that the README names, and the transistors' from the
two-tone sweep above. Both are on the extraction of all four blocks.

| corner | IIP3, model (dBm) | IIP3, transistors (dBm) | model minus transistors (dB) |
|---|---|---|---|
| tt | -13.3 | -13.2 | -0.1 |
| ss_hot | -10.6 | -10.3 | -0.3 |
| ss_cold | -17.0 | -17.1 | +0.1 |
| ff_cold | -15.6 | -15.8 | +0.1 |

The model's intercept lies within 0.3 dB of the transistors' at every corner, although its cubic
terms come from a one-tone run and its tones are 5 MHz apart against 1 MHz on the transistors.
