# Start-up switch around Rb

## What failed

Raising Rb from 2.4 to 8.6 kohm takes its share of the output noise from 9 % to 3 % and NF at tt
from 2.48 to 2.09 dB (Cex 2.5 pF, M1 at 5.5 mA, old PTAT, `signoff sim signoff/bukaro.toml rf` and
`noise` at tt). It also makes the time constant Rb (100 pF + Ctot) about 0.9 us, and start-up then
settles 4.2 us after the end of the supply ramp at ss_cold, against 2 us.

We tried a start-up path around Rb: an nMOS switch (w=4, l=0.15) from IB_LNA to RFIN, turned on by
a weak inverter while the cascode gate stack IB_CAS is still below an nMOS threshold. It gave 4.1 us
at ss_cold and 2.2 us at tt with 5 pF on IB_CAS, and 3.4 and 2.0 us with 10 pF.

## Cause

The switch opens within a microsecond of the PTAT starting, which happens early in the ramp. After
that IB_LNA keeps moving with the supply (the PTAT's outputs move about 14 % over 1.62 to 1.98 V and
more while they are out of saturation), and RFIN follows it only through Rb. The lag left at the end
of the ramp is what takes the 2 to 4 us.

## Fix

Rb is 4.3 kohm without a switch: start-up 1.44 us at ss_cold, Rb 5 % of the output noise and NF
2.25 dB at tt. The switch is not kept. A switch would need to stay on until the supply has stopped
moving, which no node of the block tells.
