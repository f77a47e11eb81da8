# Test outputs leak when off or lose saturation when on

A pfet_01v8_lvt series switch (w=4 l=0.35) on IB_DET leaked 6.5 nA at tt, 27 C, with its gate at
VDD, which is too close to the 10 nA limit before the hot corner. An nfet_01v8_lvt switch alone
leaks nothing, but at ss, 1.62 V, -40 C it has only 0.72 V of gate drive above the 0.9 V IB_TEST pin.
It dropped 0.56 V and left XMtest with 0.03 V of margin and 6.0 uA instead of 7 uA.

Each test output now has a transmission gate of an nfet_01v8_lvt (w=10 l=0.15) and a standard
pfet_01v8 (w=10 l=0.15). The off current is under 1 nA at every corner, and the gate drops 0.15 V at
ss cold.
