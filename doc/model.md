# Behavioural model (model/bukaro.va)

The model is a Verilog-A two-port from port 1 to port 2 of the application circuit. It holds the
board and package of `benches/package.spice` as they are, and in place of the core it has a few
controlled sources and passives whose values are fitted to the transistors at each corner. It is
small-signal plus one cubic term per stage, with no bias, no noise and no DC path, and it is meant
for S-parameters and IIP3 near 401.635 MHz.

## Equations

The board and package are the same elements as in the application circuit: the 100 pF DC blocks,
Lg, Ls and Ld with Q = 10 at 401.635 MHz (a series resistor wL/Q with tc1 = 2e-3 /K, at the
simulator's temperature), the 1 nH, 0.1 ohm bond wires and the 0.2 pF pads. Ld runs to the board
supply, which is AC ground.

The core reads as follows, with every voltage taken to ground and x - c x^3 written f(x):

| element | equation | what it stands for |
|---|---|---|
| gate | I = gb V(rfin) + cg dV(rfin)/dt, then rg in series | Rb and the gate wiring, M1's gate resistance |
| Ctot | I = ctot dV(gate, lsrc)/dt | Cgs of M1 with Cex and the wiring between RFIN and LSRC |
| M1 | Id = gm f(Vgs) - gmb V(lsrc), out of LSRC | M1, with its body at VSS |
| cascode | I = (gm_cascode / gm) (Id - tau_cascode dId/dt), into LTANK | M2 passes M1's current on, with a small delay |
| tank | I = gtank V(ltank) + ctank dV(ltank)/dt | Rp, Ctank, M2's output, wiring, the follower's gate |
| follower | I = gm_follower f(vx) - gm_follower tau_follower dV(ltank)/dt, into RFOUT | M3 and its sink |
| | vx = V(ltank) - V(rfout) gout_follower / gm_follower | gm + gmb + gds of M3 and M4 in gout_follower |
| output | I = cgs_follower dV(ltank, rfout)/dt, and cout to ground | M3's Cgs, the pad side of RFOUT, the detector |
| couplings | tank to gate, tank to source, output to tank: g V + c dV/dt each | the shared supply bond wires and M2's Cgd |

In the small-signal limit the input's real part is near gm (Ls + bond) / Ctot, the cascode drives
its current into the tank's own admittance in parallel with Ld's branch, and the follower gives
gm_follower / (gout_follower + Y_load) of the tank's voltage at RFOUT. Its open-circuit gain
gm_follower / gout_follower is -1.5 dB at tt, mostly from the body effect of M3. S22 follows from
gout_follower and the output's capacitances through the bond wire and the DC block.

Each stage's f(x) = x - c x^3 sets its third-order intercept. For one stage alone, the IM3 products
equal the tones at a control amplitude of sqrt(4 / (3c)), which is 0.40 V for the follower at tt.
Beyond x = 1/sqrt(3c) the cubic would fall, so the model holds the stage's current at its peak there
(`doc/failure_model_cubic_foldback.md`). This only matters well past the 1 dB point.

The fitted values at tt, from `signoff sim signoff/bukaro.toml model --corner tt --samples 0`
(`bukaro_fit.model` in its run folder), taken while the PTAT was still simulated from its
schematic; the run with every block extracted gives the same values to three digits:

| parameter | tt | parameter | tt |
|---|---|---|---|
| gm | 59.6 mS | gtank | 7.58 mS (132 ohm) |
| gmb | 15.6 mS | ctank | 4.68 pF |
| ctot | 2.54 pF | gm_follower | 22.1 mS |
| cg | 0.18 pF | gout_follower | 26.4 mS |
| gb | 0.38 mS | cgs_follower | 0.21 pF |
| rg | 1.19 ohm | cubic_m1 | 8.9 /V^2 |
| gm_cascode | 59.6 mS | cubic_follower | 8.2 /V^2 |

## Fit

`benches/model_bench.py` does the whole fit at one corner, in three ngspice runs, and
`model/fit.py` holds the equations and the least-squares fits (scipy). Both transistor runs make the
production pick first (`benches/trim_pick.inc`), so every value belongs to the code that the tester
would set at that corner, and the bench stops if the two runs pick different codes.

1. Small signal. The deck holds the application circuit and, beside it, a second copy of the core
   on its own fixture. The copy's supplies come through the package's bond wires and its trim pins
   are shared with the tester. Each of RFIN, LSRC, LTANK and RFOUT reaches an AC source through
   1 uF, and LSRC and LTANK also reach ground and the board supply through 1 mH with the board's DC
   resistance, so the core sits at its own operating point. Driving each pin in turn at 0.8, 0.9,
   1.0, 1.1 and 1.2 times 401.635 MHz gives the core's 4 x 4 admittance matrix. The model's core
   has 22 parameters, which are fitted to 12 of its 16 entries, each weighed by its own size. The
   four entries that join RFIN and LSRC to RFOUT directly are left out. The application circuit's S-parameters at
   401.635 MHz come from the same run.
2. Large signal. The application circuit is driven with one tone at -40, -35, -30, -26, -23 and
   -20 dBm, and the fundamentals of V(rfin), V(lsrc), V(ltank) and V(rfout) are taken from the last
   16 of 40 periods. M1's gain is V(ltank) / Vgs against Vgs, and the follower's is V(rfout) / vx
   against vx. Each is fitted by g (1 - 3/4 c X^2) over the levels at which that stage is within
   1 dB of its small-signal gain, and always over the three lowest.
3. The model. The card is written with the package's values read from `benches/package.spice` and
   run through the compiled model, loaded by `[spice] osdi` in `signoff/bukaro.toml`. S-parameters
   come from an AC run with each port driven in turn. IIP3 comes from two tones of -50 dBm each at
   401.635 MHz +-2.5 MHz, over 1 us after 100 ns, as the lower of the two IM3 sides.

The path from RFOUT back into LTANK (g_reverse, c_reverse) is fitted as a share of the tank's
own gtank and ctank, at most all of each. Through the follower it acts as a negative admittance at
LTANK, and an unbounded fit once gave a model that diverged in its transient while its AC figures
were right (`doc/failure_model_unstable_fit.md`). At the four corners of the design the shares are
0.015 to 0.1, so the bound does not bind there.

The bench checks the fixture. The measured matrix, put into the package network of `fit.two_port`,
must give back the application circuit's S21 (fixture_error_db). The fit's worst entry
(core_fit_misfit) misses by 0.55 of its own size, at every corner. Those are the tank's couplings to
M1's gate and source through the supply bond wires, at the two ends of the sweep, where their real
parts grow steeply towards the bond wires' resonance. At 401.635 MHz they miss by about 5 %, and
the large entries by well under 1 %.

## Figures at the four corners

Each row comes from the model bench of `signoff run signoff/bukaro.toml`, the run that the README
names (`signoff sim signoff/bukaro.toml model --corner CORNER --samples 0` and `make model` run the
same bench). The model is fitted to, and compared with, the extraction of all four blocks: the LNA
with M1's gate resistance estimate, the buffer, the detector and the PTAT with its fingers merged.
S21 of the transistors is the application circuit at the same corner and code.

| corner | code | S21 transistors | S21 model | gain_error_db | S11 model / transistors | S22 model / transistors | iip3_dbm (model) |
|---|---|---|---|---|---|---|---|
| tt | 3 | 18.971 dB | 18.975 dB | 0.004 | -25.7 / -26.0 dB | -19.0 / -18.8 dB | -13.3 |
| ss_hot | 3 | 18.926 dB | 18.905 dB | 0.022 | -24.6 / -25.2 dB | -16.6 / -16.5 dB | -10.6 |
| ss_cold | 3 | 18.098 dB | 18.073 dB | 0.026 | -18.1 / -18.4 dB | -27.1 / -27.2 dB | -17.0 |
| ff_cold | 2 | 20.087 dB | 20.120 dB | 0.034 | -15.6 / -15.6 dB | -13.4 / -13.3 dB | -15.6 |

The follower's cubic term (cubic_follower, per V^2) is 8.2 at tt, 4.0 at ss_hot, 17.9 at ss_cold
and 20.7 at ff_cold, while M1's stays between 8.5 and 10.7. At the cold corners the follower is
more than 1 dB down at -26 dBm, so its term is fitted over the three lowest levels only
(cubic_follower_top_dbm is -30). The
compression at -23 dBm (the bench prints compression_db for the model and compression_transistors_db)
shows how far the cubic holds past its fit. The model compresses more than the transistors at the
cold corners, because its cubic term is fitted at the lowest levels and a cubic overstates the
compression further up:

| corner | model at -23 dBm | transistors at -23 dBm | transistors at -20 dBm |
|---|---|---|---|
| tt | 1.61 dB | 1.30 dB | 2.93 dB |
| ss_hot | 0.55 dB | 0.54 dB | 1.29 dB |
| ss_cold | 4.61 dB | 3.16 dB | 5.30 dB |
| ff_cold | 4.16 dB | 2.62 dB | 4.69 dB |

The model's IIP3 is set against the two-tone run of the transistors in `doc/sweeps.md`.

## Planted fault

`tests/faults/model_rp_generic_poly.patch` draws the tank resistor XRp in generic poly, the damping
resistor's device, instead of high-resistance poly, in the schematic and in the layout script alike.
Rp then falls from about 125 ohm to 12.7 ohm, and the row model_s21 (the model's own S21, at least
15 dB) must fail. Magic draws generic poly no shorter than 1.65 um, so the slip is w = 6.3 um,
l = 1.65 um in both files. The fault is rebuilt with `make gate-estimate`, since the LNA is simulated
from the extraction that it writes.

On a patched copy of the project, after `make gate-estimate` and `make build/bukaro.osdi`,
`signoff sim signoff/bukaro.toml model --corner tt --samples 0` gave a fitted tank resistance of
13.7 ohm, S21 of 0.17 dB for the transistors and 0.21 dB for the model, so model_s21 misses by
nearly 15 dB while the model still follows the transistors (gain_error_db 0.04).
