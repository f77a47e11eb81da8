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
  tran 62.25p 1.3u 0.29u 62.25p
  set level_file = "iip3_{$level}.raw"
  write $level_file v(p2) v(src1)
end

echo "code = $picked_code"
.endc
.end
