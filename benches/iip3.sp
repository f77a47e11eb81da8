* Bukaro two-tone IIP3: a power sweep of two tones 1 MHz apart about 401.635 MHz, after the trim pick
.include ../blocks/bukaro.spice
.include package.spice
.include tester.inc

* open-circuit amplitude of each tone for its available power into 50 ohm
.param tone_on = 0
.param pin_dbm = -40
.param amp = {tone_on*sqrt(8*50*1e-3*pwr(10, pin_dbm/10))}
Vsup vboard 0 {vdd}
Vtone1 src1 tone_mid dc 0 sin(0 {amp} 401.135e6)
Vtone2 tone_mid 0 dc 0 sin(0 {amp} 402.135e6)
Vport2 src2 0 0
Vls lsgnd 0 0
Xpkg src1 p1 src2 p2 vboard lsgnd rfin lsrc ltank rfout vdd vss bukaro_package
Xdut vdd vss rfin lsrc ltank rfout trim2 trim1 trim0 tsel atb pd ib_mix bukaro

.save v(p2) v(src1) i(vatb)

.control
* The tones stay off while the pick reads IB_TEST.
.include trim_pick.inc

* Each level settles for 300 ns and then keeps one whole beat period (1 us) for the fit, at 40
* points a carrier period.
alterparam tone_on = 1
foreach level -50 -45 -40 -35 -30 -25 -20
  alterparam pin_dbm = $level
  reset

  * ngspice 45 starts a diode's forward sidewall charge (above fc*php) from the bottom junction's
  * constant, a 0.8 fC step at 0.1 V forward in the pw2nd card, where no transient step can land.
  * LSRC's diode reaches it at -20 dBm at the cold corners, so we move its sidewall branch point out
  * of reach. The card's mjsw of 0.0009 keeps the capacitance within 0.003 % of the card's.
  * The name is the extraction's (make pad-rs), since signoff fails a run on ngspice's error for a
  * model that is absent, and a --schematic run would name it xddown.
  altermod xdut.xpad_lsrc.x1:ndiode php=4

  tran 62.25p 1.3u 0.29u 62.25p
  set level_file = "iip3_{$level}.raw"
  write $level_file v(p2) v(src1)
end

echo "code = $picked_code"
.endc
.end
