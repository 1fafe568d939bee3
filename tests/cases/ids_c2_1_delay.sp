* ids_c2_1 delay from A at tt, slew 0.1 ns, load 8 fF, measured by ngspice itself
.lib cornerMOShv.lib mos_tt
.include ids_c2_1.spice
.temp 25
vdd vdd 0 3.3
* B arrives first and leaves first, so A makes both edges of Q. Straight ramps
* of 0.1 / 0.6 ns, so 20 to 80 % takes 0.1 ns.
vb b 0 pwl(0 0 2n 0 2.1666667n 3.3 20n 3.3 20.1666667n 0)
va a 0 pwl(0 0 10n 0 10.1666667n 3.3 30n 3.3 30.1666667n 0)
x1 a b q vdd 0 ids_c2_1
cl q 0 8f
.control
tran 0.1p 40n 0 0.5p
meas tran q_rise trig v(a) val=1.65 rise=1 targ v(q) val=1.65 rise=1
meas tran q_fall trig v(a) val=1.65 fall=1 targ v(q) val=1.65 fall=1
quit
.endc
.end
