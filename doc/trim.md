# Production trim

At 27 C and 1.8 V the tester holds ATB at 0.9 V with TSEL = 0 and reads IB_TEST, a 10 uA copy of the
PTAT core that no code changes. The reading carries the poly resistor corner (I_core is a PTAT
voltage across res_high_po) and a little of the transistor corner. The tester looks the reading up
in `data/trim_thresholds.spice` and sets TRIM2..0.

`make trim-table` (`tools/trim_table.py`) writes that table. For each process it reads IB_TEST and
then runs .noise at 401.635 MHz at six temperatures from -40 to 85 C for all eight codes, at 1.8 V
on the whole front end with the package. The processes are tt, ss, ff, sf and fs with nominal
passives, and the crossings tt, ss and ff with high and with low resistors. Ten mismatch samples at
tt give the sigma of the reading. Readings closer than 3 sigma share one code, the one whose worse
NF spread over the group is least. The file lists every process's reading and spreads.

## Table

From the run of `make trim-table` that wrote the committed table (schematic, self-cascode PTAT,
Ctot near 2.7 pF). Before trim means code 000.

| process | reading (uA) | spread at 100 (dB) | spread before trim (dB) | spread at 011 (dB) | code picked |
|---|---|---|---|---|---|
| tt | 9.938 | 0.99 | 0.92 | 0.90 | 011 |
| ss | 10.063 | 0.98 | 0.93 | 0.91 | 011 |
| ff | 9.814 | 1.05 | 0.92 | 0.87 | 011 |
| sf | 9.863 | 0.97 | 0.90 | 0.89 | 011 |
| fs | 10.023 | 1.07 | 0.96 | 0.91 | 011 |
| tt, high resistors | 8.532 | 1.03 | 0.94 | 0.89 | 011 |
| ss, high resistors | 8.636 | 1.01 | 0.94 | 0.91 | 011 |
| ff, high resistors | 8.427 | 1.11 | 0.95 | 0.88 | 011 |
| tt, low resistors | 12.041 | 0.97 | 0.92 | 0.91 | 010 |
| ss, low resistors | 12.200 | 0.97 | 0.93 | 0.93 | 010 |
| ff, low resistors | 11.885 | 1.01 | 0.92 | 0.89 | 010 |

The sigma of the reading is 0.22 uA from ten mismatch samples, so the readings fall into three
groups (high, nominal and low resistors) and the transistor corners cannot be told apart. The low
resistor group shares code 010, where its worst member, ss with low resistors, is flattest. The
other two groups take 011.

## Why the trim buys little

The NF spread moves by only about 0.1 dB over all eight codes. It falls steadily toward the
steepest code and has no minimum inside the range, so code 000 cannot be made the flattest code by
moving the centre within what the DAC can reach. The noise split at tt with code 011 shows why
(`make noise CORNER=tt VDD=1.8 TEMP=-40`, then `TEMP=85`, schematic). In noise factor units above
one, the terms go from -40 to 85 C as follows:

| term | -40 C | 85 C |
|---|---|---|
| Lg's loss | 0.20 | 0.40 |
| M1 | 0.13 | 0.19 |
| Rb | 0.12 | 0.18 |
| buffer | 0.04 | 0.05 |
| NF | 1.81 dB | 2.70 dB |

Lg's loss grows as T R(T) and Rb's noise as T, and no bias current changes either. With M1's term
held exactly flat the spread would still be near 0.74 dB. The trim only acts on M1's term, which the
steepest code already holds to a rise of 0.06.

The aim for the spread after trim was 0.6 dB at every process corner. It is not met. The best
figure is 0.87 to 0.93 dB on the committed design, against the specification's 1.2 dB. Three
attempts were made:

| attempt | change | spread at tt after trim | cost |
|---|---|---|---|
| 1 | first cut, DAC up to +1.05 %/K, Ctot near 5.5 pF | 0.85 dB | NF 3.0 dB at tt |
| 2 | DAC up to +1.74 %/K (self-cascode PTAT), Ctot near 2.7 pF | 0.90 dB | NF 2.25 dB at tt |
| 3 | the same DAC with Ctot near 3.7 pF (3 pF of Cex), then 4.7 pF | 0.83, then 0.82 dB | NF 2.43, then 2.78 dB, and S21 of 14.5 dB at tt with 4 pF |

Attempt 3 came from scratch runs of `signoff sim signoff/bukaro.toml rf` with the input re-matched
and the trim table's `process_record` for tt. We kept Ctot near 2.7 pF, because the 0.07 dB of
spread that a larger Ctot buys costs 0.2 dB of NF at every corner, and the spread is inside the
specification's 1.2 dB with 0.27 dB to spare.
