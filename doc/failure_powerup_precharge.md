# Precharge at power-up

This note records schematic attempts at a precharge that also fires at power-up. None of them is in
the blocks: the drawn LNA still carries XMprecharge, and the PTAT has no supply detector. The
netlist of the best attempt (8) is listed at the end, so that it can be drawn later.

In attempt 8 the precharge one-shot that PD's falling edge fires also fires once at power-up. A supply
detector in `bukaro_ptat` (a 2 Mohm divider at half the supply, a sense nMOS against a weak pMOS,
two inverters) holds late low while the supply is below its trip, so PRECHARGE is high during the
ramp and for the one-shot's delay after the trip. While sup_low is high, three sinks hold po, pq and
pi2 below their bias, and at the trip each diode pulls its node up within a few hundred nanoseconds.
In `bukaro_lna` a symmetric OTA with a pMOS input pair drives RFIN to IB_LNA while PRECHARGE is
high, in place of XMprecharge. Every figure below is from the schematic (`--schematic --samples 0`);
nothing here was drawn or extracted.

| detector trip (DC sweep of the supply, detector alone) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| supply at the trip (V) | 1.22 | 1.17 | 1.45 | 1.32 |

## What failed

On the schematic, attempt 8 meets 2 us after a 1 us ramp at every corner. Start-up at ss_cold with
a 1 nF input DC block does not, although it now settles within the run:

| figure (us) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| start-up, 1 us ramp, the blocks' schematic | 2.01 | 3.38 | 3.80 | 2.70 |
| start-up, 1 us ramp, attempt 8 | 1.05 | 1.60 | 1.70 | 1.19 |
| start-up, 1 nF block, the blocks' schematic | | | 99 (none) | |
| start-up, 1 nF block, attempt 8 | | | 14.2 | |

The commands were `signoff sim signoff/bukaro.toml startup --corner C --samples 0 --schematic
--at ramp_us=1` and `--at board_cdc=1n`.

## Cause

Read from the waveforms of the startup bench:

- Without the sinks, po follows the supply during the ramp and then falls on its own 10 uA once the
  core runs. At ss_cold after a 1 us ramp it is still at 1.11 V at the end of the ramp and reaches
  0.76 V only 1 us later, and IB_LNA, IB_CAS and RFIN wait for it. At ss_hot pq does the same. The
  one-shot's join of po to pb passes little at 1.62 V.
- A 1 nF block needs 0.86 nC. IB_LNA is a target only once the core runs, about 7 us into a 10 us
  ramp at ss_cold, and the pulse ends about 0.4 us after the ramp. The OTA sources about 280 uA
  there, because its tail runs from a resistor at a supply of 1.2 to 1.5 V, and RFIN is 23 mV short
  at the end of the pulse. Rb (2.4 kohm plus the diode) against 1 nF is about 3.3 us.
- 1 % of M1's current is 0.75 mV at RFIN at ss_cold (53 mS). The OTA's systematic offset is 1 to
  3 mV, so even a charged 1 nF block leaves Rb an error that takes microseconds to close. With
  100 pF the same error decays in about 0.5 us.

## What was tried

Every figure is a time in us from the startup bench (10 us ramp unless the column says otherwise)
or the wakeup bench, on the schematic. NF is at tt from the rf bench (2.388 dB on the blocks' schematic).

| attempt | 1 us ramp tt / ss_hot / ss_cold / ff_cold | 1 nF ss_cold | 10 us ramp ss_cold | wake-up tt / ss_hot / ss_cold / ff_cold | NF (dB) |
|---|---|---|---|---|---|
| the blocks' schematic | 2.01 / 3.38 / 3.80 / 2.70 | 99 | 0.88 | 2.28 / 3.09 / 4.15 / 2.04 | 2.388 |
| 1: detector alone, firing the one-shot with XMprecharge | 2.93 / 2.79 / 4.10 / 2.74 | 99 | 0.74 | | |
| 2: plus an nMOS-input OTA, XMprecharge removed (ss_cold only) | 4.04 at ss_cold | | | | |
| 3: pMOS-input OTA, mirrors from 0.42 um diodes | 2.51 / 3.20 / 3.54 / 1.09 | 99 | 2.56 | 3.35 / 4.07 / 3.82 / 2.75 | |
| 4: pMOS-input OTA, one finger width in every mirror | 1.96 / 1.99 / 3.56 / 2.29 | 18.5 | 1.45 | 2.56 / 3.21 / 3.50 / 1.14 | 2.393 |
| 5: 4 with an lvt pull-up mirror | 1.65 / 2.32 / 3.75 / 2.48 | 16.9 | 0.62 | 2.67 / 1.73 / 3.65 / 2.33 | |
| 6: 5 with an 80 uA tail, a standard-Vt switch over the pull-up's source | 1.56 / 1.62 / 3.60 / 2.34 | 17.8 | 0.73 | 2.54 / 2.53 / 3.56 / 2.25 | |
| 7: 6 with l=1 mirrors | 1.64 / 2.19 / 3.59 / 2.48 | 18.0 | 0.59 | 2.26 / 2.44 / 3.56 / 2.04 | 2.399 |
| 8: 7 with po, pq and pi2 sinks on sup_low (best) | 1.05 / 1.60 / 1.70 / 1.19 | 14.2 | 0.62 | 2.26 / 2.44 / 2.12 / 2.04 | 2.399 |
| 8 with a 2 um po sink | 1.39 / 1.60 / 1.90 / 1.37 | 15.1 | 0.62 | | |
| 8 with a 1 um po sink | 1.66 / 1.60 / 1.47 / 1.57 | 16.1 | 0.61 | | |
| 8 with a 32 um tail and input pair | 1.05 / 1.79 / 2.10 / 1.07 | 7.7 | 0.87 | 1.97 / 2.70 / 2.26 / 1.94 | 2.402 |
| the same with l=4 nMOS and l=2 pMOS mirrors, 15 fingers of output | 1.33 / 1.59 / 1.63 / 1.13 | 9.9 | 0.62 | 2.16 / 2.43 / 1.96 / 1.87 | 2.408 |
| the same with a 48 kohm resistor in series with the pair's RFIN gate | | | | | 2.428 |
| 5 with a 64 um pair and a 150 uA tail | 1.82 / 1.65 / 3.90 / 2.16 | 14.6 | 0.65 | 1.00 / 2.65 / 3.30 / 1.87 | 2.409 |
| 5 with the detector's release delayed about 1 us (1 Mohm, 1 pF) | 2.62 / 3.10 / 2.51 / 2.34 | 11.3 | 1.90 | 3.21 / 3.62 / 3.07 / 2.87 | |
| the same with the divider's foot switched, so that PD's release does not trip it | 2.59 / 3.07 / 2.78 / 2.41 | 11.6 | 1.81 | 2.33 / 2.66 / 3.84 / 2.18 | |

In attempt 1 the one-shot fired, but XMprecharge tied IB_LNA to RFIN while po was still high, so
both rose on the mirror's few microamps. The nMOS pair of attempt 2 was off because RFIN and IB_LNA
both sat below its threshold. In attempt 3 the 0.42 um diodes fell in another model bin than the
wide output fingers, and RFIN sat 100 mV below IB_LNA. The lvt tail of attempt 6's first version
leaked 1.5 uA at PD=1 at ff_cold and 85 C, so the tail is standard Vt and the lvt pull-up sits under
a standard-Vt switch. The delayed release held RFIN at the OTA's offset for another microsecond, and
its first version also tripped on PD's release and lengthened the wake-up pulse. The series
resistor made M1's gate lossy at 401.635 MHz. The last four rows were dropped for NF or for
wake-up; the 32 um pair is the best one for the 1 nF block.

The OTA's offset, RFIN less IB_LNA with RFIN on Rb and PRECHARGE high, is +1.2, -1.7, -2.2 and
+3.4 mV at tt, ss_hot, ss_cold and ff_cold in attempt 8. A deck of the OTA alone matched
the figures in the whole macro once it read signoff's `.spiceinit` (`ngbehavior=hsa`). The longest
mirrors brought it to -0.2 to -1.3 mV, but they add about 30 fF on RFIN and choke at a supply of
1.3 V during the ramp.

## Effect of attempt 8

| figure | the blocks' schematic | attempt 8 |
|---|---|---|
| standby at tt (uA) | 0.0130 | 0.0135 |
| standby at ff_cold, 85 C (uA) | 0.292 | 0.381 |
| start-up, 10 us ramp, tt / ss_hot / ss_cold / ff_cold (us) | 1.16 / 1.01 / 0.88 / 0.60 | 1.16 / 1.01 / 0.62 / 0.60 |
| start-up at tt, 30 mismatch samples (us) | | 1.08 to 1.32 |
| wake-up, tt / ss_hot / ss_cold / ff_cold (us) | 2.28 / 3.09 / 4.15 / 2.04 | 2.26 / 2.44 / 2.12 / 2.04 |
| NF at tt (dB) | 2.388 | 2.399 |
| S21, S11 at tt (dB) | 19.25, -18.7 | 19.23, -20.4 |
| power at tt (mW) | | 16.17 |

Start-up at ss_cold was also 0.62 us with a 120 pF block, 1.73 us after a 3 us ramp and 0 after a
100 us ramp (0.28 us at tt). Wake-up improves because the sinks act for the moment after PD falls in
which the divider's tap is still low. The noise bench at tt lists no OTA device; the added 60 fF
or so on RFIN raises M1's share of the output noise from 11.1 to 11.4 %.

## Fix

The 1 us ramp is met on the schematic, and the 1 nF block is not. A fix for the block needs an OTA
within about 0.5 mV of IB_LNA at ss_cold that still sources several hundred microamps from a
1.3 V supply without more than about 60 fF on RFIN, or a pulse that ends once RFIN has arrived.
The wake-up rework (`doc/failure_wakeup_precharge.md`) changes the same one-shot and the LNA's
RFIN path, so the two have to be merged by hand before they are drawn together.
Both aims stay in `signoff/pending`.

## Netlist of attempt 8

Lines added to `bukaro_lna`, in place of XMprecharge:

```
XMfc_inv_n fc_off_n PRECHARGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
XMfc_inv_p fc_off_n PRECHARGE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nMOS width
XRfc_bias fc_bias fc_off_n VSS sky130_fd_pr__res_high_po w=0.35 l=10 ; about 10 kohm, near 80 uA of tail, none while fc_off_n is high
XMfc_bias fc_bias fc_bias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; tail reference, standard Vt so that it leaks little at PD=1
XMfc_tail fc_tail fc_bias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1:1 tail
XMfc_inp fc_a IB_LNA fc_tail VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48 ; input pair, wide for headroom under the tail at 1.62 V
XMfc_inn fc_b RFIN fc_tail VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48 ; input pair
XMfc_loada fc_a fc_a VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode, 1:20 of the pull-down
XMfc_loadb fc_b fc_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode, 1:1 to the pull-up's mirror
XMfc_mirn fc_c fc_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copies fc_b's current up
XMfc_mirp fc_c fc_c fc_top VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; diode, 1:20 of the pull-up
XMfc_up RFIN fc_c fc_top VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=20 ad=11.6 as=12.76 pd=87.6 ps=96.36 ; pull-up, 20 fingers of its diode
XMfc_dn RFIN fc_a VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38 ; pull-down, 20 fingers of its diode
XMfc_top fc_top fc_off_n VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=10 ad=5.8 as=6.96 pd=46.96 ps=55.92 ; standard Vt, stops the lvt pull-up's leakage into RFIN while off
XMfc_offa fc_a fc_off_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pull-down held off
XMfc_offb fc_b fc_off_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mirror held off
XMfc_offc fc_c PRECHARGE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pull-up held off
```

Lines added to `bukaro_ptat`, at the end (supply detector and ramp sinks):

```
XMsup_en sup_top hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; divider off at PD=1
XRsup_top sup_top sup_tap VSS sky130_fd_pr__res_high_po w=0.35 l=1000 ; about 1 Mohm
XRsup_bot sup_tap VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1000 ; about 1 Mohm, the tap at half the supply
XMsup_sense sup_s1 sup_tap VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; trips once the tap passes its threshold
XMsup_load sup_s1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; wins while the supply is low, since its Vgs is twice the sense device's
XMsup_ok_n sup_ok sup_s1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
XMsup_ok_p sup_ok sup_s1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nMOS width
XMsup_low_n sup_low sup_ok VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
XMsup_low_p sup_low sup_ok VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nMOS width
XMsup_hold late sup_low VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as XMreset
XMsup_po po sup_low sup_sink_po VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; w=4 settled start-up sooner at the corners than 1 or 2 um
XMsup_po_en sup_sink_po run VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off at PD=1, where XMoff_po holds po at VDD
XMsup_pq pq sup_low sup_sink_pq VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XMsup_po
XMsup_pq_en sup_sink_pq run VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMsup_po_en
XMsup_pi2 pi2 sup_low sup_sink_pi2 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XMsup_po
XMsup_pi2_en sup_sink_pi2 run VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMsup_po_en
```
