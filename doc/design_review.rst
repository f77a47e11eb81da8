Design review
=============

The plan was read before any design work, and each fault below was shown on a worked case from the
plan's own figures. A second reading added S1 and S2. No limit was eased. The last column names the
run that covers each line and what it gave on the schematic. The crossings (R1, R7, fast and hot at
1.62 V, passives against transistors) were run once with ``make crossings`` and are recorded in
``doc/crossings.md``; the mismatch rows run in ``signoff run``.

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
     - startup at every corner in ``signoff run`` (worst 1.34 us, tt, on the extraction).
       ``make crossings``: start-up at ss_cold stays within 2 us up to a 120 pF input DC block and
       misses from 150 pF, and a 1 us supply ramp misses it (``doc/crossings.md``). Both are
       application conditions in the datasheet.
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
       ``make crossings``: rf at ss, 1.62 V, -40 C gives S21 of 18.10 dB with both codes 011 and 100
       (extraction).
   * - B1
     - Power at tt is 15.8 mW against 18 mW. Hot at code 011 and 1.62 V it rises to about 23 mW,
       which no row bounds.
     - passed
     - none needed, the hot figure goes in the datasheet
     - power at tt: 16.1 mW with code 011. ``make datasheet`` tabulates power over supply and
       temperature at tt: 30.2 mW at 85 C and 1.8 V, 33.8 mW at 1.98 V (extraction).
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
     - ``make sweeps`` (two tones on the transistors, extraction): IIP3 -13.2 dBm at tt and -17.1 dBm
       at ss_cold, the worst. The model's iip3 row in ``signoff run``: -13.3 dBm at tt, -17.0 dBm
       at ss_cold (``doc/sweeps.md`` compares them).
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

Review of the first cut
-----------------------

The first cut met every locked row but the model's on the schematic. Its review measured where the
margins were thin, and a second reading of the repairs (D1 to D5) looked for faults between them.
F1 to F5 and D1 to D5 below are those findings, and D6 and D7 came up while the PTAT's
extraction and the model were brought in. The figures in the last column come from
``signoff sim signoff/bukaro.toml BENCH --corner C`` on the committed tree at the time, with the
LNA, buffer and detector extracted (the LNA with M1's gate resistance estimate) and the PTAT on its
schematic, unless a line says otherwise (lines naming ``signoff run`` or the extraction of all four
blocks come from the run that the README names).

.. list-table::
   :header-rows: 1

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run that covers it
   * - F1
     - NF 3.0 dB at tt and 3.97 dB at ss_hot against the plan's 2.0 and 3.5 dB. M1 was 31 % of the
       output noise and Lg 7 %, so Ctot was far past the point where their sum is least. The
       follower took 4.5 mA for S22 of -8 dB at ff_cold, and the sink's diode noise reached RFOUT.
       The trim moved the NF spread by 0.1 dB.
     - high
     - ``make noise`` prints each contributor's share. Ctot near 2.7 pF, M1 at 5 mA, the follower at
       3 mA with an RC-filtered sink mirror, Rp lowered to keep S21 near 19 dB. NF 2.0 dB at tt and a
       0.6 dB spread are not met. ``doc/front_end.md`` and ``doc/trim.md`` give the three attempts
       at each and why they stop there (Lg's loss and Rb at the die temperature).
     - rf: NF 2.45 dB at tt, S22 no worse than -12 dB. trim: spread 0.87 to 0.93 dB after trim at
       every process of ``make trim-table`` (schematic). headroom: 3.2 dB of
       compression at -20 dBm (schematic).
   * - F2
     - IB_LNA moved 14 % and M1's current 30 % from 1.62 to 1.98 V. The core had no self-cascode.
     - high
     - A self-cascode core after figure 8.1 of the thesis named in ``doc/ptat.md``, cascoded DAC
       sinks, and M2's gate on a stack fed by IB_CAS that tracks M1's mirror diode.
     - ptat_supply row: IB_LNA moves at most 1.83 % over the eight codes at tt. startup at tt with
       ``--at vdd=1.62`` and ``1.98``: M1's current moves 2.6 %.
   * - F3
     - The Vgs/R loop of the PTAT had no stability figure.
     - medium
     - A bench steps a small current into each loop of the block.
     - ptat_core_loop and ptat_i2_loop rows: no overshoot at the four corners.
   * - F4
     - Only RFIN had a pad capacitance.
     - medium
     - LSRC, LTANK and RFOUT have 0.2 pF each in ``benches/package.spice``.
     - every bench
   * - F5
     - The PTAT and detector harnesses read the kit from a fixed install path.
     - low
     - Block benches run through ``signoff sim``; crossings that no corner covers read ``$PDK_ROOT``.
     - ``make slope``, ``make crossings``, ``benches/detector/corners.py``
   * - D1
     - Halving Ctot raises Rb's noise share unless Rb rises, and Rb (100 pF + Ctot) sets start-up.
     - high
     - Rb is 2.4 kohm, about 12 % of the output noise at tt. A switch around Rb did not shorten
       start-up, because IB_LNA itself moves until the ramp ends (``doc/failure_rb_startup_switch.md``),
       and the drawn PTAT starts later still (``doc/failure_startup_drawn_ptat.md``).
     - startup on the extraction of all four blocks: 1.34 us at tt, the worst corner, 0.67 us at
       ss_cold with the start-up pull-ups at l = 10. ``make crossings``: input DC blocks above
       120 pF miss start-up (``doc/crossings.md``).
   * - D2
     - Once a block is drawn, a fault patched into its schematic only changes the LVS reference.
     - high
     - The start-up fault wires the injector's drain to VSS in the PTAT's schematic and layout script
       alike, with ``build = "make layout"``, so LVS still matches and an extraction carries it.
     - the start-up fault of ``signoff run signoff/bukaro.toml``, now built with
       ``make layout ptat-merged`` since the rows simulate the PTAT's merged extraction. The model
       fault draws Rp in generic poly in the LNA's schematic and layout script alike and is built
       with ``make gate-estimate``; model_s21 fails with it.
   * - D3
     - The DAC's steered current is a small difference, so any core error grows in IB_LNA, and the
       sinks sat at a node that follows VDD.
     - high
     - Cascoded sinks, and the supply budget taken over every code.
     - ptat_supply row: 1.83 % at code 011, the steepest.
   * - D4
     - The kit's nfet cards carry no gate resistance, and a capacitance-only extraction drops M1's.
     - medium-high
     - M1's gate is contacted at both ends of every finger. The remaining 4.0 ohm, estimated from the
       drawn geometry, is added to the LNA's extraction by ``layout/gate_estimate.py``
       (``make gate-estimate``).
     - rf on the extraction with the estimate: NF 2.45 dB at tt; the 4 ohm cost 0.05 dB on the
       schematic.
   * - D5
     - Cutting the follower's current for S22 brings its clipping lower.
     - medium, stretch rows
     - The follower runs 3 mA, chosen for S22 at ff_cold within the power limit. The cubic term of
       the model is to be fitted from a large-signal run.
     - headroom bench: 19.3 dB small-signal gain, 16.2 dB at -20 dBm (schematic). ``make sweeps``:
       IIP3 of at least -17.1 dBm at every corner (extraction), above the -20 dBm stretch row; the
       model's cubic terms are fitted per stage from a large-signal run (``doc/model.md``).
   * - D6
     - Magic writes every finger of the PTAT as a transistor of its own (1249 against 91 in the
       schematic), and a testmode run on that netlist took 20 min 42 s.
     - high, for CI
     - ``layout/merge_fingers.py`` (``make ptat-merged``) merges parallel fingers into one instance
       with ``m`` and ``mult``, keeping every extracted capacitor
       (``doc/failure_ptat_extraction_runtime.md``).
     - testmode at tt gives the same step, S21 and detector error on both netlists; every row of
       ``signoff run`` now simulates the PTAT's extraction.
   * - D7
     - The model's fitted path from RFOUT back into LTANK acts as a negative capacitance through the
       follower, and under the Rp fault the model diverged in its two-tone transient.
     - medium
     - That path is fitted as a share of the tank's own admittance, at most all of it
       (``doc/failure_model_unstable_fit.md``).
     - the model fault of ``signoff run``; the normal fits are unchanged at the four corners.

Review of the pads, ESD and power-down
--------------------------------------

Before the pads, the clamp and the PD pin were added, the plan for them was read once more, and a
review of main found three gaps of its own (G0 to G2). E2, E3, E6 and E7 are the plan's findings
that this step carries. The figures in the last column come from ``signoff run signoff/bukaro.toml``
and ``signoff run signoff/bukaro_core.toml`` on the run that the README names, every leaf simulated
from its extraction, unless a line names another command.

.. list-table::
   :header-rows: 1

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run that covers it
   * - G0
     - ``make sim`` on a fresh clone stopped with no figures, because it depended on the Python
       set-up only while the rows simulate the extraction. ``noise``, ``trim`` and ``testmode`` had
       the same gap, and ``make noise`` also looked for M1 by its schematic name.
     - high
     - Every target that simulates the front end depends on the extraction, the merged netlists and
       the compiled model. The noise split finds M1 by its gate net.
     - ``.ci/run`` runs ``make sim CORNER=ss VDD=1.62 TEMP=85`` on its clean checkout before
       ``make test``.
   * - G1
     - CI took 2076 and 2229 s against its 30-minute aim. The LNA was simulated finger by finger and
       testmode ran 34 transients at ``reltol=1e-5``.
     - medium, for CI
     - The LNA's and the clamp's fingers and MIM units are merged as the PTAT's are
       (``doc/layout.md``), and testmode runs at ``reltol=1e-4`` with a 70 ps step cap
       (``doc/failure_det_reltol.md``). The detector error moves by at most 0.014 dB.
     - ``.ci/run`` on a fresh clone of 1815b87: 1339 s, with the pads, ESD and power-down rows in
       it (1498 s for a6243a8 with other runs sharing the machine).
   * - G2
     - A 1 us supply ramp gives start-up 3.70 us after the ramp at ss_cold, and a 1 nF input DC
       block does not settle within 20 us, so the datasheet must ask for a 10 us ramp and a block of
       120 pF or less.
     - medium, application
     - Not fixed in the blocks. Eight schematic attempts (``doc/failure_powerup_precharge.md``)
       added a supply detector that fires the one-shot at power-up and an OTA that drives RFIN. The
       best met the 1 us ramp on the schematic and is not drawn; none settled a 1 nF block within
       2 us. The aims stand in ``signoff/pending``.
     - ``make crossings`` (``doc/crossings.md``): 3.67 us after a 1 us ramp at ss_cold, and no
       start-up within 20 us with a 1 nF block. Schematic, best attempt: 1.05 to 1.70 us after a
       1 us ramp, 7.7 us with 1 nF at ss_cold.
   * - E2
     - The kit's diode cards divide rs by the area, so a 2 kV rating on an RF pin needs about 0.8 pF
       of diodes. The kit's combined cards also give rs in ohm m^2 while the area is in um^2, so as
       loaded the diodes have no series resistance at all.
     - high
     - RF pins are rated 1 kV with about 420 fF of pad and diodes, static pins 2 kV. Every pad diode
       carries rs at the cards' 600 and 981 ohm um^2 (``doc/failure_pad_diode_rs.md``). Lg and Ls
       were checked against the drawn pads and kept.
     - esd_rfin at most 4.49 V (ss_cold) and esd_trim at most 4.09 V (tt) against 5 V; pad_rf_cap
       421 fF at tt and 437 fF at ss_cold in the core configuration; NF 2.49 dB and S11 -25.8 dB at
       tt with the drawn pads.
   * - E3
     - After a long power-down the input DC block is empty, and recharging it through Rb takes about
       2.3 us at tt.
     - high
     - A one-shot from PD's falling edge closes a switch from the LNA's mirror diode to RFIN, and
       the PTAT's diodes po and pi2 are joined to pb while it recovers. The row is still missed at
       three corners (``doc/failure_wakeup_precharge.md``, with every attempt). A drawn candidate
       with an amplifier on RFIN (``doc/wakeup_amplifier.patch``) is not merged.
     - wakeup at every corner: 2.07 us at tt, 3.14 at ss_hot, 3.81 at ss_cold and 1.55 at
       ff_cold, listed in ``signoff/pending``. The candidate's extraction: 1.62, 2.14, 2.51 and
       1.01 us.
   * - E6
     - A PD pull-down made as a mirror of the PTAT vanishes when PD turns the PTAT off, so an open PD
       pin that starts high would hold the macro off for good.
     - high
     - PD's pull-down is ten 0.55/20 um nMOS in series with their gates at VDD, as TSEL's.
     - every locked row runs with PD driven low by the tester; standby after a ramp with PD high.
   * - E7
     - At ff, 85 C and 1.98 V the PTAT's off output stacks leak tens of nA into the LNA's 1:50
       mirror, which M1 returns as microamps.
     - medium
     - PD pulls IB_LNA, IB_BUF, IB_CAS and IB_MIX to VSS, along with the PTAT's own nodes.
     - standby 0.014 uA at tt and standby_hot 0.30 uA at ff, 1.98 V, 85 C; the planted fault that
       leaves the core running at PD = 1 fails standby.
