# Envelope detector and test mux (bukaro_det)

In test mode the block turns the tone at RFOUT into a DC step on ATB, and the tester reads that step
to predict S21. Outside test mode it passes the PTAT's IB_TEST to ATB for the production trim. The
netlist is `blocks/bukaro_det.spice`.

## How it works

XMdet is an nMOS source follower in weak inversion (10/0.25 um at 2.5 uA, gm/Id near 23). XCc
(0.2 pF MIM) couples RFOUT to its gate, and the 2 pF on HOLD keeps its source nearly still at
401.635 MHz. Because the follower's current is exponential in its gate-source voltage and its mean
is fixed, a tone of amplitude A at the gate lifts HOLD by about UT ln I0(A / (n UT)), which is
A^2 / (4 n^2 UT) for small A. With the body at VSS n is near 1.5, and the step is 7.5 mV for 50 mV
at 27 C. The step grows as A^2 at small amplitudes and as about A^1.6 near 150 mV.

The bias comes from a replica. IB_DET (10 uA) flows through XMrep1..4, four diode-connected copies
of XMdet, into one poly unit XRrep of about 27 kohm. XRbias (200 kohm) takes the replica's gate
voltage to the gate of XMdet. The follower's tail is four of the same poly units in series, so it
carries a quarter of IB_DET and its source sits at IB_DET times one unit, near 0.27 V, whatever the
transistor corner. This keeps HOLD low enough for the single nMOS switch XMatb at ss, 1.62 V,
-40 C. A resistor tail takes back a little of the step, because the tail current rises with HOLD.
That costs about 9 %, nearly the same at every corner, and the calibration curve absorbs it.

At TSEL=1 XMatb connects HOLD to ATB, where the meter (1 Mohm, 10 pF) reads it. HOLD drives the
meter through about 10 to 14 kohm, so ATB settles to 1 % of the step within 0.8 us. The gate sees
about 88 % of the tone at RFOUT in the drawn block, because XMdet and 11 fF of extracted wiring
load the gate with about 29 fF against the 0.2 pF of XCc. The layout is described in `doc/layout.md`.

At TSEL=0 the PTAT block turns IB_DET off, so the replica and the follower carry no current and
HOLD falls to VSS through the tail. XMatb then has its gate and source at 0 V and stays off, while
XMtest passes IB_TEST to ATB, which the tester holds at 0.9 V. XMtest is a low-Vt pMOS in its own
n-well tied to IB_TEST, and it drops 15 mV at ss, 1.62 V, -40 C. Both switches take TSEL directly,
so the block needs no inverter.

TSEL has a pull-down of ten nMOS in series (0.55/20 um each) with their gates at VDD. It draws 0.21
to 0.74 uA at TSEL=VDD, and an open pin falls to 0 V.

| pin | function |
|---|---|
| VDD, VSS | 1.62 to 1.98 V |
| RFOUT | buffer output, loaded by about 30 fF at 401.635 MHz through XCc |
| TSEL | 0 for normal operation, VDD for test mode, pulled down on the block |
| IB_DET | 10 uA from the PTAT block at TSEL=1, the pin sits at 0.91 to 1.02 V |
| IB_TEST | 10 uA from the PTAT block at TSEL=0, passed to ATB |
| ATB | HOLD at TSEL=1, IB_TEST at TSEL=0 |

## Calibration curve

`tools/detector_cal.py` runs `benches/detector/det_tone.spice` on the extracted block
alone at tt and 1.8 V, with RFOUT driven from 25 ohm at 0.9 V DC and IB_DET from an ideal 10 uA
source. It sweeps 12 amplitudes from 10 to 150 mV at -40, 27 and 85 C and writes the ATB step
(tone on minus tone off, averaged over 100 periods each) to `data/detector_cal.spice`. The file is
generated, so rerun it after any change to the block or its layout:

```
make detector-cal
```

The curve was first made on the schematic with 5 fF wire-load estimates on GATE and HOLD. The drawn
block's step is 3.4 % lower at 56 mV and 27 C (8.95 mV against 9.27 mV), about 0.15 dB of
amplitude, so the curve was made again from the extraction.

`meas/detector.py` reads the curve. It interpolates in log-log at each temperature and linearly
between temperatures, so the curve takes the temperature as an input but not the process. For
example, a 7.21 mV step at 27 C reads back as 50.0 mV at RFOUT.

The step falls with temperature (10.5 mV at -40 C, 8.95 mV at 27 C and 7.8 mV at 85 C for 56 mV),
so every 10 C of error in the temperature given to the curve costs about 0.1 dB. The step moves
little with the supply and with IB_DET, which the PTAT block makes rise from about 8.5 uA at -40 C
to 11.3 uA at 85 C (see the last table).

## Measured figures

All figures are from ngspice 45 with the kit models, on the extracted block, and come from the
unit benches in `benches/detector/`. The scripts run the decks through `signoff sim` on
`signoff/bukaro.toml`, where `det_tone` and `det_mux` are benches with no row, so the corners, the
models and the extracted netlist are the configuration's. `corners.py` runs both decks at the four
sign-off corners: tt (27 C, 1.8 V), ss_hot (ss with res and cap high, 85 C, 1.62 V), ss_cold (the
same at -40 C) and ff_cold (ff with res and cap low, -40 C, 1.98 V). The curve error is that of the
amplitude read from the tt curve at the corner's temperature against the amplitude applied.
Settling is the time after the tone is switched on or off until a one-period average of ATB stays
within 1 % of the step. One deck at one corner is, for example,
`signoff sim signoff/bukaro.toml det_tone --corner tt --at amp=0.02`.

| figure | tt | ss_hot | ss_cold | ff_cold | command |
|---|---|---|---|---|---|
| hold_dc_v (V) | 0.2747 | 0.3085 | 0.2909 | 0.2398 | `.venv/bin/python benches/detector/corners.py` |
| ATB step for 20 / 50 / 100 mV at RFOUT (mV) | 1.202 / 7.212 / 25.61 | 1.081 / 6.535 / 23.67 | 1.485 / 8.783 / 30.10 | 1.363 / 8.089 / 27.96 | `.venv/bin/python benches/detector/corners.py` |
| curve error at 20 / 50 / 100 mV (dB) | +0.00 / +0.01 / +0.01 | +0.21 / +0.21 / +0.22 | +0.17 / +0.18 / +0.19 | -0.21 / -0.20 / -0.20 | `.venv/bin/python benches/detector/corners.py` |
| slowest settling to 1 %, tone on / off (us) | 0.63 / 0.67 | 0.75 / 0.79 | 0.56 / 0.61 | 0.51 / 0.56 | `.venv/bin/python benches/detector/corners.py` |
| output resistance at ATB (kohm) | 12.06 | 14.14 | 10.54 | 9.94 | `.venv/bin/python benches/detector/corners.py` |
| IB_DET pin at TSEL=1 (V) | 0.922 | 0.932 | 1.018 | 0.922 | `.venv/bin/python benches/detector/corners.py` |
| VDD current at TSEL=1, IB_DET included (uA) | 12.83 | 12.84 | 12.82 | 12.84 | `.venv/bin/python benches/detector/corners.py` |
| TSEL pull-down at TSEL=VDD (uA) | 0.375 | 0.202 | 0.322 | 0.740 | `.venv/bin/python benches/detector/corners.py` |
| IB_TEST reaching ATB at TSEL=0 (uA) | 10.0001 | 10.0000 | 10.0001 | 10.0001 | `.venv/bin/python benches/detector/corners.py` |
| IB_TEST pin above ATB at TSEL=0 (mV) | 11.3 | 13.4 | 15.1 | 9.3 | `.venv/bin/python benches/detector/corners.py` |
| open TSEL 2 us after release from VDD (V) | 0.055 | 0.130 | 0.034 | 0.010 | `.venv/bin/python benches/detector/corners.py` |
| RFOUT load at TSEL=1 / TSEL=0 (fF) | 29.5 / 26.2 | 29.6 / 26.4 | 30.2 / 26.6 | 29.3 / 26.0 | `.venv/bin/python benches/detector/corners.py` |

The RFOUT load grew by about 8 fF from the schematic's, mostly the 9.2 fF that the extraction puts
from RFOUT to GATE beside XCc (see `doc/layout.md`).

At TSEL=0 the IB_TEST figure holds with a 100 mV tone at RFOUT, so the idle detector does not
disturb ATB. The open TSEL is still falling at 2 us, slowly because near 0 V the stack acts as a
resistor of a few megohms, and it ends at 0 V.

The ATB step at tt, 27 C and 50 mV against the conditions the curve does not take:

| case | ATB step (mV) | change | command |
|---|---|---|---|
| nominal (IB_DET 10 uA, 1.8 V, RFOUT at 0.9 V) | 7.212 | | `.venv/bin/python benches/detector/sensitivity.py` |
| IB_DET 8 uA / 12 uA | 7.063 / 7.312 | -2.07 / +1.39 % | `.venv/bin/python benches/detector/sensitivity.py` |
| VDD 1.62 V / 1.98 V | 7.225 / 7.200 | +0.18 / -0.17 % | `.venv/bin/python benches/detector/sensitivity.py` |
| RFOUT at 0.35 V / 1.0 V DC | 7.212 / 7.212 | 0.00 / 0.00 % | `.venv/bin/python benches/detector/sensitivity.py` |

A 2 % change of the step is a 1 % (0.09 dB) change of the amplitude read back.

Each run of `det_tone.spice` takes about 25 s of CPU on the extracted block. The scripts run one
ngspice at a time (`--jobs N` allows more), and `tools/detector_cal.py` (36 runs) took 16 minutes.

## Simulation settings

The detector benches set `reltol=1e-5`. At the default of 1e-3 the step at 20 mV comes out 2 to 6 %
high and moves with the time step (`doc/failure_det_reltol.md`). Any bench that reads the step
through the whole front end needs the same setting. With it, a maximum step of 50 ps (50 points per
period) and one of 25 ps agree to 0.01 %.

## Schematic

```
 IB_DET ──┬────────────── XRbias 200k ──┬── GATE ── XCc 0.2 pF ── RFOUT
          │                             │
     XMrep1..4 (diodes, 4 x 10/0.25)   XMdet 10/0.25, drain at VDD
          │ REPS                        │
       XRrep (1 unit)                  HOLD ──┬── XChold1, XChold2 (2 x 1 pF) ── VSS
          │                             │     └── XRtail1..4 (4 units in series) ── VSS
         VSS                            │
                                      XMatb 2/0.15 (gate TSEL) ──┬── ATB
                                                                 │
 IB_TEST ── XMtest lvt 10/0.35 (gate TSEL, n-well at IB_TEST) ───┘

 TSEL ── XMpd1..10 (0.55/20 in series, gates at VDD) ── VSS
```
