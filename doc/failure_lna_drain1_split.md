# drain1 drawn as 33 separate nodes

The first LVS of the LNA found 69 transistors and 58 nets where the schematic has 5 and 11. Each
metal2 strap joined one drain strip of M1 to the source strip of M2 above it, and nothing joined
the straps to each other, so the layout held 32 small cascodes in parallel instead of one drain1.
The circuit would have worked much the same, but it was not the schematic.

The fix is a metal2 bar across the gap between M1 and M2, 1.5 um tall, where only the drain1
straps run. It also lowers drain1's resistance, for about 10 fF more on drain1.
