# Pull-down stack in a broken model bin

## What failed

A first TSEL pull-down of four nfet_01v8 at w=0.42, l=20 in series stopped every ss run before the
operating point with `Fatal: Pclm = -0.00432268 is not positive` (model nshort_model.41). The same
devices ran at tt and ff.

## Cause

The kit bins nfet_01v8 by size, and the bin for l from 8 to 20.2 um and w from 0.42 to 0.55 um gets
a negative Pclm once the ss corner parameters are applied. l=19 at w=0.42 fails the same way.

## Fix

The stack uses w=0.55 (the next bin up), which runs at every corner. Ten such devices of l=20 in
series keep the pull-down at 0.74 uA at ff, 1.98 V, -40 C. The netlist
says so above the stack.
