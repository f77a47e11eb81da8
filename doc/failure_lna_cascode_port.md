# Cascode stack not fed

## What failed

With the cascode gate stack added, rf at tt gave S21 of -44 dB and an NF of 56 dB, and the start-up
bench printed 99 us. An operating point showed IB_CAS at the supply and M2's gate at 0 V.

## Cause

The stack inside bukaro_lna was written on a net called VCAS, while the port that the PTAT block
feeds was called IB_CAS. The two were never joined, so the PTAT's 10 uA had nowhere to go and M2 and
its replica were off.

## Fix

The stack, M2's gate, XMcasrep's gate and the decoupling now sit on the port IB_CAS itself. M2's gate
settles near 1.13 V at tt and M1's drain near 0.33 V.
