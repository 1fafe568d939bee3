* ids_c2_1 keeper against each stack at one corner, temperature and supply
* The test fills in SECTION, TEMP and VDD. Q is held by a source at the level
* it has before the stack switches, so the keeper is fully on, and qn shows how
* far the stack pulls it: it must pass the output inverter's threshold.
.lib cornerMOShv.lib SECTION
.include ids_c2_1.spice
.temp TEMP
.param supply = VDD
vdd vdd 0 {supply}
* Both inputs low, Q still high: the PMOS stack against the NMOS keeper
vup_a up_a 0 0
vup_q up_q 0 {supply}
xup up_a up_a up_q vdd 0 ids_c2_1
* Both inputs high, Q still low: the NMOS stack against the PMOS keeper
vdown_a down_a 0 {supply}
vdown_q down_q 0 0
xdown down_a down_a down_q vdd 0 ids_c2_1
.control
op
let up = v(xup.qn) / VDD
let down = v(xdown.qn) / VDD
print up down
quit
.endc
.end
