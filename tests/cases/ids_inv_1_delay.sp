* ids_inv_1 delay at tt, slew 0.1 ns, load 8 fF, measured by ngspice itself
.lib cornerMOShv.lib mos_tt
.include ids_inv_1.spice
.temp 25
vdd vdd 0 3.3
* Straight ramps of 0.1 / 0.6 ns, so 20 to 80 % takes 0.1 ns
va a 0 pwl(0 0 2n 0 2.1666667n 3.3 8n 3.3 8.1666667n 0)
x1 a y vdd 0 ids_inv_1
cl y 0 8f
.control
tran 0.1p 14n 0 0.5p
meas tran y_fall trig v(a) val=1.65 rise=1 targ v(y) val=1.65 fall=1
meas tran y_rise trig v(a) val=1.65 fall=1 targ v(y) val=1.65 rise=1
quit
.endc
.end
