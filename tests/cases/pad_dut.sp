* Asymmetric resistive pad at 290 K with an ideal half-gain tap as the buffer
.subckt dut a b ltank rfout
Rseries a ltank 30 dtemp=-10.15
Rshunt ltank 0 100 dtemp=-10.15
Rout ltank b 20 dtemp=-10.15
Ebuf rfout 0 ltank 0 0.5
.ends
