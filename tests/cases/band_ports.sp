* Two 50 ohm ports around a test two-port, laid out as the band bench's run folder expects
.include dut.sp

* ports, the source resistor at 290 K as in rf_ports.sp
V1 s1 0 dc 0 ac 1
Rp1 s1 p1 50 dtemp=-10.15
V2 s2 0 dc 0 ac 0
Rp2 s2 p2 50 noisy=0

Xdut p1 p2 ltank rfout dut

.control
ac lin 1084 354.2e6 462.5e6
write band_1.raw frequency v(p1) v(p2)
ac dec 100 10e6 10e9
write wide_1.raw frequency v(p1) v(p2)
noise v(p2) v1 lin 1084 354.2e6 462.5e6
setplot previous
write band_noise.raw inoise_spectrum onoise_spectrum

alter v1 acmag = 0
alter v2 acmag = 1
ac lin 1084 354.2e6 462.5e6
write band_2.raw frequency v(p1) v(p2)
ac dec 100 10e6 10e9
write wide_2.raw frequency v(p1) v(p2)
.endc
.end
