# Port 1's noise temperature

## What failed

The first rf runs gave a noise figure about 0.4 dB above the sum of the noise contributions. Port 1's
resistor carried `temp=16.85`, meant as 290 K, and its noise density came out as that of 317 K at every
circuit temperature.

## Cause

ngspice 45 adds TNOM (27 C) to a resistor's instance `temp` when it computes the resistor's thermal
noise, so `temp=16.85` acts as 43.85 C. A 50 ohm resistor alone behind a noiseless load showed it
(`inoise_spectrum` of 0.936 nV/rtHz against 0.895 nV/rtHz for 290 K).

## Fix

`benches/package.spice` gives port 1's resistor `temp=-10.15`, which is 290 K with the default TNOM.
`tests/test_port_noise.py` takes that line from the package model and checks, at -40, 27 and 85 C,
that its noise is that of 290 K within 0.5 K, so a change of ngspice or of TNOM shows up in CI.
