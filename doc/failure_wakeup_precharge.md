# Wake-up after a power-down

## What failed

The wakeup row (M1's current within 1 % of its final value at most 2 us after PD falls, from RFIN
at 0 V) holds at ff_cold only. With the circuit as committed, on the extraction (`signoff sim
signoff/bukaro.toml wakeup --corner C`):

| corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| wake-up (us) | 2.07 | 3.14 | 3.73 | 1.55 |

The design assumed that the mirror's 100 uA charges the 100 pF DC block and the 10 pF on IB_LNA to
0.6 V in about 0.7 us. The gate actually sits at 0.85 V at tt and 0.86 V at ss_cold, where the
mirror gives less current, and the current only arrives once the PTAT has come back from a state
in which every node was at a rail.

## Cause

Three delays add up, read from the waveforms of the wakeup bench at tt and ss_cold:

- The PTAT's outputs hang on po, and the DAC's sources on pi2. Both diodes start from VDD and fall
  on their own 10 uA into several pF, which took about 1 us before IB_LNA carried any current.
- With the mirror's current, RFIN takes another microsecond or more to reach its bias, and it then
  closes in on the diode's voltage with a time constant of 110 pF against the diode's 1/gm.
- The pulse ends when late reaches the threshold of XMlate_n and XMlate_p. That threshold cannot
  rise above VDD less a pMOS threshold, near 0.9 V at ss_cold, so the pulse is about 1.9 us long
  there. Whatever RFIN still lacks then comes through Rb (2.4 kohm against 100 pF).

## What was tried

Every figure is from the wakeup bench at the corner named, on the schematic (sch) or the extraction (ext).

| attempt | tt | ss_cold |
|---|---|---|
| switch from IB_LNA to RFIN alone, pulse about 1.2 us (sch) | 3.30 | |
| po joined to pb during the pulse (sch) | 2.86 | 3.24 |
| po and pi2 joined to pb while late is low (ext) | 2.72 | 3.66 |
| pq joined to pb as well (sch) | 4.86 | 5.55 |
| po and pi2 joined to pb until early, one delay MIM unit (ext) | 2.54 | 3.80 |
| the same with a boost of about 200 uA from VDD into IB_LNA until early (ext) | 2.72 | 3.86 |
| the same without the boost, a 4 um precharge switch and a later end of the pulse (ext, committed) | 2.07 | 3.73 |

Joining pq to pb upset the core, because the DAC's sinks then pull on pb. The boost charged RFIN in
under a microsecond at tt but overshot to 1.02 V at ss_cold, and the diode did not bring it back
before the pulse ended. Letting the delay capacitor sit on VSS made the one-shot fire during a
power-up ramp as well, which moved start-up at ss_cold from 0.67 to 1.40 us. Its top plate is on
VDD now, and start-up at ss_cold is 0.87 us (1.36 us at tt, against 1.34 before the change).

## Fix

None in this cut, so the row stays failing. A fix needs more charge current than the mirror's
100 uA, cut off before RFIN passes the diode's voltage at every corner, and a pulse whose end does
not depend on a pMOS threshold at 1.62 V, for example a second time constant for early and a longer
one for the pulse. The standby rows hold.
