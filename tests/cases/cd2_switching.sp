* Completion detector switching and holding through one sequence of both input pairs
* The test fills in SECTION, TEMP and VDD. Each change has 100 ns, far more
* than the slowest edge at 0.9 V, and CD is read at the end of each.
.lib cornerMOShv.lib SECTION
.include ids_cd2_1.spice
.temp TEMP
.param supply = VDD
vdd vdd 0 {supply}
vat a_t 0 pwl(0 0 100n 0 101n {supply} 300n {supply} 301n 0 1200n 0)
vaf a_f 0 pwl(0 0 500n 0 501n {supply} 800n {supply} 801n 0 1200n 0)
vbt bt 0 pwl(0 0 600n 0 601n {supply} 700n {supply} 701n 0 900n 0 901n {supply} 1000n {supply} 1001n 0 1200n 0)
vbf bf 0 pwl(0 0 200n 0 201n {supply} 400n {supply} 401n 0 1100n 0 1101n {supply} 1200n {supply})
x1 a_t a_f bt bf cd vdd 0 ids_cd2_1
ccd cd 0 8f
.control
tran 10p 1200n 0 200p
meas tran c01_a_t_up find v(cd) at=199n
meas tran c02_b_f_up find v(cd) at=299n
meas tran c03_a_t_down find v(cd) at=399n
meas tran c04_b_f_down find v(cd) at=499n
meas tran c05_a_f_up find v(cd) at=599n
meas tran c06_b_t_up find v(cd) at=699n
meas tran c07_b_t_down find v(cd) at=799n
meas tran c08_a_f_down find v(cd) at=899n
meas tran c09_b_t_up find v(cd) at=999n
meas tran c10_b_t_down find v(cd) at=1099n
meas tran c11_b_f_up find v(cd) at=1199n
meas tran current avg i(vdd) from=1150n to=1199n
quit
.endc
.end
