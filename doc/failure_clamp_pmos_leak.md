# Rail clamp leakage at ff, 85 C

The first clamp used pfet_01v8 at L = 0.15 um in its inverter chain. Its leakage at ff, 1.98 V and
85 C was 2.04 uA, almost half of the macro's 5 uA standby limit there, where about 0.12 uA had been
expected from the 3000 um clamp nMOS.

The off pMOS of the last stage (60 um) was the cause. The kit's pfet_01v8 leaks about 26 nA/um at
L = 0.15 um there and 0.1 pA/um at L = 0.35 um. Every pMOS of the chain is now at L = 0.35 um, and
the last stage is 100 um wide to keep its drive. The clamp leaks 48 nA at that corner on the
schematic.
