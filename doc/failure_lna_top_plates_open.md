# MIM top plates left open in the LNA

LVS of the LNA counted 17 capacitors where the schematic has 5, with the top plates of XCcas,
XCbias and XCdec open column by column. There were two causes.

The calls that draw the metal5 plate bars had been cut out of the script during an edit, so only
the generator's own metal4 joins between the rows of each column were left. They are back.

The via stack from metal2 to metal5 that takes IB_CAS onto its spine was 1.2 um tall. Once the
stack procedure insets its cut areas by 0.1 um, the via4 area is smaller than Magic's smallest
via4 contact, and Magic paints nothing there. DRC stays clean, since there is no cut to check, so
only LVS shows it. The stack is now 1.6 um tall, and every stack that reaches metal5 is at least
that size.
