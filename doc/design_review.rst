Design review
=============

The plan was read before any design work, and each fault below was shown on a worked case from the
plan's own figures. No limit was eased. Every covering run is still to be built, so each one stands
in ``signoff/pending`` until it exists.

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
     - Both DC blocks are 100 pF in the package model, and Rb is sized near 2 to 5 kohm for start-up
       and noise together.
     - startup at every corner; 1 nF and 16 nF blocks once outside CI (a crossing, pending)
   * - R2
     - Blending the PTAT current with a flatter one cannot make it steeper than the core.
     - high
     - The DAC forms (1 + k) I_core - k I2 with I2 = Vgs / R falling with temperature.
     - ``make slope`` at tt, ss and ff (pending)
   * - R3
     - The follower's body effect gives about -7.8 dB, and a high-Q tank detunes with the MIM spread.
     - medium
     - The buffer loss is budgeted at -7.8 dB and the tank is loaded to Q near 4.
     - rf prints buf_gain_db; rf at ss_hot with cap high (pending)
   * - R4
     - At ss, 1.62 V, 85 C and code 011 the output sink leaves saturation.
     - medium
     - That crossing sizes M4 for 0.15 V of headroom.
     - an operating point at that crossing (a crossing, pending)
   * - R5
     - A transmission gate at ss, 1.62 V, -40 C does not pass a mid-rail hold node.
     - high
     - The hold node stays at or below 0.45 V and passes an nMOS switch.
     - testmode at ss_cold and ss_hot prints hold_dc_v (pending)
   * - R6
     - The 27 C PTAT reading moves with mobility about as much as with mismatch, so the table can
       pick the wrong code.
     - high
     - ``make trim-table`` reports whether neighbouring entries are 3 sigma apart and merges them
       where they are not.
     - trim mismatch samples (pending)
   * - R7
     - A slow die at code 011 keeps about half its current at -40 C and loses gain.
     - medium-high
     - An unsteered floor keeps at least 0.6 of the 27 C current at -40 C.
     - rf at ss, 1.62 V, -40 C with codes 011 and 100 (a crossing, pending)
   * - B1
     - Power at tt is 15.8 mW against 18 mW. Hot at code 011 and 1.62 V it rises to about 23 mW,
       which no row bounds.
     - passed
     - none needed, the hot figure goes in the datasheet
     - power at tt (pending)
   * - B2
     - S21 near 19 dB at tt from Gm near 33 mS, a 330 ohm tank and a 0.41 buffer.
     - passed
     - none needed
     - rf at tt (pending)
   * - B3
     - NF near 1.5 to 1.7 dB at tt against a 2.0 dB budget.
     - passed
     - none needed
     - rf at every corner (pending)
   * - B4
     - At -20 dBm input the follower's load current exceeds its bias, so the follower sets IIP3.
     - medium, stretch only
     - Raise the follower current within the power margin or lower Rp if the sweep falls short.
     - iip3 sweep and the model's iip3 row (pending)
   * - S1
     - A resistorless I_core against I2 = Vgs / R balances only on a typical die. Slow MOS with low
       resistors leaves about 0.55 of the nominal current, and IB_TEST cannot see it.
     - high
     - Make I_core the self-cascode's PTAT voltage across the same poly resistor type as I2, and
       check the DAC at the crossed resistor corners.
     - ``make slope`` at ss with low resistors and ff with high (pending)
   * - S2
     - The start-up row accepts any steady state, including one where I2 stayed at zero.
     - high
     - The startup bench runs with the picked code and fails unless the currents at 30 us are within
       3 % of the operating point that rf uses.
     - startup at every corner (pending)
