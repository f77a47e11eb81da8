* Bukaro output buffer alone: gain from LTANK to a 50 ohm port through the 100 pF block at 401.635 MHz
.include ../blocks/bukaro_buf.spice

Vsup vdd 0 {vdd}
Iibbuf vdd ibbuf 100u

* the loaded tank, about 120 ohm at 401.635 MHz, held at the supply by Ld
Vtank src 0 dc {vdd} ac 1
Rtank src ltank 120

Xbuf vdd 0 ltank rfout ibbuf bukaro_buf
Cdc rfout port 100p
Rport port 0 50

.control
op
let m3_ma = -i(vsup)*1e3 - 0.1
echo "m3_ma = $&m3_ma"
ac lin 1 401.635e6 401.635e6
let buf_gain_db = db(v(port)/v(ltank))
echo "buf_gain_db = $&buf_gain_db"
.endc
.end
