# RF pad over its capacitance budget

The first drawn RF pad (pd2nw 13.8 x 13.8 um, pw2nd 13.2 x 13.2 um) measured 459 fF at tt and 476 fF
at ss_cold on its extraction, against at most 450 fF. The schematic's diodes alone were 384 fF,
and the extraction added 75 fF: 44 fF of pad to shield and the rest from the via stacks, which
covered the diodes up to 0.5 um from their rings.

The stacks over the diodes are now 6 x 6 um and the metal5 down to them 6.4 um wide, which took
15 fF off. Both diodes were then trimmed by about 6 % in area (13.4 and 12.8 um), which gives
437 fF at ss_cold. By the cards' rs this adds about 0.2 V to the negative peak at RFIN (0.36 ohm more
at 0.61 A).
