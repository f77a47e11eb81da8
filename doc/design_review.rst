Design review
=============

The plan was read before any design work, and each fault below was shown on a worked case from the
plan's own figures. A second reading added S1 and S2. No limit was eased. The last column names the
run that covers each line and what it gave on the schematic. Runs that belong to the corner crossings
are not made yet and stand in ``signoff/pending`` under ``crossings`` or ``mismatch_rows``.

.. list-table::
   :header-rows: 1

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run that covers it
   * - R1
     - The gate bias resistor charges the input DC block, so a large block makes start-up take
       microseconds to milliseconds.
     - high
     - Both DC blocks are 100 pF in the package model. Rb is 2.4 kohm, chosen for start-up and
       noise together (about 0.1 dB of NF).
     - startup at every corner in ``signoff run`` (worst 0.16 us, ss_cold). The 1 nF and 16 nF blocks
       are a crossing, not run yet.
   * - R2
     - Blending the PTAT current with a flatter one cannot make it steeper than the core.
     - high
     - The DAC forms (1 + k) I_core - k I2 with I2 = Vgs / R falling with temperature.
     - ``make slope``: the core alone is +0.23 %/K, codes 100, 000 and 011 give +0.28, +0.73 and
       +1.05 %/K at tt, and the 27 C current of all eight codes agrees within 0.08 %.
   * - R3
     - The follower's body effect gives about -7.8 dB, and a high-Q tank detunes with the MIM spread.
     - medium
     - The tank is loaded to Q near 4 by Rp. The follower is wide enough that its loss is 5.1 dB at tt.
     - rf prints buf_gain_db (-5.1 dB at tt). rf at ss_hot with cap high gives S21 of 19.8 dB.
   * - R4
     - At ss, 1.62 V, 85 C and code 011 the output sink leaves saturation.
     - medium
     - That crossing sizes M4 for 0.15 V of headroom.
     - ``.venv/bin/python benches/sink_headroom.py``, an operating point at that crossing: Vds 0.54 V,
       Vdsat 0.32 V, so 0.21 V of headroom.
   * - R5
     - A transmission gate at ss, 1.62 V, -40 C does not pass a mid-rail hold node.
     - high
     - The hold node sits at IB_DET times one poly unit, near 0.3 V, and passes an nMOS switch.
     - testmode prints hold_dc_v: 0.20 to 0.29 V at the four corners of ``signoff run``.
   * - R6
     - The 27 C PTAT reading moves with mobility about as much as with mismatch, so the table can
       pick the wrong code.
     - high
     - ``make trim-table`` merges processes whose readings are less than 3 sigma of mismatch apart
       and says so in the table.
     - ``make trim-table``: sigma 0.25 uA from 10 samples, so the transistor corners merge and only
       the resistor corners stand apart. The trim bench's mismatch samples come with the corners.
   * - R7
     - A slow die at code 011 keeps about half its current at -40 C and loses gain.
     - medium-high
     - An unsteered floor keeps at least 0.6 of the 27 C current at -40 C.
     - ``make slope``: the least -40 C to 27 C ratio is 0.62 (ff with high resistors, code 011).
       rf at ss, 1.62 V, -40 C with codes 011 and 100 is a crossing, not run yet.
   * - B1
     - Power at tt is 15.8 mW against 18 mW. Hot at code 011 and 1.62 V it rises to about 23 mW,
       which no row bounds.
     - passed
     - none needed, the hot figure goes in the datasheet
     - power at tt: 16.1 mW with code 011.
   * - B2
     - S21 near 19 dB at tt from Gm near 33 mS, a 330 ohm tank and a 0.41 buffer.
     - passed
     - none needed
     - rf at tt: 21.2 dB.
   * - B3
     - NF near 1.5 to 1.7 dB at tt against a 2.0 dB budget.
     - passed
     - none needed
     - rf at tt gives 3.0 dB, above the 2.0 dB budget but inside the specification's 4.5 dB. M1's
       channel noise is about 30 % of the output noise, twice the plan's share. Worst corner
       3.97 dB at ss_hot.
   * - B4
     - At -20 dBm input the follower's load current exceeds its bias, so the follower sets IIP3.
     - medium, stretch only
     - Raise the follower current within the power margin or lower Rp if the sweep falls short.
     - iip3 sweep and the model's iip3 row, not built yet
   * - S1
     - A resistorless I_core against I2 = Vgs / R balances only on a typical die. Slow MOS with low
       resistors leaves about 0.55 of the nominal current, and IB_TEST cannot see it.
     - high
     - I_core is the PTAT voltage of a weak-inversion pair across res_high_po, the same type as I2's
       resistor, so the resistor corner cancels in their balance and shows in IB_TEST.
     - ``make slope`` at ss with low and ff with high resistors: the codes' 27 C currents spread
       9.3 % and 10.7 %, no worse than ss and ff alone (7.2 %, 8.8 %), from the threshold in I2.
       ``make trim-table`` includes the crossed corners and reads 8.6, 9.8 and 11.6 uA for high,
       nominal and low resistors.
   * - S2
     - The start-up row accepts any steady state, including one where I2 stayed at zero.
     - high
     - The startup bench runs with the picked code and prints 99 us unless the Ls current and the
       rest of the supply current at 30 us are within 3 % of the operating point that rf uses.
     - startup at every corner; the start-up fault of ``signoff run`` fails it at all four corners
       (10.3 and 5.4 us at tt and ss_hot, 99 us where the ramp leaves the bias off while the
       operating point finds it on).
