# I2 = Vgs / R falls too slowly

With the sense device at 10 uA (nfet_01v8 w=4 l=1), I2 fell only 0.07 %/K at 27 C. The kit's nMOS
threshold moves less than 1 mV/K, and the PTAT bias current pushes Vgs up again as it warms. The
slope difference between the core and I2 was then 0.3 %/K, so the DAC would have needed twice the
steering current for the same slope per code.

The sense device now gets 0.5 uA (XMPb, 1:20 of the core) into w=40 l=0.5, which is deep in weak
inversion. Its Vgs falls about 1 mV/K and I2 falls 0.27 %/K, giving a core to I2 difference of
0.5 %/K.
