* Bukaro LNA alone: voltage gain from port 1 to LTANK at 401.635 MHz, with the package and the buffer as its load
.include ../blocks/bukaro_lna.spice
.include ../blocks/bukaro_buf.spice
.include package.spice

Vsup vboard 0 {vdd}
Vport1 src1 0 dc 0 ac 2
Vport2 src2 0 0
Vls lsgnd 0 0
Xpkg src1 p1 src2 p2 vboard lsgnd rfin lsrc ltank rfout vdd vss bukaro_package

* bias currents of the PTAT block at 27 C, fed from the on-chip supply
Iiblna vdd iblna 100u
Iibcas vdd ibcas 10u
Iibbuf vdd ibbuf 100u

Xlna vdd vss rfin lsrc ltank iblna ibcas vss bukaro_lna
Xbuf vdd vss ltank rfout ibbuf bukaro_buf

.control
op
let m1_ma = i(vls)*1e3
echo "m1_ma = $&m1_ma"

* The source's EMF is 2 V, so 1 V is available at port 1.
ac lin 1 401.635e6 401.635e6
let ltank_gain_db = db(v(ltank))
echo "ltank_gain_db = $&ltank_gain_db"
.endc
.end
