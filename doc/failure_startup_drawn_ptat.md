# Start-up at ss_cold with the PTAT drawn

## What failed

With the LNA, buffer and detector drawn and Rb at 3.4 kohm, start-up at ss_cold was 1.56 us. Once the
PTAT block was drawn too, it became 2.41 us against the 2 us limit (`signoff sim signoff/bukaro.toml
startup --corner ss_cold --samples 0`).

## Cause

Every node inside the PTAT had settled within 0.1 mV by 11 us. IB_LNA was still 20 mV low at the end
of the ramp and RFIN 87 mV low, because the drawn block reaches its full current later in the ramp
(IB_LNA at 9 us was 0.58 V against 0.83 V with the schematic PTAT). RFIN then charges the 100 pF DC
block through Rb, and its charging current is taken from the 100 uA that sets IB_LNA, so the mirror
node sags until RFIN has caught up.

## Fix

Rb is 2.4 kohm (w=0.69, l=4) in the schematic and the layout script. Start-up at ss_cold is 1.78 us
with every block drawn, for about 0.15 dB of NF at tt. Starting the PTAT earlier in the ramp would
let Rb rise again.

## Later

The PTAT's later start came from wiring on its start-up nodes (66 fF on st and 36 fF on pull in the
extraction), which the 0.5 uA pull-up charged slowly. The pull-ups are now l = 10 um instead of 20,
near 1.1 uA, in the schematic and the layout script. With every block extracted, start-up at ss_cold
is 0.67 us and the worst corner is tt at 1.34 us (`signoff run signoff/bukaro.toml`, the run that
the README names). Rb stays at 2.4 kohm; raising it again was not tried.
