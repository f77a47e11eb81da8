# PTAT bias block (bukaro_ptat)

The block makes a current that rises with temperature at a slope set by a 3-bit code. It sources
100 uA into the LNA's bias diode (IB_LNA) and the buffer's sink diode (IB_BUF), 10 uA into the LNA's
cascode gate stack (IB_CAS), and a 10 uA copy of its core to the detector (IB_DET, TSEL=1) or the
tester (IB_TEST, TSEL=0), and 20 uA to the downconverter's mirror (IB_MIX). At PD=1 it is off, and
after PD falls it drives PRECHARGE, which recharges the input DC block through the LNA. The netlist
is `blocks/bukaro_ptat.spice`.

## How it works

### Core

The core is a self-biased PTAT loop in which every device is a self-cascode, the structure of the
reference in "A 130nm CMOS UHF Satellite Receiver Front-End for the Brazilian Environmental Data
Collecting System" (master's thesis, 2019), section 8.1 and figure 8.1. Each composite device is a
long bottom transistor and a short, wide top transistor on the same gate. The top device needs far
less gate drive than the bottom one, so it holds the bottom device's drain about 0.4 V (pMOS) or
0.15 V (nMOS) from its source whatever the outer drain does. The composite then behaves like a
cascoded transistor that needs no bias of its own.

XMN1 and XMN2 (8 times XMN1) run near weak inversion, and the 1:1 pMOS mirror XMP1/XMP2 forces
equal currents, so XR1 carries their Vgs difference. That gives I_core = 10 uA at 27 C with a slope
of +0.26 %/K. XR1 is res_high_po, the same poly as XR2, so the resistor corner cancels in the DAC's
balance and shows in IB_TEST, which is the tester's process reading.

The start-up is a weak pull-up (XMstartup_pull1/2, near 1.1 uA with each device at l = 10 um) against XMstartup_sense, which
shares the gate of XMN1. While the core is off, st is high and XMstartup_inject pulls pb down. Once
the core runs, XMstartup_sense holds st near 0 V and the injector is off.

### I2

A second current I2 = Vgs / R2 falls with temperature. XMsense gets 0.5 uA from the core and sits
deep in weak inversion, so its Vgs falls about 1 mV/K. The follower XMfollow puts that Vgs on XR2,
and the diode XMPd carries I2 (-0.27 %/K). XMsense and XMfollow form the block's second feedback
loop. XR2 is sized so that pq carries its 6 uA at 27 C at every code, which makes I2 about 1.3 %
below the core current at tt.

### Slope DAC

The DAC forms (1 + k) I_core - k I2 at node pq. nMOS sinks copy the core current from nc and pMOS
sources copy I2 from pi2, every finger 1 uA. At code 100 the sinks take 37 fingers and the sources
give back 31, so the pq diode (XMPq, 6 fingers) carries 6 uA. Each code step switches 11 more
fingers into both sides, so the 27 C current stays put while the slope rises. TRIM2 is inverted
before it steers, which turns the two's complement code into 0 to 7 equal steps above code 100 and
makes every branch steer the same way.

The sinks share one cascode, XMsink_cas, whose gate vcn comes from a long nMOS diode fed with 1 uA
from the core. pq sits one pMOS Vsg below VDD and follows it, and the cascode keeps the sinks at
0.19 to 0.30 V whatever pq does. The sources need no cascode of their own, because they see pq
against VDD, which does not move with the supply. Their self-cascodes give them the same output
resistance as every other mirror.

pq feeds the steered part of each output. Because pq is a difference of currents 13 to 19 times
its size (codes 000 to 011), any error in the core or in a mirror comes out that much larger in pq.
That is why the core and the sinks carry the cascodes.

### Outputs

IB_LNA and IB_BUF are each a floor of 84 fingers, free of the code, and a steered part of 16
fingers copied from pq (16 uA at 27 C). When I2 wins in the cold, pq clips at zero and the output
falls back to the floor, so every code keeps at least 0.6 of its 27 C current at -40 C (0.69 at tt,
0.62 at ff_cold) and the steep codes steepen the hot side only (R7 of the plan's design review).

The floors, IB_CAS, IB_DET and IB_TEST hang on their own reference po, a pMOS diode fed with 10 uA
from nc through a cascoded nMOS copy. The 198 output fingers therefore load po and not the core's pb,
which keeps the core loop fast enough for start-up.

IB_DET and IB_TEST pass through transmission gates of an lvt nMOS and a standard pMOS. The lvt nMOS
passes the low pin at 1.62 V, and the standard pMOS keeps the off leakage under 1 nA. The code pins
have 0.32 to 0.54 uA pull-downs copied from nc, so an open pin reads 0.

The pMOS devices are pfet_01v8_lvt for headroom at 1.62 V, since the bottom device of each
self-cascode already takes about 0.4 V.

### Power-down and wake-up

PD is a static pin. Its pull-down is ten nMOS devices (0.55/20 um) in series with their gates at
VDD, as TSEL's in the detector, so an open pin reads 0 and the macro runs. A mirror of the PTAT
would not do here, because PD turns the PTAT off and an open pin that started high would then hold
the macro off for good. Two inverters make run (PD inverted) and hold (PD buffered).

At PD=1 the block carries no current:

| node | held at | by |
|---|---|---|
| pb, pi2, pq, po | VDD | XMoff_pb, XMoff_i2, XMoff_pq, XMoff_po (gate run) |
| nb, nc, vcn, ds, st | VSS | XMoff_nb, XMoff_nc, XMoff_vcn, XMoff_ds, XMoff_st (gate hold) |
| IB_LNA, IB_BUF, IB_CAS, IB_MIX | VSS | XMoff_lna, XMoff_buf, XMoff_cas, XMoff_mix (gate hold) |
| start-up pull-up | cut | XMstartup_pull1/2 have their gates on hold instead of VSS |

The mirror diodes are pulled down as well as their sources switched off, because an off lvt output
still leaks, and each mirror would return that leakage multiplied by its ratio (50 in the LNA).
IB_MIX is a 20 uA copy on po (10 fingers of 4/4 um), free of the code, through an nMOS switch that
run opens at PD=1.

When PD falls, PRECHARGE goes high until late, charged from run through XRdelay (about 1 Mohm)
into XCdelay (1.8 pF to VDD), reaches the threshold of XMlate_n and XMlate_p. PRECHARGE closes
XMprecharge in the LNA, which joins the mirror diode IB_LNA to RFIN, so the input DC block charges
from the mirror instead of through Rb. XMreset holds late at VSS while PD is high, so every release
gives a whole pulse. XCdelay's top plate is on VDD, so with PD tied low late rises with the supply
and no pulse fires at power-up, where start-up relies on Rb as before.

po and pi2 start from VDD after a power-down. On their own 10 uA each would take about a
microsecond to come down, because every output mirror hangs on po and the DAC's sources on pi2.
XMwake_po and XMwake_i2 join them to pb, which the start-up pulls down at once, until early rises
(late past about 0.6 V). pq multiplies any difference between the diodes, so both switches open
well before the pulse ends and the loops settle while RFIN is still tied to IB_LNA.

On the extraction (`signoff sim signoff/bukaro.toml standby` and `wakeup --corner C`):

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| supply current at PD=1 after a 10 us ramp with PD high (uA) | 0.012 | | | 0.250 at 85 C | 0.2 at tt, 5 at ff, 1.98 V, 85 C |
| M1's current within 1 % after PD falls (us) | 2.07 | 3.14 | 3.73 | 1.55 | 2 |

The standby bench reads the supply from 280 to 300 us, because after the ramp the buffer's follower
keeps charging the output DC block with its subthreshold current, which falls as 1/t (about 180 nA
at 30 us at tt). The wakeup row misses at three corners, `doc/failure_wakeup_precharge.md` says why.

## Schematic

```
 VDD ──┬──────────────┬──────────────┬──────────────┬────────────────┬──────────────────┐
   [XMP1] ─pb─  [XMP2 diode]    [XMPc]        [XMPb] 0.5 uA     [XMPd diode] ─pi2─     [XMPo diode] ─po─
       │nb            │pb           │nc            │ds               │pi2                 │po
   [XMN1 diode] ─ [XMN2]       [XMNc diode]    XMsense(g2)     XMfollow(ds) ─g2─ XR2     XMNo_cas(vcn)
       │              │ns           │              │                 │                  [XMNo] (nc)
      VSS            XR1           VSS            VSS          (source g2)                  │
                      │                                                                    VSS
                     VSS
 [ ] is a self-cascode: bottom l=4 (nMOS pair l=2), top short and wide, both on one gate

 pq:  [XMPq diode] from VDD, sources [XMsource..2](pi2) through switches into pq,
      sinks [XMsink..2](nc) through switches into sinksum, XMsink_cas(vcn) from sinksum to pq
 vcn: [XMPcn] 1 uA from pb into the long diode XMNcn
 st:  XMstartup_pull1/2 from VDD, XMstartup_sense (gate nb) to VSS, XMstartup_inject (gate st) pulls pb
 IB_LNA, IB_BUF: [floor] 84 fingers on po + [steer] 16 fingers on pq
 IB_CAS: [10 fingers] on po; IB_DET, IB_TEST: [10 fingers] on po through TSEL transmission gates
```

## Moving the centre

The slope at 27 C is set by finger counts in the DAC, and every count is literal in the netlist (a
`.param` in a kit device's size shifts its threshold). Two rules cover it, and the comment above the
DAC repeats them.

| change | effect at 27 C (tt) |
|---|---|
| one finger more in both XMsinka/b and XMsourcea/b (the base of code 100) | every code about +0.014 %/K |
| one finger more of step in every switched branch (11, 22 and 44 fingers now, in the ratio 1:2:4) | each step about +0.014 %/K |

For example, to move code 000 from +1.29 to about +1.50 %/K with the same step, add 15 fingers to
both XMsinka/b and XMsourcea/b (37 to 52 and 31 to 46). The 27 C current does not move, because
sinks and sources grow together, and the DAC's own current grows by 15 uA. The rule is linear only
near the present sizes, so check `slope_pct_per_k_*` and `spread_27c_pct` with the sweep bench
afterwards. XR2 sets the balance between sinks and sources. If `spread_27c_pct` at tt exceeds about
1 %, trim XR2's length (a longer XR2 makes pq grow with the code).

## Measured figures

The figures of this section were taken with ngspice 45 on the schematic, before the block was
drawn. The same benches on the extraction are in "The drawn block" below. The
four sign-off corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C, high resistors), ss_cold (1.62 V,
-40 C, high resistors) and ff_cold (1.98 V, -40 C, low resistors). The block benches are
`[[bench]]` entries of `signoff/bukaro.toml` and run with `signoff sim signoff/bukaro.toml BENCH
--corner C`.

### Slope and spread

From `make slope` (`benches/ptat/slope.py`), which runs `signoff sim signoff/bukaro.toml ptat_sweep`
at tt, ss_hot and ff_cold (the deck sweeps the temperature, at the corner's supply) and the same deck
at 1.8 V for the crossings, with the kit read from `$PDK_ROOT`.

| corner | slope at 27 C, codes 100 / 000 / 011 (%/K) | 27 C spread over 8 codes | least -40 C / 27 C ratio |
|---|---|---|---|
| tt | 0.69 / 1.29 / 1.74 | 0.32 % | 0.688 |
| ss_hot (ss, high res, 1.62 V) | 0.72 / 1.40 / 1.90 | 8.09 % | 0.713 |
| ff_cold (ff, low res, 1.98 V) | 0.61 / 1.16 / 1.55 | 8.82 % | 0.616 |
| ss, low res, 1.8 V | 0.70 / 1.29 / 1.74 | 1.11 % | 0.694 |
| ff, high res, 1.8 V | 0.62 / 1.25 / 1.73 | 2.55 % | 0.672 |
| ss, nominal res, 1.8 V | 0.70 / 1.35 / 1.84 | 4.93 % | 0.705 |
| ff, nominal res, 1.8 V | 0.61 / 1.21 / 1.65 | 5.10 % | 0.649 |

At tt the step is 0.15 %/K (codes 100 to 011 give 0.69, 0.84, 0.99, 1.14, 1.29, 1.44, 1.59 and
1.74 %/K), and IB_LNA at 27 C runs from 99.8 to 100.1 uA. The core is 10.00 uA at +0.259 %/K and I2
is 9.87 uA at -0.271 %/K.

### Supply, outputs and pins

From `signoff sim signoff/bukaro.toml ptat_outputs --corner C`. The supply change is the change of
the output from 1.62 to 1.98 V over its value at 1.8 V, at the corner's temperature.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| IB_LNA and IB_BUF supply change, code 100 | 0.96 % | 0.92 % | 0.74 % | 0.68 % |
| IB_LNA and IB_BUF supply change, code 000 | 1.42 % | 1.15 % | 0.74 % | 0.68 % |
| IB_LNA and IB_BUF supply change, code 011 | 1.83 % | 1.31 % | 0.74 % | 0.68 % |
| IB_CAS supply change, every code | 0.95 % | 1.02 % | 0.99 % | 0.94 % |
| IB_LNA at the corner, code 000 (uA) | 100.1 | 145.0 | 59.9 | 82.3 |
| IB_CAS / IB_TEST (uA) | 9.92 / 9.94 | 9.83 / 9.87 | 7.08 / 7.09 | 9.80 / 9.81 |
| block's own current, code 000 (uA) | 132 | 129 | 98 | 134 |
| IB_CAS loss with 0.45 V across it, code 011 | 0.61 % | 0.37 % | 0.18 % | 0.68 % |
| IB_LNA loss with the pin at 0.9 V, code 011 | 0.09 % | 0.30 % | 0.15 % | 0.07 % |
| the output that is off (IB_DET at TSEL=0, IB_TEST at TSEL=1) | 0.08 nA | 0.31 nA | 0 nA | 0.01 nA |
| code pin pull-down (uA) | 0.50 | 0.46 | 0.32 | 0.54 |

At tt the IB_LNA supply change per code is 0.96, 1.07, 1.19, 1.30, 1.42, 1.55, 1.69 and 1.83 % for
codes 100 to 011. The cold corners clip pq, so every code gives the floor's figure there. The
block's own current is the supply current less the five outputs.

### Loops and start-up

| figure | tt | ss_hot | ss_cold | ff_cold | command |
|---|---|---|---|---|---|
| core loop, overshoot after a 0.2 uA step into nb | 0 % | 0 % | 0 % | 0 % | `signoff sim signoff/bukaro.toml ptat_loop --corner C` |
| core loop, settling to 2 % of the step (ns) | 402 | 440 | 409 | 361 | as above |
| Vgs/R loop, overshoot of pi2 after a 0.2 uA step into XR2 | 0 % | 0 % | 0 % | 0 % | as above |
| Vgs/R loop, settling to 2 % of the step (ns) | 506 | 583 | 615 | 701 | as above |
| block alone, IB_LNA, IB_TEST and IB_CAS within 1 % after a 10 us ramp, code 000 / 011 (us) | 0.52 / 0.54 | 0.48 / 0.47 | 0.50 / 0.47 | 0.39 / 0.37 | `signoff sim signoff/bukaro.toml ptat_ramp --corner C` |
| whole front end, startup row (us) | 1.13 | 0.98 | 0.52 | 0.63 | `signoff sim signoff/bukaro.toml startup --corner C` |
| whole front end with the first cut's start-up fault, the injector's drain left open, on the schematic (us) | 11.5 | 6.0 | 99 (never) | 99 (never) | the same, on a scratch copy with the patch applied |

Both loops settle without overshoot, so the rows `ptat_core_loop` and `ptat_i2_loop` (overshoot at
most 10 %) hold with their whole margin. Two more project rows keep the other aims: `ptat_supply`
(IB_LNA's largest supply change over the codes at most 3 % at tt, now 1.83 %) and `ptat_cold_floor`
(the least -40 C ratio at least 0.6 at the four corners, now 0.616 at ff_cold).

## The drawn block

The whole-front-end rows of `signoff/bukaro.toml` now simulate the PTAT's extraction, as they do the
other three blocks. The netlist is Magic's with each device's parallel fingers merged into one
instance (`make ptat-merged`, described in `doc/layout.md`), because Magic's netlist as written made
one testmode run take 20 min 42 s (`doc/failure_ptat_extraction_runtime.md`). Both netlists give the
same figures. At tt the testmode bench printed a step of 8.1327 mV, a hold node of 0.27329 V, S21 of
18.968 dB and a detector error of 0.5637 dB on each of them, and node voltages agreed to 1e-8 V.
The mismatch samples draw one value for each merged instance instead of one for each finger, with
the sigma that the kit scales by sqrt(l w mult), so the samples are new draws of the same spread.

Every figure below is on the extraction, from `signoff sim signoff/bukaro.toml BENCH --corner C
--samples 0`. The trim pick chose code 011 at tt, ss_hot and ss_cold and 010 at ff_cold.

### Block benches

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| IB_LNA supply change, worst code (row `ptat_supply`, at most 3 %, tt) | 1.83 % | 1.30 % | 0.73 % | 0.69 % |
| IB_CAS supply change, every code | 0.95 % | 1.01 % | 0.97 % | 0.95 % |
| IB_LNA at the corner, code 000 (uA) | 100.1 | 144.6 | 59.8 | 82.4 |
| IB_CAS / IB_TEST (uA) | 9.92 / 9.94 | 9.81 / 9.85 | 7.06 / 7.07 | 9.82 / 9.84 |
| block's own current, code 000 (uA) | 133 | 129 | 98 | 136 |
| core loop, overshoot and settling to 2 % (row `ptat_core_loop`, at most 10 %) | 0 %, 463 ns | 0 %, 497 ns | 0 %, 459 ns | 0 %, 406 ns |
| Vgs/R loop, overshoot and settling to 2 % (row `ptat_i2_loop`, at most 10 %) | 0 %, 646 ns | 0 %, 657 ns | 0 %, 666 ns | 0 %, 760 ns |
| block alone, outputs within 1 % after the ramp, code 000 / 011 (us) | 0.66 / 0.71 | 0.59 / 0.58 | 0.61 / 0.58 | 0.50 / 0.48 |
| least -40 C / 27 C ratio of IB_LNA (row `ptat_cold_floor`, at least 0.6) | 0.688 | 0.716 | 0.716 | 0.608 |
| slope at 27 C, codes 100 / 000 / 011 (%/K) | 0.69 / 1.29 / 1.74 | 0.72 / 1.42 / 1.90 | as ss_hot | 0.60 / 1.14 / 1.53 |
| 27 C spread of IB_LNA over the eight codes | 0.32 % | 9.20 % | as ss_hot | 9.61 % |

The benches are `ptat_outputs`, `ptat_loop`, `ptat_ramp` and `ptat_sweep`. The sweep runs at the
corner's process, supply and resistors and sweeps the temperature itself, so ss_hot and ss_cold give
one result. At tt the core is 9.97 uA at +0.257 %/K and I2 is 9.87 uA at -0.271 %/K, and the slopes
are those of the schematic. The drawn block settles 8 to 28 % slower in the loops and starts
0.11 to 0.17 us later on its own. The spread at ss and ff and the cold ratio at ff_cold are a little
worse (9.2 against 8.1 %, 9.6 against 8.8 %, and 0.608 against 0.616).

### Whole front end

| row | limit | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|---|
| S21 (dB) | at least 15 | 18.97 | 18.93 | 18.10 | 20.09 | rf |
| NF (dB) | at most 4.5 | 2.45 | 2.90 | 2.01 | 1.89 | rf |
| S11 (dB) | at most -8 | -26.0 | -25.2 | -18.4 | -15.6 | rf |
| least mu, 10 MHz to 10 GHz | at least 1 | 1.139 | 1.129 | 1.160 | 1.115 | rf |
| NF spread after trim, 1.8 V (dB) | at most 1.2 | 0.886 | 0.890 | 0.890 | 0.891 | trim |
| detector error (dB) | at most 2 | 0.564 | 0.879 | 0.718 | 0.101 | testmode |
| start-up after the ramp (us) | at most 2 | 1.34 | 1.11 | 0.67 | 0.70 | startup |
| power, test mode off (mW) | at most 18, tt only | 16.12 | 22.29 | 9.64 | 15.97 | power |

Every row is met. Power binds at tt only. In the same runs S22 is -18.8, -16.5, -27.2 and -13.3 dB,
the NF spread before trim is 0.916 to 0.925 dB, and the hold node sits at 0.273, 0.304, 0.208 and
0.236 V. The headroom bench, which has no row, gives a small-signal gain of 18.95, 18.92, 18.06 and
20.05 dB and a compression at -20 dBm of 2.9, 1.3, 5.3 and 4.7 dB.

Against the last CI run, which simulated the PTAT's schematic, only start-up moved much: 1.34 us at
tt against 1.15 us, the slower start of the drawn core seen in `ptat_ramp`. It stays inside the
2 us limit but above the 1 us that the plan budgets.

### Mismatch at tt

| row | limit | samples | result | command |
|---|---|---|---|---|
| `startup_mismatch` | at most 2 us | 30 | 1.207 to 1.523 us (sigma 0.073 us), worst sample 24 | `signoff sim signoff/bukaro.toml startup --corner tt --samples 30 -j 1` |
| `nf_spread_mismatch` | at most 1.2 dB | 10 | 0.858 to 0.931 dB | `signoff sim signoff/bukaro.toml trim --corner tt --samples 10 -j 1` |
| `detector_mismatch` | at most 2 dB | 24 of 30 | 0.553 to 0.579 dB, from the samples that had finished | `signoff sim signoff/bukaro.toml testmode --corner tt --samples 30 -j 1` |

The detector's run was still going when this note was written. Samples 1 to 23 and 25 were read
from their run folders with `benches/testmode_post.py`, so the row's verdict over all 30 is still to
come. The trim pick chose code 011 in every sample. The IB_TEST reading spreads by a sigma of 0.17 uA
(1.7 %) over the 30 start-up samples.

### Run times

Wall-clock times of `/usr/bin/time signoff sim ...`, one worker, while other runs shared the
machine. Each call first extracts and matches the four blocks, which takes about 45 s, so the block
benches were run one corner per call and the others with all four corners in one call.

| bench | wall time |
|---|---|
| ptat_outputs, ptat_loop, ptat_ramp, ptat_sweep | 47 to 64 s per corner |
| startup | 52 s for tt, 52 s for ss_cold, 68 s for ss_hot and ff_cold together |
| power | 78 s for the four corners |
| rf | 88 s for the four corners |
| trim | 100 s for the four corners |
| headroom | 329 s for the four corners |
| testmode | 1078 s for the four corners, 235 to 280 s of ngspice each |
| startup, 30 mismatch samples at tt | 276 s |
| trim, 10 mismatch samples at tt | 204 s |
| testmode, 30 mismatch samples at tt | about 250 s a sample, 31 runs in all |

The testmode deck is the long one. By hand, with `rusage everything` after each analysis, its 3 us
transient took 214 s of CPU on the merged netlist and 163 s with the PTAT's schematic, with about
85,000 timepoints in each. CI runs the 31 testmode decks of the mismatch row on 8 cores, so that row
grows by about a third. We estimate the whole CI run at about 25 minutes, against 21 before.

## Limits of this cut

The spread of the 27 C current across codes at the process corners comes from I2. Vgs / R2 carries
the nMOS threshold and the core current does not, so at ff I2 is about 6 % below the core and pq
runs high by 13 to 19 times that. At ff_cold every code's 27 C current is 22 to 34 % above tt, and
at ss_hot 16 to 23 % below, a spread across codes of 8.8 and 8.1 % (9.6 and 9.2 % on the
extraction). A CTAT current with less
process spread than a threshold (a Vbe over R, for instance) would remove most of it, but changes
the plan's I2.

The floor is 84 % of the output. The first version of this DAC had a floor of 78 %, which met the
-40 C ratio at tt and ss but gave 0.567 at ff_cold (see `doc/failure_ptat_ff_cold_floor.md`). The
larger floor keeps the span and the step, at the cost of a pq that is a larger difference (supply
change at code 011 1.83 % against 1.77 %) and 20 uA more in the DAC at code 000.

The whole front end starts 1.34 us after the ramp at tt on the extraction (1.13 us on the
schematic), and 1.52 us in the worst of 30 mismatch samples. That is within the 2 us limit but
above the 1 us that the plan budgets. The core loop's settling (about 0.46 us drawn) sets it, and
pq's gain repeats any core error left at the end of the ramp in IB_LNA.

The committed trim table still picks code 011 for every reading. On the new DAC that is +1.74 %/K,
and at tt code 011 still gives the flattest NF, so the table works, but the centre will move once
the LNA is resized.
