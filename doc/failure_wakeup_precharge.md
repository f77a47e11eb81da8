# Wake-up after a power-down

## What failed

The wakeup row (M1's current within 1 % of its final value at most 2 us after PD falls, from RFIN
at 0 V) holds at ff_cold only. With the circuit as committed, on the extraction (`signoff sim
signoff/bukaro.toml wakeup --corner C`):

| corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| wake-up (us) | 2.07 | 3.14 | 3.73 | 1.55 |

The design assumed that the mirror's 100 uA charges the 100 pF DC block and the 10 pF on IB_LNA to
0.6 V in about 0.7 us. The gate actually sits at 0.85 V at tt and 0.86 V at ss_cold, where the
mirror gives less current, and the current only arrives once the PTAT has come back from a state
in which every node was at a rail.

## Cause

Three delays add up, read from the waveforms of the wakeup bench at tt and ss_cold:

- The PTAT's outputs hang on po, and the DAC's sources on pi2. Both diodes start from VDD and fall
  on their own 10 uA into several pF, which took about 1 us before IB_LNA carried any current.
- With the mirror's current, RFIN takes another microsecond or more to reach its bias, and it then
  closes in on the diode's voltage with a time constant of 110 pF against the diode's 1/gm.
- The pulse ends when late reaches the threshold of XMlate_n and XMlate_p. That threshold cannot
  rise above VDD less a pMOS threshold, near 0.9 V at ss_cold, so the pulse is about 1.9 us long
  there. Whatever RFIN still lacks then comes through Rb (2.4 kohm against 100 pF).

## What was tried

Every figure is from the wakeup bench at the corner named, on the schematic (sch) or the extraction (ext).

| attempt | tt | ss_cold |
|---|---|---|
| switch from IB_LNA to RFIN alone, pulse about 1.2 us (sch) | 3.30 | |
| po joined to pb during the pulse (sch) | 2.86 | 3.24 |
| po and pi2 joined to pb while late is low (ext) | 2.72 | 3.66 |
| pq joined to pb as well (sch) | 4.86 | 5.55 |
| po and pi2 joined to pb until early, one delay MIM unit (ext) | 2.54 | 3.80 |
| the same with a boost of about 200 uA from VDD into IB_LNA until early (ext) | 2.72 | 3.86 |
| the same without the boost, a 4 um precharge switch and a later end of the pulse (ext, committed) | 2.07 | 3.73 |
| an nMOS-input amplifier in the LNA comparing RFIN with IB_LNA and driving a 4 um pMOS pull-up from VDD into RFIN, in place of XMprecharge (sch) | 2.52 | 2.95 |
| the same with a pMOS input pair (sch) | 3.21 | 4.25 |
| plus a precharge of IB_CAS, four times its current from po during the pulse into a replica of the stack at four times the conductance (sch) | 2.64 | 2.81 |
| the same with a 0.9 pF delay capacitor (sch) | 2.40 | 2.85 |
| replica resistors drawn as XRcas, 1.8 pF again (sch) | 2.71 | 2.90 |
| boost of twice the current from a plain l=4 pMOS, replica at twice the conductance, footer switch on the amplifier's loads (sch) | 1.89 | 2.25 |
| the same with a 2 um tail and a 3 um reference device (sch, best) | 1.93 | 1.94 |
| nMOS joins of po and pi2 to pb in place of the pMOS ones, 2 um pull-up (sch) | 2.45 | 2.16 |
| transmission-gate joins of po and pi2 to pb, 2 um pull-up (sch) | 1.99 | 2.44 |
| a pulled-down pq or po, 5 to 40 fingers of nc until early (sch) | 1.99 to 2.89 | 1.01 to 3.14 |
| po stiffened during the pulse by a switched copy of its diode and of its sink, 10 or 30 fingers, no cascode on the sink (sch) | 3.10 to 3.60 | 2.76 to 3.11 |
| best amplifier attempt without the join of pi2 to pb (sch) | 2.44 | 3.65 |
| po's diode at 40 uA, joins removed, three cascode stacks on 30 uA, precharge switch from IB_LNA (sch) | 1.51 | 3.64 |
| plus a pMOS-pair amplifier driving a pull-up into RFIN, switch kept (sch) | 1.80 | 4.10 |
| the same without the switch, PRECHARGE from po ready, pq held until then (sch) | 2.83 | 1.26 |
| two-stage amplifier (pMOS pair, pull-up mirrored from a pMOS diode) with a sink on RFIN mirrored from the first stage's load (sch) | 1.10 | 1.69 |
| the same drawn (ext) | 2.69 | 2.93 |
| PRECHARGE's bus line moved beside the code pins, po's gate lane away from pulse_n, two fingers in the ready detector (ext) | 1.62 | 2.51 |

Joining pq to pb upset the core, because the DAC's sinks then pull on pb. The boost charged RFIN in
under a microsecond at tt but overshot to 1.02 V at ss_cold, and the diode did not bring it back
before the pulse ended. Letting the delay capacitor sit on VSS made the one-shot fire during a
power-up ramp as well, which moved start-up at ss_cold from 0.67 to 1.40 us. Its top plate is on
VDD now, and start-up at ss_cold is 0.87 us (1.36 us at tt, against 1.34 before the change).

The amplifier attempts were not drawn, so the committed circuit is unchanged. The best of them met
the row on the schematic at three corners and missed it at ss_hot (`signoff sim signoff/bukaro.toml
wakeup --corner C --samples 0 --schematic`):

| corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| wake-up (us) | 1.93 | 2.07 | 1.94 | 1.94 |
| committed circuit, schematic (us) | 2.27 | 3.09 | 4.12 | 2.02 |

In it a pMOS pair (w=2 and 3 um, l=0.5) with an nMOS mirror load compares RFIN with IB_LNA while
PRECHARGE is high and drives a 4 um pMOS from VDD into RFIN. The wider reference device makes the
pull-up let go a few millivolts short of IB_LNA, and Rb closes the rest. A footer switch under the
loads is needed, because at PD=1 both inputs sit at 0 V and the pair would otherwise pass current
from the pull-up's off switch to VSS (RFIN then sat at 39 mV at ff_cold before the release). In the
PTAT a 20 uA copy of po (w=40, l=4, no self-cascode top, whose overlap kicked po by 14 mV when the
switch opened) feeds IB_CAS during the pulse, and in the LNA two resistors drawn as XRcas, a 2 um
diode and a switch on PRECHARGE take it, so IB_CAS comes up three times as fast, to within 10 mV of
its own voltage at tt and ss_cold. On the schematic the standby at tt stayed at 0.012 uA and
start-up was 1.17 us at tt and 0.88 us at ss_cold. The rf rows were not run.

The sweep around it shows little margin. Tail lengths of 2, 4 and 8 um, reference widths of 3, 4 and
6 um and pull-up widths of 3, 4 and 6 um gave ss_cold from 1.94 to 3.26 us, and ss_hot never below
1.99 us. Three things were left:

- IB_LNA is no target until IB_CAS opens XMcasrep. Without the IB_CAS precharge, IB_LNA ran to VDD
  on its 10 pF and the pull-up took RFIN with it. IB_CAS alone, 10 uA into 5 pF, needs about 2 us at
  ss_cold to come within 1 %.
- At ss_hot po is still 20 mV high when early opens the joins and takes a microsecond to reach
  0.876 V, and pq comes down from VDD only 1.75 us after PD falls. IB_LNA is 2 mV short then. At
  ff_cold the join holds po 30 mV low, every mirror gives more, and IB_CAS rises to 1.18 V
  (1.09 V final) before the stack brings it back. Stronger joins (nMOS or transmission gates) pull pb down with
  them at ss_cold and settle later. Without the join of pi2, pq falls ahead of the DAC's sources,
  and IB_LNA overshoots to 1.25 V at ss_hot.
- At tt the pull-up still holds RFIN 1.5 mV above IB_LNA and the replica holds IB_CAS 7 mV high
  until the pulse ends at 1.9 us, so M1's current is 2 % high until then.

The last attempts change the approach. po's diode runs at 40 uA (four times, at 1 uA a finger) with
no join to pb, so its own tail is four times as fast and the core is no longer loaded by every output's
gate. The cascode gate stack is three stacks on 30 uA. PRECHARGE starts once po carries half its
current, and pq is held at VDD until then. In the LNA a pMOS pair drives a second stage whose pMOS
diode is mirrored 1:8 by the pull-up into RFIN, and a sink on RFIN mirrors the first stage's load,
so at balance the pull-up carries exactly the sink's current and RFIN stays within a millivolt of
IB_LNA for the whole pulse. On the schematic this met the row at every corner (`signoff sim
signoff/bukaro.toml wakeup --corner C --samples 0 --schematic`):

| corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| wake-up, schematic (us) | 1.11 | 1.19 | 1.67 | 0.75 |
| wake-up, extraction (us) | 1.62 | 2.14 | 2.51 | 1.01 |

On the schematic standby was 0.013 uA at tt and standby_hot 0.31 uA, start-up 1.15, 0.98, 0.69 and
0.49 us (tt, ss_hot, ss_cold, ff_cold), and rf at tt gave NF 2.389 dB against 2.388 dB before, S21
19.25 dB and S11 -18.9 dB. Power at tt rose from 16.17 to 16.26 mW. The PTAT grew from 117960 to
138520 um^2 and the LNA from 35511 to 35551 um^2.

This circuit is drawn, but it is not in the blocks. It is kept as `doc/wakeup_amplifier.patch`
(blocks, layout scripts, the power-down fault's new context, the LNA block bench's 30 uA cascode
bias and the notes that describe it), which applies with `git apply` to commit e89ef7e. A whole
`signoff run` of both configurations on that tree (commits 3e6ed85 and 70921c7) gave:

- `bukaro_core`: DRC and LVS clean on all nine leaves, the fault caught. lna_gain failed at 13.1 dB
  until the block bench fed the three stacks 30 uA instead of 10 (25.56 dB at tt after it).
- `bukaro`: 23 of 26 rows met and the three faults caught. wakeup gave 1.62, 2.14, 2.51 and 1.01 us
  (tt, ss_hot, ss_cold, ff_cold). Standby was 0.014 uA, standby_hot 0.32 uA, start-up at most
  1.38 us (1.58 us over 30 mismatch samples at tt) and power 16.25 mW. The worst NF rose from 2.99
  to 3.01 dB (ss_hot) and the worst S11 from -15.1 to -14.5 dB (ss_cold).
- esd_rfin and esd_trim gave no value at ss_cold: the transient stopped with "timestep too small" at
  the internal node of TRIM1's core-side pw2nd diode. That is ngspice's charge step in the pw2nd
  card's sidewall branch (`doc/failure_iip3_pad_diode_timestep.md`), which the new circuit's time
  steps now happen to cross. The same bench runs through with the committed blocks.

So the circuit stays out of the blocks for three reasons: the row still misses at two corners on
the extraction, the ESD bench needs the sidewall change that the iip3 deck makes, applied to every
pw2nd diode, before it can judge the circuit, and the worst NF and S11 moved the wrong way by a
little. The ready signal fires later than on the schematic, because ready_in charges its wiring
from half a microamp, so the amplifier starts with RFIN far below IB_LNA and the pull-up overshoots
by about 40 mV at ss_cold. RFIN then comes back only on the sink's 20 uA. The end of the pulse also
kicked pb by about 1 mV through PRECHARGE's bus line beside pb, which the last layout moved.

## Fix

None in the blocks, so the row stays failing. The candidate in `doc/wakeup_amplifier.patch` is the
nearest so far (2.51 us at ss_cold on the extraction). What it still needs is a faster ready signal
(more current into ready_in, or less wiring on it), a pull-up that cannot overshoot (a limited slew,
or a stronger sink), and the ESD bench's sidewall change for every pw2nd diode, so that a whole run
can judge it. The power-up precharge of `doc/failure_powerup_precharge.md` changes the same one-shot
and RFIN path, so the two have to be merged by hand.
