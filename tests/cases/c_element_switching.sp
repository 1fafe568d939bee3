* C-element switching both ways from each input at one corner, temperature and supply
* The test fills in CELL, SECTION, TEMP and VDD. Each toggle has 100 ns, far
* more than the slowest edge at 0.9 V, and Q is read at the end of each.
.lib cornerMOShv.lib SECTION
.include CELL.spice
.temp TEMP
.param supply = VDD
vdd vdd 0 {supply}
va a 0 pwl(0 0 100n 0 101n {supply} 300n {supply} 301n 0 600n 0 601n {supply} 800n {supply} 801n 0)
vb b 0 pwl(0 0 200n 0 201n {supply} 400n {supply} 401n 0 500n 0 501n {supply} 700n {supply} 701n 0)
x1 a b q vdd 0 CELL
cq q 0 8f
.control
tran 10p 900n 0 200p
meas tran q1_a_up find v(q) at=199n
meas tran q2_b_up find v(q) at=299n
meas tran q3_a_down find v(q) at=399n
meas tran q4_b_down find v(q) at=499n
meas tran q5_b_up find v(q) at=599n
meas tran q6_a_up find v(q) at=699n
meas tran q7_b_down find v(q) at=799n
meas tran q8_a_down find v(q) at=899n
quit
.endc
.end
