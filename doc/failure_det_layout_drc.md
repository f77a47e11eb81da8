# First DRC run of the drawn detector

## What failed

The first `signoff run signoff/bukaro_core.toml --only drc,lvs` of `layout/bukaro_det.tcl` passed LVS
and failed DRC in both decks:

| rule | where | count |
|---|---|---|
| mcon.2 (mcon spacing), met1.1 (metal1 width) | corners of the two resistor arrays' rings | 16 and 4 (Magic) |
| met1.2 (metal1 spacing) | left side of the stacked pull-down rings | 18 (Magic) |
| capm.11, capm.2b_a (MIM to unrelated metal3) | the metal3 pad under the GATE via stack beside XCc | 10 (Magic), 1 (KLayout) |

## Cause

The resistor arrays asked the generator for contacts on all four sides of their guard rings. The
generator then puts the side and end contacts of a corner too close together, with a sliver of
metal1 between them. The pull-down devices are stacked so that each shares its ring's top and bottom
with its neighbours, and their metal1 sides end short of the shared edge, leaving a notch of less
than 0.14 um. The via stack that brings GATE to the top plate of XCc had its metal3 pad 0.72 um
from the MIM and 0.52 um from its bottom plate, where the rules ask 1.34 um and 1.2 um.

## Fix

The resistor rings have contacts on their top and bottom only, and the VSS drops to the rail leave
from the bottom side. The script draws the pull-down rings' left metal1 side as one piece. The GATE
via stack moved to 7.6 um west of the centre of XCc. The next run passed DRC and LVS.
