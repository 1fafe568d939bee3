* TH23 carry of ids_fac_1 at one corner, temperature and supply: set, hold and reset of both rails
* The test fills in SECTION, TEMP and VDD. Each change has 100 ns, and both outputs and the
* supply current are read in the last 10 ns of it. The largest step is 1 ns, which read the levels
* within 0.11 mV and the current within 0.75 nA of a 200 ps step at all 22 points, in a quarter of the time.
.lib cornerMOShv.lib SECTION
.include ids_fac_1.spice
.temp TEMP
.param supply = VDD
vdd vdd 0 {supply}
va_t a_t 0 pwl(0 0 100n 0 101n {supply} 400n {supply} 401n 0 2000n 0 2001n {supply} 2400n {supply} 2401n 0 2500n 0 2501n {supply} 2900n {supply} 2901n 0 3700n 0 3701n {supply} 4000n {supply} 4001n 0)
va_f a_f 0 pwl(0 0 700n 0 701n {supply} 1100n {supply} 1101n 0 1400n 0 1401n {supply} 1700n {supply} 1701n 0 3100n 0 3101n {supply} 3400n {supply} 3401n 0 4300n 0 4301n {supply} 4600n {supply} 4601n 0)
vb_t b_t 0 pwl(0 0 200n 0 201n {supply} 500n {supply} 501n 0 900n 0 901n {supply} 1200n {supply} 1201n 0 1500n 0 1501n {supply} 1800n {supply} 1801n 0 3800n 0 3801n {supply} 4100n {supply} 4101n 0)
vb_f b_f 0 pwl(0 0 1900n 0 1901n {supply} 2200n {supply} 2201n 0 2700n 0 2701n {supply} 3000n {supply} 3001n 0 3200n 0 3201n {supply} 3500n {supply} 3501n 0 4400n 0 4401n {supply} 4700n {supply} 4701n 0)
vci_t ci_t 0 pwl(0 0 1300n 0 1301n {supply} 1600n {supply} 1601n 0 2600n 0 2601n {supply} 2800n {supply} 2801n 0 3300n 0 3301n {supply} 3600n {supply} 3601n 0 3900n 0 3901n {supply} 4200n {supply} 4201n 0)
vci_f ci_f 0 pwl(0 0 300n 0 301n {supply} 600n {supply} 601n 0 800n 0 801n {supply} 1000n {supply} 1001n 0 2100n 0 2101n {supply} 2300n {supply} 2301n 0 4500n 0 4501n {supply} 4800n {supply} 4801n 0)
x1 a_t a_f b_t b_f ci_t ci_f co_t co_f vdd 0 ids_fac_1
cco_t co_t 0 8f
cco_f co_f 0 8f
.control
tran 10p 4900n 0 1n
meas tran s01_a_t_up_t find v(co_t) at=199n
meas tran s01_a_t_up_f find v(co_f) at=199n
meas tran s01_a_t_up_idd avg i(vdd) from=190n to=199n
meas tran s02_b_t_up_t find v(co_t) at=299n
meas tran s02_b_t_up_f find v(co_f) at=299n
meas tran s02_b_t_up_idd avg i(vdd) from=290n to=299n
meas tran s03_ci_f_up_t find v(co_t) at=399n
meas tran s03_ci_f_up_f find v(co_f) at=399n
meas tran s03_ci_f_up_idd avg i(vdd) from=390n to=399n
meas tran s04_a_t_down_t find v(co_t) at=499n
meas tran s04_a_t_down_f find v(co_f) at=499n
meas tran s04_a_t_down_idd avg i(vdd) from=490n to=499n
meas tran s05_b_t_down_t find v(co_t) at=599n
meas tran s05_b_t_down_f find v(co_f) at=599n
meas tran s05_b_t_down_idd avg i(vdd) from=590n to=599n
meas tran s06_ci_f_down_t find v(co_t) at=699n
meas tran s06_ci_f_down_f find v(co_f) at=699n
meas tran s06_ci_f_down_idd avg i(vdd) from=690n to=699n
meas tran s07_a_f_up_t find v(co_t) at=799n
meas tran s07_a_f_up_f find v(co_f) at=799n
meas tran s07_a_f_up_idd avg i(vdd) from=790n to=799n
meas tran s08_ci_f_up_t find v(co_t) at=899n
meas tran s08_ci_f_up_f find v(co_f) at=899n
meas tran s08_ci_f_up_idd avg i(vdd) from=890n to=899n
meas tran s09_b_t_up_t find v(co_t) at=999n
meas tran s09_b_t_up_f find v(co_f) at=999n
meas tran s09_b_t_up_idd avg i(vdd) from=990n to=999n
meas tran s10_ci_f_down_t find v(co_t) at=1099n
meas tran s10_ci_f_down_f find v(co_f) at=1099n
meas tran s10_ci_f_down_idd avg i(vdd) from=1090n to=1099n
meas tran s11_a_f_down_t find v(co_t) at=1199n
meas tran s11_a_f_down_f find v(co_f) at=1199n
meas tran s11_a_f_down_idd avg i(vdd) from=1190n to=1199n
meas tran s12_b_t_down_t find v(co_t) at=1299n
meas tran s12_b_t_down_f find v(co_f) at=1299n
meas tran s12_b_t_down_idd avg i(vdd) from=1290n to=1299n
meas tran s13_ci_t_up_t find v(co_t) at=1399n
meas tran s13_ci_t_up_f find v(co_f) at=1399n
meas tran s13_ci_t_up_idd avg i(vdd) from=1390n to=1399n
meas tran s14_a_f_up_t find v(co_t) at=1499n
meas tran s14_a_f_up_f find v(co_f) at=1499n
meas tran s14_a_f_up_idd avg i(vdd) from=1490n to=1499n
meas tran s15_b_t_up_t find v(co_t) at=1599n
meas tran s15_b_t_up_f find v(co_f) at=1599n
meas tran s15_b_t_up_idd avg i(vdd) from=1590n to=1599n
meas tran s16_ci_t_down_t find v(co_t) at=1699n
meas tran s16_ci_t_down_f find v(co_f) at=1699n
meas tran s16_ci_t_down_idd avg i(vdd) from=1690n to=1699n
meas tran s17_a_f_down_t find v(co_t) at=1799n
meas tran s17_a_f_down_f find v(co_f) at=1799n
meas tran s17_a_f_down_idd avg i(vdd) from=1790n to=1799n
meas tran s18_b_t_down_t find v(co_t) at=1899n
meas tran s18_b_t_down_f find v(co_f) at=1899n
meas tran s18_b_t_down_idd avg i(vdd) from=1890n to=1899n
meas tran s19_b_f_up_t find v(co_t) at=1999n
meas tran s19_b_f_up_f find v(co_f) at=1999n
meas tran s19_b_f_up_idd avg i(vdd) from=1990n to=1999n
meas tran s20_a_t_up_t find v(co_t) at=2099n
meas tran s20_a_t_up_f find v(co_f) at=2099n
meas tran s20_a_t_up_idd avg i(vdd) from=2090n to=2099n
meas tran s21_ci_f_up_t find v(co_t) at=2199n
meas tran s21_ci_f_up_f find v(co_f) at=2199n
meas tran s21_ci_f_up_idd avg i(vdd) from=2190n to=2199n
meas tran s22_b_f_down_t find v(co_t) at=2299n
meas tran s22_b_f_down_f find v(co_f) at=2299n
meas tran s22_b_f_down_idd avg i(vdd) from=2290n to=2299n
meas tran s23_ci_f_down_t find v(co_t) at=2399n
meas tran s23_ci_f_down_f find v(co_f) at=2399n
meas tran s23_ci_f_down_idd avg i(vdd) from=2390n to=2399n
meas tran s24_a_t_down_t find v(co_t) at=2499n
meas tran s24_a_t_down_f find v(co_f) at=2499n
meas tran s24_a_t_down_idd avg i(vdd) from=2490n to=2499n
meas tran s25_a_t_up_t find v(co_t) at=2599n
meas tran s25_a_t_up_f find v(co_f) at=2599n
meas tran s25_a_t_up_idd avg i(vdd) from=2590n to=2599n
meas tran s26_ci_t_up_t find v(co_t) at=2699n
meas tran s26_ci_t_up_f find v(co_f) at=2699n
meas tran s26_ci_t_up_idd avg i(vdd) from=2690n to=2699n
meas tran s27_b_f_up_t find v(co_t) at=2799n
meas tran s27_b_f_up_f find v(co_f) at=2799n
meas tran s27_b_f_up_idd avg i(vdd) from=2790n to=2799n
meas tran s28_ci_t_down_t find v(co_t) at=2899n
meas tran s28_ci_t_down_f find v(co_f) at=2899n
meas tran s28_ci_t_down_idd avg i(vdd) from=2890n to=2899n
meas tran s29_a_t_down_t find v(co_t) at=2999n
meas tran s29_a_t_down_f find v(co_f) at=2999n
meas tran s29_a_t_down_idd avg i(vdd) from=2990n to=2999n
meas tran s30_b_f_down_t find v(co_t) at=3099n
meas tran s30_b_f_down_f find v(co_f) at=3099n
meas tran s30_b_f_down_idd avg i(vdd) from=3090n to=3099n
meas tran s31_a_f_up_t find v(co_t) at=3199n
meas tran s31_a_f_up_f find v(co_f) at=3199n
meas tran s31_a_f_up_idd avg i(vdd) from=3190n to=3199n
meas tran s32_b_f_up_t find v(co_t) at=3299n
meas tran s32_b_f_up_f find v(co_f) at=3299n
meas tran s32_b_f_up_idd avg i(vdd) from=3290n to=3299n
meas tran s33_ci_t_up_t find v(co_t) at=3399n
meas tran s33_ci_t_up_f find v(co_f) at=3399n
meas tran s33_ci_t_up_idd avg i(vdd) from=3390n to=3399n
meas tran s34_a_f_down_t find v(co_t) at=3499n
meas tran s34_a_f_down_f find v(co_f) at=3499n
meas tran s34_a_f_down_idd avg i(vdd) from=3490n to=3499n
meas tran s35_b_f_down_t find v(co_t) at=3599n
meas tran s35_b_f_down_f find v(co_f) at=3599n
meas tran s35_b_f_down_idd avg i(vdd) from=3590n to=3599n
meas tran s36_ci_t_down_t find v(co_t) at=3699n
meas tran s36_ci_t_down_f find v(co_f) at=3699n
meas tran s36_ci_t_down_idd avg i(vdd) from=3690n to=3699n
meas tran s37_a_t_up_t find v(co_t) at=3799n
meas tran s37_a_t_up_f find v(co_f) at=3799n
meas tran s37_a_t_up_idd avg i(vdd) from=3790n to=3799n
meas tran s38_b_t_up_t find v(co_t) at=3899n
meas tran s38_b_t_up_f find v(co_f) at=3899n
meas tran s38_b_t_up_idd avg i(vdd) from=3890n to=3899n
meas tran s39_ci_t_up_t find v(co_t) at=3999n
meas tran s39_ci_t_up_f find v(co_f) at=3999n
meas tran s39_ci_t_up_idd avg i(vdd) from=3990n to=3999n
meas tran s40_a_t_down_t find v(co_t) at=4099n
meas tran s40_a_t_down_f find v(co_f) at=4099n
meas tran s40_a_t_down_idd avg i(vdd) from=4090n to=4099n
meas tran s41_b_t_down_t find v(co_t) at=4199n
meas tran s41_b_t_down_f find v(co_f) at=4199n
meas tran s41_b_t_down_idd avg i(vdd) from=4190n to=4199n
meas tran s42_ci_t_down_t find v(co_t) at=4299n
meas tran s42_ci_t_down_f find v(co_f) at=4299n
meas tran s42_ci_t_down_idd avg i(vdd) from=4290n to=4299n
meas tran s43_a_f_up_t find v(co_t) at=4399n
meas tran s43_a_f_up_f find v(co_f) at=4399n
meas tran s43_a_f_up_idd avg i(vdd) from=4390n to=4399n
meas tran s44_b_f_up_t find v(co_t) at=4499n
meas tran s44_b_f_up_f find v(co_f) at=4499n
meas tran s44_b_f_up_idd avg i(vdd) from=4490n to=4499n
meas tran s45_ci_f_up_t find v(co_t) at=4599n
meas tran s45_ci_f_up_f find v(co_f) at=4599n
meas tran s45_ci_f_up_idd avg i(vdd) from=4590n to=4599n
meas tran s46_a_f_down_t find v(co_t) at=4699n
meas tran s46_a_f_down_f find v(co_f) at=4699n
meas tran s46_a_f_down_idd avg i(vdd) from=4690n to=4699n
meas tran s47_b_f_down_t find v(co_t) at=4799n
meas tran s47_b_f_down_f find v(co_f) at=4799n
meas tran s47_b_f_down_idd avg i(vdd) from=4790n to=4799n
meas tran s48_ci_f_down_t find v(co_t) at=4899n
meas tran s48_ci_f_down_f find v(co_f) at=4899n
meas tran s48_ci_f_down_idd avg i(vdd) from=4890n to=4899n
quit
.endc
.end
