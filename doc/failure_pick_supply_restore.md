# The trim pick left the supply at 1.8 V

## What failed

In the first version of the pick the measurement after it ran at 1.8 V at every corner. A small
deck with a resistor divider showed it: after the pick at 1.8 V and the return to the corner, the
divider still read 1.8 V of supply at a corner of 1.62 V.

## Cause

The pick saved the corner's supply in a `.csparam` vector. ngspice evaluates `.csparam` again at
every `reset`, so after `alterparam vdd = 1.8` and `reset` the vector already held 1.8 V.

## Fix

`benches/trim_pick.inc` copies the corner's supply, test select and meter setting into control
variables (`set keep_vdd = $&corner_vdd`) before it changes anything, and restores them from those
variables.
