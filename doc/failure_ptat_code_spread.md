# 27 C current moves with the code because the sign bit steered the other way

In the first DAC, bits 0 and 1 added core current and removed I2, while TRIM2 (weight -4) added I2
and removed core current. The nMOS sinks ran about 3 % high from their larger drain voltage, and the
pMOS copies of the core differed by a similar amount. These errors add in bits 0 and 1 and subtract
in bit 2, so no value of R2 can cancel both. At tt, with 4-finger steps, code 100 sat 3.6 % above code 000 and code 011 1.8 % above it.

TRIM2 is now inverted before it steers, so all three bits add core current and remove I2, and the
code becomes 0 to 7 equal steps above code 100. A single R2 value then cancels the mirror error for
every code. The fixed branches got always-on switches that match the drop of the switched ones. The
27 C spread over all eight codes at tt is now 0.08 %.
