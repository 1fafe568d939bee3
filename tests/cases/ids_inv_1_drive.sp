* ids_inv_1 saturation current of each device at tt, gate and drain at full swing
* Current out of the output node counts positive for the NMOS, into it for the PMOS.
.lib cornerMOShv.lib mos_tt
.include ids_inv_1.spice
.temp 25
vdd vdd 0 3.3
va a 0 3.3
vy y 0 3.3
x1 a y vdd 0 ids_inv_1
.control
op
let nmos = -i(vy)
print nmos
alter va dc = 0
alter vy dc = 0
op
let pmos = i(vy)
print pmos
quit
.endc
.end
