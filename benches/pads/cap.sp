* Bukaro pad cells alone: capacitance from PAD to every other port at 401.635 MHz, every node at 0 V
.include ../../blocks/bukaro_pad_rf.spice
.include ../../blocks/bukaro_pad_tank.spice
.include ../../blocks/bukaro_pad_io.spice
.include ../../blocks/bukaro_pad_atb.spice

* Each pad is driven from 50 ohm, and VDD, VSS and CORE are held at 0 V.
Vzero zero 0 0
Vrf src_rf 0 dc 0 ac 1
Rrf src_rf rf 50
Xrf rf zero zero bukaro_pad_rf
Vtank src_tank 0 dc 0 ac 1
Rtank src_tank tank 50
Xtank tank zero zero bukaro_pad_tank
Vio src_io 0 dc 0 ac 1
Rio src_io io 50
Xio io zero zero zero bukaro_pad_io
Vatb src_atb 0 dc 0 ac 1
Ratb src_atb atb 50
Xatb atb zero zero bukaro_pad_atb

.control
ac lin 1 401.635e6 401.635e6
let omega = 2*pi*frequency
let rf_cap_ff = imag(-i(vrf)/v(rf))/omega*1e15
let tank_cap_ff = imag(-i(vtank)/v(tank))/omega*1e15
let io_cap_ff = imag(-i(vio)/v(io))/omega*1e15
let atb_cap_ff = imag(-i(vatb)/v(atb))/omega*1e15
echo "rf_cap_ff = $&rf_cap_ff"
echo "tank_cap_ff = $&tank_cap_ff"
echo "io_cap_ff = $&io_cap_ff"
echo "atb_cap_ff = $&atb_cap_ff"
.endc
.end
