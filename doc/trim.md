# Production trim

At 27 C and 1.8 V the tester holds ATB at 0.9 V with TSEL = 0 and reads IB_TEST, a 10 uA copy of the
PTAT core that no code changes. The reading carries the poly resistor corner (I_core is a PTAT
voltage across res_high_po) and a little of the transistor corner. The tester looks the reading up
in `data/trim_thresholds.spice` and sets TRIM2..0.

`make trim-table` (`benches/trim_table.py`) writes that table. For each process it reads IB_TEST and
then runs .noise at 401.635 MHz at six temperatures from -40 to 85 C for all eight codes, at 1.8 V
on the whole front end with the package. The processes are tt, ss, ff, sf and fs with nominal
passives, and the crossings tt, ss and ff with high and with low resistors. Ten mismatch samples at
tt give the sigma of the reading. Readings closer than 3 sigma share one code, the one whose worse
NF spread over the group is least. The file lists every process's reading and spreads.

## First-cut table

From the run of `make trim-table` that wrote the committed table (schematic):

| process | reading (uA) | spread at 000 (dB) | spread at 011 (dB) |
|---|---|---|---|
| tt | 9.836 | 0.95 | 0.85 |
| ss | 9.788 | 0.96 | 0.87 |
| ff | 9.892 | 0.98 | 0.83 |
| tt, high resistors | 8.617 | 1.03 | 0.90 |
| ff, high resistors | 8.670 | 1.07 | 0.87 |
| ss, low resistors | 11.531 | 0.89 | 0.83 |

The sigma of the reading is 0.25 uA, so the readings fall into three groups (high, nominal and low
resistors), and the transistor corners cannot be told apart. Every process has its flattest NF at
code 011, the steepest code, so the table holds 011 throughout. The NF rises with temperature at
every code, because Lg's loss grows as T R(T) and the floor holds the cold current of every code
at the same value. The slope DAC should therefore be recentred so that code 000 is the flattest
setting on a typical die, which leaves codes on both sides for the process groups. That is part of
closing the corners.

## With the second slope DAC

The second PTAT block (`doc/ptat.md`) spans +0.69 to +1.74 %/K at tt instead of +0.28 to +1.05 %/K.
The committed table was kept, since it still maps every reading to code 011. The trim table's own
per-process run, `process_record` of `benches/trim_table.py` called alone for tt, ss and ff, gave
these NF spreads on the new block (schematic):

| process | reading (uA) | spread at 100 (dB) | spread at 000 (dB) | spread at 011 (dB) |
|---|---|---|---|---|
| tt | 9.938 | 1.04 | 0.85 | 0.75 |
| ss | 10.063 | 1.02 | 0.86 | 0.78 |
| ff | 9.814 | 1.13 | 0.86 | 0.73 |

The flattest NF is still at the steepest code, so the centre has to move further up once the LNA
is resized, and `make trim-table` should be rerun after that.
