* Lossy input network, ideal gain stage and L-pad, every resistor at 290 K
.subckt dut a b ltank rfout
* input network, 50 ohm seen from the stage
Rin_shunt a 0 200 dtemp=-10.15
Rin_series a ltank 10 dtemp=-10.15

* gain stage
Rstage ltank 0 50 dtemp=-10.15
Egain rfout 0 ltank 0 20
Rstage_out rfout mid 50 dtemp=-10.15

* output L-pad
Rpad_series mid b 25 dtemp=-10.15
Rpad_shunt b 0 100 dtemp=-10.15

* A noiseless 100 Mohm path gives the unilateral stage a finite S12, so s12_db exists.
Rleak a b 100meg noisy=0
.ends
