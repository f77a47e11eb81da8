# Long sweeps

`make sweeps` runs two benches that are too long for CI, two-tone IIP3 and the band from 354.2 to
462.5 MHz, at the four corners of the limits file. Both go through `signoff sim signoff/bukaro.toml
BENCH --corner C --samples 0`, so the netlists are the ones the rows simulate: the LNA (with M1's
gate resistance estimate), the buffer and the detector on their extraction, and the PTAT block on
its schematic, as the whole-front-end rows still have it. Every run carries the package and board
of `benches/package.spice` and first makes the production trim pick of `benches/trim_pick.inc`, so
each corner is measured with the code the tester would choose there. The benches are `iip3` and
`band` in `signoff/bukaro.toml`. They have no rows.

`make sweeps` runs the two benches side by side, one corner after another, and takes about 20
minutes. It writes `build/sweeps/summary.csv`, the band of each corner (`band_CORNER.csv`) and the
power sweep of each corner (`iip3_levels_CORNER.csv`), and prints the summary below. The figures
here come from one such run of the benches as committed in 7ab1abf, on the extraction written by
`make layout gate-estimate`.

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
| tt | 011 | -13.2 | -14.2 | 0.989 | 3.062 | -50 to -35 | 18.9 | 5.7 |
| ss_hot | 011 | -10.3 | -11.0 | 0.994 | 3.039 | -50 to -35 | 18.9 | 8.6 |
| ss_cold | 011 | -17.0 | -18.0 | 0.988 | 3.056 | -50 to -40 | 18.0 | 1.0 |
| ff_cold | 010 | -15.8 | -16.7 | 0.991 | 3.058 | -50 to -40 | 20.0 | 4.2 |

Extraction, from `make sweeps` (`signoff sim signoff/bukaro.toml iip3 --corner C --samples 0`).
IIP3 is the available power of one tone.

Every corner meets the plan's budgets of -18 dBm typical and -20 dBm worst. The typical corner,
at -13.2 dBm, is 4.8 dB better than its budget. The worst corner is ss_cold, at -17.0 dBm (3.0 dB
above -20 dBm), or -18.0 dBm on the free lines. The fitted slopes lie within 0.012 of 1 and within
0.062 of 3. The IM3 slope sits a little above 3 and the fundamental's a little below 1 at every
corner, because higher-order terms already show at the top of the region, and the free lines
therefore meet 0.7 to 1.0 dB lower.

The gain of the fundamental at -50 dBm agrees with S21 of the band run near 401.6 MHz (18.94
against 18.96 dB at tt, 20.04 against 20.05 dB at ff_cold). The follower sets the large-signal end,
as the plan expects. At tt the gain falls by 0.7 dB at -30 dBm a tone and by 2.7 dB at -25 dBm,
where the two tones together peak at about the -19 dBm of a single tone.

| level a tone (dBm) | gain tt (dB) | IM3 tt (dBc) | gain ss_cold (dB) | IM3 ss_cold (dBc) |
|---|---|---|---|---|
| -50 | 18.94 | -74.0 | 18.08 | -66.2 |
| -40 | 18.89 | -53.6 | 17.96 | -45.5 |
| -35 | 18.77 | -42.8 | 17.62 | -34.0 |
| -30 | 18.26 | -30.3 | 16.23 | -21.6 |
| -25 | 16.26 | -18.6 | 13.16 | -15.0 |
| -20 | 12.77 | -13.8 | 9.17 | -12.4 |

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

| corner | code | S21 (dB) | S11 max (dB) | S22 max (dB) | NF (dB) | mu min, 10 MHz to 10 GHz |
|---|---|---|---|---|---|---|
| tt | 011 | 16.68 to 19.09 | -8.96 | -17.36 | 2.41 to 2.93 | 1.139 |
| ss_hot | 011 | 15.54 to 19.56 | -7.97 | -15.35 | 2.77 to 3.62 | 1.129 |
| ss_cold | 011 | 14.53 to 18.77 | -7.00 | -23.89 | 1.90 to 2.66 | 1.160 |
| ff_cold | 010 | 18.87 to 20.05 | -7.32 | -12.63 | 1.88 to 2.14 | 1.115 |

Extraction, from `make sweeps` (`signoff sim signoff/bukaro.toml band --corner C --samples 0`).

The rows of the specification hold at 401.635 MHz only, and the band has no limits of its own.
Over the band the input match is the narrowest part. S11 rises above -8 dB at the upper edge at
ss_hot (above 462.3 MHz) and ss_cold (above 452.5 MHz), and at the lower edge at ff_cold (below
360.4 MHz). S21 falls under 15 dB above 456.0 MHz at ss_cold. NF is highest at ss_hot, 3.62 dB at
the upper edge. At 401.6 MHz the band run gives the rf bench's figures at tt (S21 18.96 dB, S11
-26.1 dB, NF 2.45 dB).

## S-parameter files and plots

`make sparams` (`benches/sparams.py`) runs the band bench at every corner and writes a Touchstone
file of each, `build/sparams/bukaro_CORNER.s2p` (50 ohm, real and imaginary parts, the wide sweep
and the band points together). It then draws `doc/sparams_band.png` and `doc/sparams_wide.png`
(10 MHz to 3 GHz) at tt and at the corners of least S21, worst S11 and worst S22 in the band, which
are ss_cold, ss_cold and ff_cold in this run. The plots are extraction, from `signoff sim
signoff/bukaro.toml band --corner C --samples 0`.

![S-parameters over the band](sparams_band.png)

![S-parameters from 10 MHz to 3 GHz](sparams_wide.png)

## Model against transistors

The model's IIP3 comparison is added once the model is built.
