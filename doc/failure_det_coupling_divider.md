# Detector gate load and ripple in the first cut

## What failed

The first cut had one follower of 40/0.25 um at the full 10 uA, a 1:1 replica and a 1 pF hold
capacitor. At tt, 27 C a 50 mV tone at RFOUT reached the gate with only 38 mV, the step was 5.3 mV,
and ATB carried 0.59 mV peak to peak of 401.635 MHz ripple, 11 % of the step.

## Cause

In weak inversion at 10 uA the follower needs W/L near 160, so its gate load (overlap and
gate-to-body capacitance) was about 60 fF against the 0.2 pF of XCc. The RF current of the follower
grows with its bias, and 1 pF at 401.635 MHz is about 400 ohm, so much of it reached ATB through
XMatb.

## Fix

The follower is now one 10/0.25 um unit at 2.5 uA, a quarter of the replica's four units, with a
tail of four resistor units. The gate now gets about 90 % of the tone, the step is 7.5 mV, and with
2 pF on HOLD and a 2/0.15 um switch the ATB ripple is 0.08 mV peak to peak, about 1 % of the step.
The output resistance at ATB rose to 10 to 14 kohm, which still settles to 1 % within 0.8 us.
