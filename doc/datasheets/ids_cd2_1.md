# ids_cd2_1

Completion detector of two dual-rail inputs: an OR2 of each input pair feeds a symmetric C-element (the form of `ids_c2s_1`), so CD = C(A_T + A_F, B_T + B_F). CD rises once both input pairs carry data and falls once both are back at the spacer, and holds while only one is.
All devices are thick-oxide (`sg13_hv_nmos`, `sg13_hv_pmos`, L = 0.45 um) on the `ids_hv` template, and the cell takes 118.742 um2.
The kit has no completion detector. The figures place this cell beside `sg13g2_or2_1`, the kit cell of its first stage, whose A and B to X arcs stand beside A_T and B_T to CD.
The kit's `sg13g2_or2_1` takes 9.072 um2, so this cell takes 13.09 times its area.

## Devices

| devices | type | drain, gate, source | W (um) | reason |
|---|---|---|---|---|
| MN1 | NMOS | a_n, A_T, VSS | 0.6 | Each NOR2 stacks two PMOS of the widest finger (2.8 um), which pull up about as hard as one 1.4 um device, against one 0.6 um NMOS, the ratio of `ids_inv_1`. |
| MN2 | NMOS | a_n, A_F, VSS | 0.6 |  |
| MP1 | PMOS | pa, A_F, VDD | 2.8 |  |
| MP2 | PMOS | a_n, A_T, pa | 2.8 |  |
| MN4 | NMOS | b_n, B_T, VSS | 0.6 |  |
| MN5 | NMOS | b_n, B_F, VSS | 0.6 |  |
| MP4 | PMOS | pb, B_F, VDD | 2.8 |  |
| MP5 | PMOS | b_n, B_T, pb | 2.8 |  |
| MN3 | NMOS | a_or, a_n, VSS | 1 | The OR2 inverters are `ids_inv_1`'s and drive the C-element's inputs. |
| MP3 | PMOS | a_or, a_n, VDD | 2.45 |  |
| MN6 | NMOS | b_or, b_n, VSS | 1 |  |
| MP6 | PMOS | b_or, b_n, VDD | 2.45 |  |
| MN7 | NMOS | qn, a_or, n1 | 1.2 | The C-element is `ids_c2s_1` with its sizes. The first series pairs take the widest fingers. |
| MN8 | NMOS | n1, b_or, VSS | 1.2 |  |
| MP7 | PMOS | qn, b_or, p1 | 2.8 |  |
| MP8 | PMOS | p1, a_or, VDD | 2.8 |  |
| MN9 | NMOS | qn, b_or, n2 | 0.6 | The second pair and the bridge at half width, as in `ids_c2s_1`. |
| MN10 | NMOS | n2, a_or, VSS | 0.6 |  |
| MN11 | NMOS | n1, CD, n2 | 0.6 |  |
| MP9 | PMOS | qn, a_or, p2 | 1.4 |  |
| MP10 | PMOS | p2, b_or, VDD | 1.4 |  |
| MP11 | PMOS | p1, CD, p2 | 1.4 |  |
| MN12 | NMOS | CD, qn, VSS | 1 | The output inverter is `ids_inv_1`'s, so CD drives like the library's inverter. |
| MP12 | PMOS | CD, qn, VDD | 2.45 |  |

## Pins

| pin | direction | capacitance at tt (fF) | capacitance at ss (fF) |
|---|---|---|---|
| A_T | input | 7.00 | 6.75 |
| A_F | input | 6.31 | 6.06 |
| B_T | input | 6.99 | 6.74 |
| B_F | input | 6.29 | 6.04 |
| CD | output, at most 200 fF | | |
| VDD | power rail | | |
| VSS | ground rail | | |

## Figures

Timing and energy are read at an input slew of 100 ps and a load of 8 fF, the entry that the Verilog model's delays take.

| figure | tt, 3.3 V, 25 C | ss, 3.0 V, 125 C | sg13g2_or2_1 (typical, 1.20 V, 25 C) |
|---|---|---|---|
| delay A_T to CD, CD rising (ps) | 326.0 | 482.2 | 115.4 |
| delay A_T to CD, CD falling (ps) | 368.7 | 545.5 | 143.5 |
| transition, CD rising (ps) | 81.9 | 126.8 | 45.0 |
| transition, CD falling (ps) | 78.1 | 116.9 | 43.7 |
| internal energy from A_T, one rise and one fall of CD (fJ) | 652.8 | 522.9 | 13.4 |
| delay A_F to CD, CD rising (ps) | 355.0 | 522.4 |  |
| delay A_F to CD, CD falling (ps) | 374.5 | 560.5 |  |
| internal energy from A_F, one rise and one fall of CD (fJ) | 689.0 | 552.2 |  |
| delay B_T to CD, CD rising (ps) | 332.3 | 491.4 | 108.0 |
| delay B_T to CD, CD falling (ps) | 346.7 | 512.4 | 139.5 |
| internal energy from B_T, one rise and one fall of CD (fJ) | 640.5 | 512.8 | 11.7 |
| delay B_F to CD, CD rising (ps) | 361.4 | 531.6 |  |
| delay B_F to CD, CD falling (ps) | 352.5 | 527.4 |  |
| internal energy from B_F, one rise and one fall of CD (fJ) | 676.8 | 542.5 |  |
| input capacitance A_T (fF) | 7.00 | 6.75 | 2.47 |
| input capacitance A_F (fF) | 6.31 | 6.06 |  |
| input capacitance B_T (fF) | 6.99 | 6.74 | 2.30 |
| input capacitance B_F (fF) | 6.29 | 6.04 |  |
| leakage, mean of the states (pW) | 3.95 | 610 | 115 |
| area (um2) | 118.742 | 118.742 | 9.072 |

## Runs

- tt: `lib/idle_spacer_tt_3p30V_25C.lib`, ngspice runs of char/characterise.py at 0d43fa6-dirty.
- ss: `lib/idle_spacer_ss_3p00V_125C.lib`, ngspice runs of char/characterise.py at 0d43fa6-dirty.
- sg13g2_or2_1: the kit's `sg13g2_stdcell_typ_1p20V_25C.lib`, read at the same slew and load by linear interpolation in its tables, with its A as our A_T, its B as our B_T, its X as our CD.
