# PD port and the I2 diode node

## What failed

With the new port PD added to `bukaro_ptat`, the first standby and wakeup runs on the schematic
showed the PTAT in a wrong state at PD=0. IB_LNA's steered part was gone (pq at 1.77 V at tt), g2
sat at 13 mV and ds at VDD, so I2 was near zero, and M1 carried 4.6 mA instead of 5.5 mA.

## Cause

SPICE names are not case-sensitive. The I2 diode's gate node was called `pd`, so the new port `PD`
and that node became one net, and the tester's PD source held the I2 mirror at 0 V (or at VDD at
PD=1, which hid the fault in standby).

## Fix

The internal node is renamed `pi2` in `blocks/bukaro_ptat.spice`, in `layout/bukaro_ptat.tcl` and in
`benches/ptat/loop.sp`. With the rename, M1 carries 5.54 mA at tt in the wakeup bench, as before
the change.
