# The model gained at -23 dBm at the cold corners

## What failed

At ss_cold and ff_cold the first model's gain at -23 dBm was 5.5 dB and 4.2 dB above its small-signal
gain, while the transistors compress by 3.2 dB and 2.6 dB there.

## Cause

Each stage's nonlinearity was x - c x^3, with c fitted over -40 to -23 dBm. That polynomial has its
peak at x = 1/sqrt(3c) and then falls, so a stage driven past the peak gives less current for more
drive and, inside the follower's own feedback, settles into a wrong state. At the cold corners the
follower clips early (it is 0.9 dB down already at -30 dBm at ss_cold), so -23 dBm drove it past
the peak. The same early clipping pulled c down, since a cubic fitted through a clipped point
underestimates the weak nonlinearity that sets IIP3.

## Fix

The model holds each stage's current at its peak value beyond x = 1/sqrt(3c), which is continuous
in value and slope. Each stage's c is fitted only over the levels at which that stage is within 1 dB
of its small-signal gain, and always over the three lowest levels (-40, -35 and -30 dBm).
