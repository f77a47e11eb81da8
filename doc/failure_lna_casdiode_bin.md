# Cascode stack diode in a bad model bin

## What failed

The first run with the cascode gate stack stopped in BSIM4's parameter check ("u0 at current
temperature is not positive", "Pclm is not positive") before any analysis, at tt.

## Cause

XMcasdiode was drawn at w=0.84 l=0.18, the width that gives M1's current density at 10 uA. That
size falls in a kit bin whose parameters go negative, as w=0.42 at l=20 does in the detector's stack.

## Fix

XMcasdiode is w=1 l=0.18, which runs the stack at 10 uA/um against M1's 15.6 uA/um. XRcas sets
the stack's offset, so the small change of density moves M1's Vds by a few millivolts only.
