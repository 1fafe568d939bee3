# ids_xor2_1

Dual-rail exclusive OR in DIMS form: one symmetric C-element (the form of `ids_c2s_1`) for each of the four minterms, and a NAND2 of the inverted minterms on each rail, so Y_T = C(A_T, B_F) + C(A_F, B_T) and Y_F = C(A_T, B_T) + C(A_F, B_F). An output rail rises once both input pairs carry data and falls once both are back at the spacer. The true half and the false half lie in ring pairs of their own, and every drain of one is at least HR.DRAIN (2.0 um) from every drain of the other.
All devices are thick-oxide (`sg13_hv_nmos`, `sg13_hv_pmos`, L = 0.45 um) on the `ids_hv` template, and the cell takes 260.467 um2.
The figures place this cell beside the kit's `sg13g2_xor2_1`, a single-rail static XOR2 at 1.2 V, whose A to X arc stands beside A_T to Y_T.
The kit's `sg13g2_xor2_1` takes 14.515 um2, so this cell takes 17.94 times its area.

## Devices

| devices | type | drain, gate, source | W (um) | reason |
|---|---|---|---|---|
| MN1_TF | NMOS | qn_tf, A_T, n1_tf | 1.2 | Each minterm is an `ids_c2s_1` with its sizes, so it switches and holds as the library's C-element. The first series pairs take the widest fingers. |
| MN2_TF | NMOS | n1_tf, B_F, VSS | 1.2 |  |
| MP1_TF | PMOS | qn_tf, B_F, p1_tf | 2.8 |  |
| MP2_TF | PMOS | p1_tf, A_T, VDD | 2.8 |  |
| MN1_FT | NMOS | qn_ft, A_F, n1_ft | 1.2 |  |
| MN2_FT | NMOS | n1_ft, B_T, VSS | 1.2 |  |
| MP1_FT | PMOS | qn_ft, B_T, p1_ft | 2.8 |  |
| MP2_FT | PMOS | p1_ft, A_F, VDD | 2.8 |  |
| MN1_TT | NMOS | qn_tt, A_T, n1_tt | 1.2 |  |
| MN2_TT | NMOS | n1_tt, B_T, VSS | 1.2 |  |
| MP1_TT | PMOS | qn_tt, B_T, p1_tt | 2.8 |  |
| MP2_TT | PMOS | p1_tt, A_T, VDD | 2.8 |  |
| MN1_FF | NMOS | qn_ff, A_F, n1_ff | 1.2 |  |
| MN2_FF | NMOS | n1_ff, B_F, VSS | 1.2 |  |
| MP1_FF | PMOS | qn_ff, B_F, p1_ff | 2.8 |  |
| MP2_FF | PMOS | p1_ff, A_F, VDD | 2.8 |  |
| MN3_TF | NMOS | qn_tf, B_F, n2_tf | 0.6 | The second pairs and the bridges at half width, as in `ids_c2s_1`. |
| MN4_TF | NMOS | n2_tf, A_T, VSS | 0.6 |  |
| MN5_TF | NMOS | n1_tf, q_tf, n2_tf | 0.6 |  |
| MP3_TF | PMOS | qn_tf, A_T, p2_tf | 1.4 |  |
| MP4_TF | PMOS | p2_tf, B_F, VDD | 1.4 |  |
| MP5_TF | PMOS | p1_tf, q_tf, p2_tf | 1.4 |  |
| MN3_FT | NMOS | qn_ft, B_T, n2_ft | 0.6 |  |
| MN4_FT | NMOS | n2_ft, A_F, VSS | 0.6 |  |
| MN5_FT | NMOS | n1_ft, q_ft, n2_ft | 0.6 |  |
| MP3_FT | PMOS | qn_ft, A_F, p2_ft | 1.4 |  |
| MP4_FT | PMOS | p2_ft, B_T, VDD | 1.4 |  |
| MP5_FT | PMOS | p1_ft, q_ft, p2_ft | 1.4 |  |
| MN3_TT | NMOS | qn_tt, B_T, n2_tt | 0.6 |  |
| MN4_TT | NMOS | n2_tt, A_T, VSS | 0.6 |  |
| MN5_TT | NMOS | n1_tt, q_tt, n2_tt | 0.6 |  |
| MP3_TT | PMOS | qn_tt, A_T, p2_tt | 1.4 |  |
| MP4_TT | PMOS | p2_tt, B_T, VDD | 1.4 |  |
| MP5_TT | PMOS | p1_tt, q_tt, p2_tt | 1.4 |  |
| MN3_FF | NMOS | qn_ff, B_F, n2_ff | 0.6 |  |
| MN4_FF | NMOS | n2_ff, A_F, VSS | 0.6 |  |
| MN5_FF | NMOS | n1_ff, q_ff, n2_ff | 0.6 |  |
| MP3_FF | PMOS | qn_ff, A_F, p2_ff | 1.4 |  |
| MP4_FF | PMOS | p2_ff, B_F, VDD | 1.4 |  |
| MP5_FF | PMOS | p1_ff, q_ff, p2_ff | 1.4 |  |
| MN6_TF | NMOS | q_tf, qn_tf, VSS | 1 | The inverter of each C-element drives only its own bridge gates here, and keeps the size of `ids_c2s_1`'s output inverter. |
| MP6_TF | PMOS | q_tf, qn_tf, VDD | 2.45 |  |
| MN6_FT | NMOS | q_ft, qn_ft, VSS | 1 |  |
| MP6_FT | PMOS | q_ft, qn_ft, VDD | 2.45 |  |
| MN6_TT | NMOS | q_tt, qn_tt, VSS | 1 |  |
| MP6_TT | PMOS | q_tt, qn_tt, VDD | 2.45 |  |
| MN6_FF | NMOS | q_ff, qn_ff, VSS | 1 |  |
| MP6_FF | PMOS | q_ff, qn_ff, VDD | 2.45 |  |
| MN7_T | NMOS | Y_T, qn_tf, nt | 1.2 | The NAND2 of each rail takes `ids_inv_1`'s PMOS, so the rail rises as hard as the library's inverter drives. Its series NMOS take the template's widest finger (1.2 um), and two in series act as about one 0.6 um device, against the inverter's 1.0 um. |
| MN8_T | NMOS | nt, qn_ft, VSS | 1.2 |  |
| MP7_T | PMOS | Y_T, qn_tf, VDD | 2.45 |  |
| MP8_T | PMOS | Y_T, qn_ft, VDD | 2.45 |  |
| MN7_F | NMOS | Y_F, qn_tt, nf | 1.2 |  |
| MN8_F | NMOS | nf, qn_ff, VSS | 1.2 |  |
| MP7_F | PMOS | Y_F, qn_tt, VDD | 2.45 |  |
| MP8_F | PMOS | Y_F, qn_ff, VDD | 2.45 |  |

## Pins

| pin | direction | capacitance at tt (fF) | capacitance at ss (fF) |
|---|---|---|---|
| A_T | input | 23.31 | 22.52 |
| A_F | input | 26.21 | 25.42 |
| B_T | input | 24.59 | 23.74 |
| B_F | input | 24.79 | 23.90 |
| Y_T | output, at most 200 fF | | |
| Y_F | output, at most 200 fF | | |
| VDD | power rail | | |
| VSS | ground rail | | |

## Figures

Timing and energy are read at an input slew of 100 ps and a load of 8 fF, the entry that the Verilog model's delays take.

| figure | tt, 3.3 V, 25 C | ss, 3.0 V, 125 C | sg13g2_xor2_1 (typical, 1.20 V, 25 C) |
|---|---|---|---|
| delay A_T to Y_T, Y_T rising (ps) | 163.2 | 242.0 | 151.4 |
| delay A_T to Y_T, Y_T falling (ps) | 221.8 | 334.8 | 137.0 |
| transition, Y_T rising (ps) | 81.7 | 125.2 | 98.2 |
| transition, Y_T falling (ps) | 86.3 | 136.8 | 78.4 |
| internal energy from A_T, one rise and one fall of Y_T (fJ) | 480.7 | 386.3 | 39.9 |
| delay A_T to Y_F, Y_F rising (ps) | 162.0 | 240.1 |  |
| delay A_T to Y_F, Y_F falling (ps) | 220.3 | 332.5 |  |
| transition, Y_F rising (ps) | 81.9 | 125.6 |  |
| transition, Y_F falling (ps) | 85.8 | 136.5 |  |
| internal energy from A_T, one rise and one fall of Y_F (fJ) | 470.5 | 379.5 |  |
| delay A_F to Y_T, Y_T rising (ps) | 170.5 | 253.0 |  |
| delay A_F to Y_T, Y_T falling (ps) | 216.0 | 324.9 |  |
| internal energy from A_F, one rise and one fall of Y_T (fJ) | 490.5 | 395.0 |  |
| delay A_F to Y_F, Y_F rising (ps) | 171.7 | 254.9 |  |
| delay A_F to Y_F, Y_F falling (ps) | 217.0 | 326.6 |  |
| internal energy from A_F, one rise and one fall of Y_F (fJ) | 492.0 | 396.4 |  |
| delay B_T to Y_T, Y_T rising (ps) | 177.4 | 263.5 | 147.9 |
| delay B_T to Y_T, Y_T falling (ps) | 199.5 | 298.6 | 132.6 |
| internal energy from B_T, one rise and one fall of Y_T (fJ) | 457.7 | 369.3 | 36.3 |
| delay B_T to Y_F, Y_F rising (ps) | 169.1 | 251.0 |  |
| delay B_T to Y_F, Y_F falling (ps) | 204.8 | 307.9 |  |
| internal energy from B_T, one rise and one fall of Y_F (fJ) | 442.4 | 357.8 |  |
| delay B_F to Y_T, Y_T rising (ps) | 170.2 | 252.8 |  |
| delay B_F to Y_T, Y_T falling (ps) | 206.2 | 310.2 |  |
| internal energy from B_F, one rise and one fall of Y_T (fJ) | 444.9 | 359.7 |  |
| delay B_F to Y_F, Y_F rising (ps) | 178.5 | 265.3 |  |
| delay B_F to Y_F, Y_F falling (ps) | 200.5 | 300.3 |  |
| internal energy from B_F, one rise and one fall of Y_F (fJ) | 460.6 | 372.0 |  |
| input capacitance A_T (fF) | 23.31 | 22.52 | 5.75 |
| input capacitance A_F (fF) | 26.21 | 25.42 |  |
| input capacitance B_T (fF) | 24.59 | 23.74 | 5.14 |
| input capacitance B_F (fF) | 24.79 | 23.90 |  |
| leakage, mean of the states (pW) | 7.4 | 1.06e+03 | 185 |
| area (um2) | 260.467 | 260.467 | 14.515 |

## Runs

- tt: `lib/idle_spacer_tt_3p30V_25C.lib`, ngspice runs of char/characterise.py at 0d43fa6-dirty.
- ss: `lib/idle_spacer_ss_3p00V_125C.lib`, ngspice runs of char/characterise.py at 0d43fa6-dirty.
- sg13g2_xor2_1: the kit's `sg13g2_stdcell_typ_1p20V_25C.lib`, read at the same slew and load by linear interpolation in its tables, with its A as our A_T, its B as our B_T, its X as our Y_T.
