# The first model fit left out M1's body effect and the supply couplings

## What failed

The first fit of the core's admittance matrix had M1 as a single gm from gate-source voltage to
drain current. Its worst entry missed by 13 % over the fit's sweep, and the model's S21 at tt was
0.05 dB under the transistors', with S11 at -28.3 dB against -26.1 dB.

## Cause

M1's source is the LSRC pin and its body is VSS. A change of the source voltage therefore acts through
gm + gmb (75 mS at tt), while the gate acts through gm alone (60 mS). With one gm the fit could match
either the gate's column or the source's column, not both.

Once gmb was in, the rest of the error came from couplings that the drawn core has through its shared
supply bond wires: the tank pulls on M1's gate and source, and the follower's load current pulls on
the tank. Putting the measured values of the tank's two entries into the fitted matrix moved S21 by
+0.14 dB and -0.10 dB respectively.

## Fix

`model/bukaro.va` carries gmb on M1's source voltage and three couplings (tank to gate, tank to
source, output to tank), each a conductance and a capacitance. `model/fit.py` fits them with the rest.
At tt the model's S21 is now within 0.004 dB of the transistors' and its S11 within 0.12 dB.
