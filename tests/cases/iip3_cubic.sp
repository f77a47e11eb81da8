* Two tones through a cubic with a set IIP3, laid out as the iip3 bench's run folder expects
* v(p2) = 5 v(p1) - 666.67 v(p1)^3: 14 dB of gain and IIP3 at 0.1 V peak a tone on 50 ohm, -10 dBm
.param pin_dbm = -40
.param amp = {sqrt(8*50*1e-3*pwr(10, pin_dbm/10))}
Vtone1 src1 tone_mid dc 0 sin(0 {amp} 401.135e6)
Vtone2 tone_mid 0 dc 0 sin(0 {amp} 402.135e6)
Rport1 src1 p1 50
Rin p1 0 50
* The cube is written as a product: ngspice takes x^3 of a negative x as |x|^3.
Bcubic p2 0 v = 5*v(p1) - 666.67*v(p1)*v(p1)*v(p1)
Rport2 p2 0 50

.control
foreach level -50 -45 -40 -35 -30
  alterparam pin_dbm = $level
  reset
  tran 62.25p 1.3u 0.3u 62.25p
  set level_file = "iip3_{$level}.raw"
  write $level_file v(p2) v(src1)
end
.endc
.end
