# PTAT bias block (bukaro_ptat)

The block makes a current that rises with temperature at a slope set by a 3-bit code. It feeds
100 uA to the LNA's bias diode (IB_LNA) and the buffer's sink diode (IB_BUF), and a 10 uA copy of
its core to the detector (IB_DET) or the tester (IB_TEST). The netlist is
`blocks/bukaro_ptat.spice`.

## How it works

The core is a self-biased PTAT loop. XMN1 and XMN2 run in weak inversion with a width ratio of 8,
and the 1:1 pMOS mirror XMP1/XMP2 forces equal currents, so XR1 carries their Vgs difference. That
gives I_core = 10 uA at 27 C with a slope of +0.23 %/K (the ideal PTAT 0.33 %/K, less moderate
inversion and the poly's +0.05 %/K).

A second current I2 = Vgs / R2 falls with temperature. XMsense gets 0.5 uA from the core and sits
deep in weak inversion, so its Vgs falls about 1 mV/K. The follower XMfollow puts that Vgs on XR2,
and XMPd carries I2 (10 uA at 27 C, -0.27 %/K). I2 is biased from the running core, so it has no
zero state of its own. XR1 and XR2 are the same poly (res_high_po, w=1.41), so the resistor corner
cancels in the ratio of the two currents.

The slope DAC forms (1 + k) I_core - k I2 at node pq. nMOS sinks copy I_core and pMOS sources copy
I2, and the pq diode takes the difference. Every code step adds 6 uA of I_core and 6 uA of I2, so
the 27 C current does not move while the slope does. TRIM2 is inverted before it steers, which turns
the two's complement code into 0 to 7 equal steps above code 100 and makes every branch steer the
same way. The step is the size of XMsink0/XMsource0 (6 fingers), and the centre is set by XMsource
and XMsink. The comment above them in the netlist says how to change them.

Each output is two pMOS in parallel. The floor device copies 81 uA of I_core, unsteered. The steer
device copies 19 uA from pq at 27 C. When I2 wins in the cold, pq clips at zero and the output falls
back to the floor, so the steep codes steepen the hot side only and every code keeps at least 0.62
of its 27 C current at -40 C.

The start-up is a weak pull-up (XMstartup_pull1/2, about 0.5 uA) against XMstartup_sense, a copy of
XMN1. While the core is off, st is high and XMstartup_inject pulls pb down. Once the core runs,
XMstartup_sense holds st near 0 V and the injector is off. The injector has its own line, so a fault
bench can leave it open by renaming its drain (pb) on that line.

IB_DET and IB_TEST pass through transmission gates of an lvt nMOS and a standard pMOS. The lvt nMOS
passes the low pin at 1.62 V, and the standard pMOS keeps the off leakage under 1 nA. The code pins
have 0.4 to 0.75 uA pull-downs copied from the core, so an open pin reads 0.

The pMOS mirrors are pfet_01v8_lvt, because two diodes with the standard pMOS do not fit in 1.62 V.
Every mirror is built from 1 uA fingers (pMOS w=2 l=2, nMOS w=1 l=2) so that ratios are set by
finger counts.

## Schematic

```
 VDD ──┬───────────┬───────────┬────────────┬──────────────┬─────────────────────┐
     XMP1 ─pb─── XMP2(diode)  XMPc         XMPb 0.5 uA    XMPd(diode) ─pd─      XMlna_floor  (pb)
       │nb         │pb         │nc           │ds            │pd                   XMlna_steer  (pq)
     XMN1(diode) ─ XMN2       XMNc(diode)   XMsense       XMfollow ─g2─ XR2         │
       │           │ns         │             │(gate g2)      │                      IB_LNA
      VSS         XR1         VSS           VSS           (source g2)
                   │
                  VSS
 pq: XMPq(diode) from VDD, sinks XMsink, XMsink0..2 (nc), sources XMsource, XMsource0..2 (pd)
 st: XMstartup_pull1/2 from VDD, XMstartup_sense (gate nb) to VSS, XMstartup_inject (gate st) pulls pb
 IB_BUF as IB_LNA; IB_DET and IB_TEST: 10-finger copies of pb through TSEL transmission gates
```

## Measured figures

All figures are from ngspice 45 with the kit models, one thread per run. `make slope` runs
`python3 benches/ptat/slope.py` (folders in `build/slope/`), and `python3 benches/ptat/check.py`
runs the output and ramp benches at the four sign-off corners (folders in `build/ptat/check/`). The
unit decks `benches/ptat/sweep.sp`, `ramp.sp` and `outputs.sp` also run on their own at tt.

| figure | value | command |
|---|---|---|
| core current, slope at 27 C (tt) | 10.02 uA, +0.233 %/K | `python3 benches/ptat/slope.py` |
| I2, slope at 27 C (tt) | 10.17 uA, -0.272 %/K | `python3 benches/ptat/slope.py` |
| IB_LNA at 27 C, code 000 (tt) | 99.53 uA | `python3 benches/ptat/slope.py` |
| slope at 27 C, codes 100 / 000 / 011 (tt) | 0.281 / 0.733 / 1.048 %/K | `python3 benches/ptat/slope.py` |
| spread of the 27 C current over all 8 codes (tt) | 0.08 % | `python3 benches/ptat/slope.py --all-codes` |
| least -40 C / 27 C ratio, all codes and corners | 0.621 (ff_rhigh, code 011) | `python3 benches/ptat/slope.py --all-codes` |
| 27 C spread of codes 100 to 011, ss / ff | 7.2 / 8.8 % | `python3 benches/ptat/slope.py` |
| 27 C spread of codes 100 to 011, ss_rlow / ff_rhigh | 9.3 / 10.7 % | `python3 benches/ptat/slope.py` |
| least output saturation margin | 0.283 V (ss_hot, code 011, IB_BUF) | `python3 benches/ptat/check.py` |
| latest settling to 1 % after a 10 us ramp | 0.04 us after the ramp | `python3 benches/ptat/check.py` |
| settling with the injector open | tt 15.5 us, ss_hot 5.0 us, cold corners never | `python3 benches/ptat/check.py` |
| IB_DET at TSEL=0, IB_TEST at TSEL=1 | under 1 nA at every corner | `python3 benches/ptat/check.py` |
| code pin pull-down | 0.39 to 0.73 uA | `python3 benches/ptat/check.py` |
| own current at tt, code 100 / 000 / 011 | 49 / 73 / 92 uA | `python3 benches/ptat/check.py` |
| IB_LNA at tt, code 000, 1.62 V / 1.98 V | 93.1 / 106.0 uA | `python3 benches/ptat/check.py` |

The tables that the two scripts print also give every code at every corner. The sign-off corners in
`check.py` are tt (27 C, 1.8 V), ss_hot (ss, res and cap high, 85 C, 1.62 V), ss_cold (the same at
-40 C) and ff_cold (ff, res and cap low, -40 C, 1.98 V).

## Limits of this cut

The spread across codes at the process corners (5 to 11 %) comes from the threshold in Vgs / R2, not
from the resistor, which cancels as intended. The crossed corners are no worse than ss and ff. At ff
the code 100 slope is 0.19 %/K instead of 0.3 %/K.

The core's pMOS mirror sees the supply on one side only, so IB_LNA moves 14 % from 1.62 V to 1.98 V.
The DAC amplifies that, because pq is a small difference of larger currents. Cascoding XMP1 or a
longer core mirror would help. With l=4 on every pMOS mirror the change was still 11 %, so that was
not kept.

Without the injector the core still starts at tt and ss_hot, from leakage, 5 to 16 us after the
ramp. That is far outside the 2 us start-up limit, so the fault stays visible, but a bench that
only checks the currents at 30 us would pass it at tt.
