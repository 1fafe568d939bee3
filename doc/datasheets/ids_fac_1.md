# ids_fac_1

Dual-rail carry of a full adder: one NCL TH23 gate with hysteresis per rail, CO_T = TH23(A_T, B_T, CI_T) and CO_F = TH23(A_F, B_F, CI_F), in the complementary static form. A rail rises once two of its three inputs are high and falls only once all three are low. The pull-down of the inner node zn is AB + (A+B)(CI+CO) + CI CO and its pull-up the exact complement, so no device fights another and there is no keeper. The true half and the false half lie in ring pairs of their own, at least HR.DRAIN (2.0 um) apart.
All devices are thick-oxide (`sg13_hv_nmos`, `sg13_hv_pmos`, L = 0.45 um) on the `ids_hv` template, and the cell takes 157.046 um2.
The kit has no majority or threshold gate. The figures place this cell beside `sg13g2_a21o_1`, the kit's nearest majority-type gate, whose A1, A2 and B1 to X arcs stand beside A_T, B_T and CI_T to CO_T.
The kit's `sg13g2_a21o_1` takes 12.701 um2, so this cell takes 12.37 times its area.

## Devices

| devices | type | drain, gate, source | W (um) | reason |
|---|---|---|---|---|
| MP1_T | PMOS | reset_b_t, B_T, VDD | 2.8 | The reset chain is three PMOS in series, so it takes the widest finger (2.8 um). |
| MP2_T | PMOS | reset_ab_t, A_T, reset_b_t | 2.8 |  |
| MP3_T | PMOS | zn_t, CI_T, reset_ab_t | 2.8 |  |
| MP1_F | PMOS | reset_b_f, B_F, VDD | 2.8 |  |
| MP2_F | PMOS | reset_ab_f, A_F, reset_b_f | 2.8 |  |
| MP3_F | PMOS | zn_f, CI_F, reset_ab_f | 2.8 |  |
| MN1_T | NMOS | zn_t, A_T, set_ab_t | 1.2 | The set paths are two NMOS in series and take the widest NMOS finger (1.2 um). |
| MN2_T | NMOS | set_ab_t, B_T, VSS | 1.2 |  |
| MN3_T | NMOS | set_or_t, A_T, VSS | 1.2 |  |
| MN4_T | NMOS | set_or_t, B_T, VSS | 1.2 |  |
| MN5_T | NMOS | zn_t, CI_T, set_or_t | 1.2 |  |
| MN1_F | NMOS | zn_f, A_F, set_ab_f | 1.2 |  |
| MN2_F | NMOS | set_ab_f, B_F, VSS | 1.2 |  |
| MN3_F | NMOS | set_or_f, A_F, VSS | 1.2 |  |
| MN4_F | NMOS | set_or_f, B_F, VSS | 1.2 |  |
| MN5_F | NMOS | zn_f, CI_F, set_or_f | 1.2 |  |
| MP4_T | PMOS | zn_t, CO_T, reset_ab_t | 1.4 | The hold-0 paths, gated by CO, only carry the held state, so they take half width and keep the input load down. |
| MP5_T | PMOS | hold_or_t, A_T, VDD | 1.4 |  |
| MP6_T | PMOS | hold_or_t, B_T, VDD | 1.4 |  |
| MP7_T | PMOS | hold_orz_t, CO_T, hold_or_t | 1.4 |  |
| MP8_T | PMOS | zn_t, CI_T, hold_orz_t | 1.4 |  |
| MP4_F | PMOS | zn_f, CO_F, reset_ab_f | 1.4 |  |
| MP5_F | PMOS | hold_or_f, A_F, VDD | 1.4 |  |
| MP6_F | PMOS | hold_or_f, B_F, VDD | 1.4 |  |
| MP7_F | PMOS | hold_orz_f, CO_F, hold_or_f | 1.4 |  |
| MP8_F | PMOS | zn_f, CI_F, hold_orz_f | 1.4 |  |
| MN6_T | NMOS | zn_t, CO_T, set_or_t | 0.6 | The hold-1 paths, gated by CO, at half width for the same reason. |
| MN7_T | NMOS | zn_t, CI_T, hold_cz_t | 0.6 |  |
| MN8_T | NMOS | hold_cz_t, CO_T, VSS | 0.6 |  |
| MN6_F | NMOS | zn_f, CO_F, set_or_f | 0.6 |  |
| MN7_F | NMOS | zn_f, CI_F, hold_cz_f | 0.6 |  |
| MN8_F | NMOS | hold_cz_f, CO_F, VSS | 0.6 |  |
| MN9_T | NMOS | CO_T, zn_t, VSS | 1 | The output inverter is `ids_inv_1`'s, so each rail drives like the library's inverter. |
| MP9_T | PMOS | CO_T, zn_t, VDD | 2.45 |  |
| MN9_F | NMOS | CO_F, zn_f, VSS | 1 |  |
| MP9_F | PMOS | CO_F, zn_f, VDD | 2.45 |  |

## Pins

| pin | direction | capacitance at tt (fF) | capacitance at ss (fF) |
|---|---|---|---|
| A_T | input | 13.01 | 12.45 |
| A_F | input | 13.00 | 12.44 |
| B_T | input | 12.14 | 11.60 |
| B_F | input | 12.14 | 11.60 |
| CI_T | input | 12.04 | 11.56 |
| CI_F | input | 12.03 | 11.56 |
| CO_T | output, at most 200 fF | | |
| CO_F | output, at most 200 fF | | |
| VDD | power rail | | |
| VSS | ground rail | | |

## Figures

Timing and energy are read at an input slew of 100 ps and a load of 8 fF, the entry that the Verilog model's delays take.

| figure | tt, 3.3 V, 25 C | ss, 3.0 V, 125 C | sg13g2_a21o_1 (typical, 1.20 V, 25 C) |
|---|---|---|---|
| delay A_T to CO_T, CO_T rising (ps) | 280.0 | 416.9 | 139.9 |
| delay A_T to CO_T, CO_T falling (ps) | 353.6 | 544.3 | 142.9 |
| transition, CO_T rising (ps) | 106.5 | 163.9 | 48.9 |
| transition, CO_T falling (ps) | 123.8 | 186.7 | 42.9 |
| internal energy from A_T, one rise and one fall of CO_T (fJ) | 471.1 | 381.9 | 30.3 |
| transition, CO_F rising (ps) | 106.2 | 164.4 |  |
| transition, CO_F falling (ps) | 123.8 | 186.7 |  |
| delay A_F to CO_F, CO_F rising (ps) | 280.0 | 416.9 |  |
| delay A_F to CO_F, CO_F falling (ps) | 353.0 | 543.0 |  |
| internal energy from A_F, one rise and one fall of CO_F (fJ) | 470.8 | 381.6 |  |
| delay B_T to CO_T, CO_T rising (ps) | 255.0 | 386.1 | 141.2 |
| delay B_T to CO_T, CO_T falling (ps) | 343.8 | 525.4 | 153.1 |
| internal energy from B_T, one rise and one fall of CO_T (fJ) | 451.5 | 364.9 | 33.5 |
| delay B_F to CO_F, CO_F rising (ps) | 255.0 | 386.1 |  |
| delay B_F to CO_F, CO_F falling (ps) | 344.8 | 527.5 |  |
| internal energy from B_F, one rise and one fall of CO_F (fJ) | 452.1 | 365.5 |  |
| delay CI_T to CO_T, CO_T rising (ps) | 255.3 | 378.8 | 109.1 |
| delay CI_T to CO_T, CO_T falling (ps) | 321.5 | 486.3 | 143.9 |
| internal energy from CI_T, one rise and one fall of CO_T (fJ) | 417.9 | 338.9 | 50.1 |
| delay CI_F to CO_F, CO_F rising (ps) | 255.3 | 378.7 |  |
| delay CI_F to CO_F, CO_F falling (ps) | 321.4 | 486.1 |  |
| internal energy from CI_F, one rise and one fall of CO_F (fJ) | 417.8 | 339.1 |  |
| input capacitance A_T (fF) | 13.01 | 12.45 | 2.72 |
| input capacitance A_F (fF) | 13.00 | 12.44 |  |
| input capacitance B_T (fF) | 12.14 | 11.60 | 2.81 |
| input capacitance B_F (fF) | 12.14 | 11.60 |  |
| input capacitance CI_T (fF) | 12.04 | 11.56 | 2.63 |
| input capacitance CI_F (fF) | 12.03 | 11.56 |  |
| leakage, mean of the states (pW) | 3.23 | 515 | 158 |
| area (um2) | 157.046 | 157.046 | 12.701 |

## Runs

- tt: `lib/idle_spacer_tt_3p30V_25C.lib`, ngspice runs of char/characterise.py at 0d43fa6-dirty.
- ss: `lib/idle_spacer_ss_3p00V_125C.lib`, ngspice runs of char/characterise.py at 0d43fa6-dirty.
- sg13g2_a21o_1: the kit's `sg13g2_stdcell_typ_1p20V_25C.lib`, read at the same slew and load by linear interpolation in its tables, with its A1 as our A_T, its A2 as our B_T, its B1 as our CI_T, its X as our CO_T.
