# Model fit unstable in a transient under the Rp fault

## What failed

The first whole `signoff run signoff/bukaro.toml` with the model planted the Rp fault
(`tests/faults/model_rp_generic_poly.patch`) and ran the model bench at the four corners. At tt the
model's two-tone transient stopped at 421 ns with "Timestep too small", and V(p2) had grown to about
1e285 V by then. The bench exited with an error, so the faults check found no value of model_s21 at
tt and did not count the fault as caught. The AC figures of the same card were sound (S21 0.2 dB).

## Cause

With Rp at 12.7 ohm the tank's admittance is almost all conductance (72.7 mS, with only 0.22 pF
seen at LTANK because the supply bond wire cancels most of Ctank), while the measured path from
RFOUT back into LTANK grew to -2.3 - j5.4 mS. The fit put 1.88 pF into c_reverse and left ctank at
0.18 pF. The reverse path is a controlled source in the model, and through the follower's gain of
about 0.84 it acts as a capacitance of -0.84 c_reverse at LTANK. The node then had about -1.4 pF in
parallel with 72 mS, a pole in the right half plane, which AC analysis does not show.

## Fix

`model/fit.py` fits g_reverse and c_reverse as shares of gtank and ctank, at most all of each
(`REVERSE`). The effective capacitance and conductance at LTANK then stay positive whatever the
follower's gain. At the four corners of the normal design the shares are 0.015 to 0.1, so the bound
does not bind and the fitted values are unchanged (ff_cold gave the same gain_error_db, 0.0338 dB,
before and after). On the faulted tt data the fit reaches the same misfit with ctank and c_reverse
at 1.87 pF each, and the transient of that card runs to its end with V(p2) below 2.1 mV.
