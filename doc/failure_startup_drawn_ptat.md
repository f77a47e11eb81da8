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
