# The cold floor fell below 0.6 at ff_cold

With the floor at 78 % of each output and the steered part at 22 %, every code kept 0.64 of its 27 C
current at -40 C at tt and 0.66 at ss_hot, but only 0.567 (code 011) at ff_cold, and codes 111 to 011
were below the 0.6 of R7 there (`make slope`, schematic).

The cause is I2. Vgs / R2 carries the nMOS threshold while the core current does not, so at ff I2 is
about 6 % below the core current. pq, a difference of currents 13 to 19 times its own size, then
runs far above its 6 uA at 27 C, and the 27 C current of the steep codes rises 23 to 35 % above tt
while the cold current, which is the floor alone, follows only the core.

We raised the floor to 84 % and cut the steered part to 16 %, with the DAC's step and base grown so
that the slopes stay where they were (0.69, 1.29 and 1.74 %/K for codes 100, 000 and 011 at tt). The
least ratio is now 0.616 at ff_cold and 0.649 over the crossings (`make slope`). The cost is a pq that
is a larger difference, so the supply change at code 011 rose from 1.77 to 1.83 % at tt, and 20 uA
more in the DAC. The spread of the 27 C current across codes at ff and ss (8.8 and 8.1 %) has the same
cause and is not fixed.
