* Two 50 ohm ports around a test two-port, laid out as the rf bench's run folder expects
.include dut.sp

* ports
* The port-1 resistor is set to 290 K with dtemp, not temp. In ngspice 45 an instance temp on a
* resistor shifts its noise by TNOM, so temp=16.85 would give 317 K. The circuit runs at 27 C.
V1 s1 0 dc 0 ac 1
Rp1 s1 p1 50 dtemp=-10.15
V2 s2 0 dc 0 ac 0
* The load is noiseless so that inoise holds the two-port and the source only.
Rp2 s2 p2 50 noisy=0

Xdut p1 p2 ltank rfout dut

.control
set filetype=binary

* port 1 driving
ac dec 20 10meg 10g
write rf_sweep_1.raw frequency v(p1) v(p2) v(ltank) v(rfout)
ac lin 1 401.635meg 401.635meg
write rf_f0_1.raw frequency v(p1) v(p2) v(ltank) v(rfout)
noise v(p2) v1 lin 1 401.635meg 401.635meg
write rf_noise.raw inoise_spectrum onoise_spectrum

* port 2 driving
alter v1 acmag = 0
alter v2 acmag = 1
ac dec 20 10meg 10g
write rf_sweep_2.raw frequency v(p1) v(p2) v(ltank) v(rfout)
ac lin 1 401.635meg 401.635meg
write rf_f0_2.raw frequency v(p1) v(p2) v(ltank) v(rfout)
.endc
.end
