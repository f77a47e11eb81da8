# PTAT core does not fit in 1.62 V with the standard pMOS

The first core used pfet_01v8 for its mirror. At 10 uA a diode-connected pfet_01v8 (w=20 l=2) needs
1.19 V at tt and 1.29 V at ss, -40 C, because its threshold is near 1 V at long channel lengths. The
nMOS diode below it needs another 0.63 to 0.69 V, so the branch needs about 1.9 V at ss cold and
cannot run from 1.62 V.

Every pMOS mirror now uses pfet_01v8_lvt. The same diode needs 0.66 V at tt and 0.85 V at ss cold,
which leaves the core about 0.2 V of spare headroom at 1.62 V. The switches that must leak little
stay standard pfet_01v8.
