# Schematic sizes that the PDK's generators cannot draw

Two devices of the schematics could not be drawn as sized. The MIM generator clamps w and l to
30 um, so the buffer's 2 pF XCfilt of 31.62 um came out as 1.8 pF. The res_generic_po generator
refuses l under 1.65 um, so XRdamp (w = 4, l = 0.8 um) came out at l = 1.65 um and twice the
resistance. The generators only print a message, so the layout would have failed LVS on size.

XCfilt is now two 22.36 um units in parallel, the same 1000 um2 of plate. XRdamp is now w = 8.25,
l = 1.65 um, the same 0.2 squares and 9.7 ohm at tt.
