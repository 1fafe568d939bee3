# ids_xor2_1

Dual-rail exclusive OR in DIMS form: one symmetric C-element (the form of `ids_c2s_1`) for each of the four minterms, and a NAND2 of the inverted minterms on each rail, so Y_T = C(A_T, B_F) + C(A_F, B_T) and Y_F = C(A_T, B_T) + C(A_F, B_F). An output rail rises once both input pairs carry data and falls once both are back at the spacer. The true half and the false half lie in ring pairs of their own, and every drain of one is at least HR.DRAIN (2.0 um) from every drain of the other.
All devices are thick-oxide (`sg13_hv_nmos`, `sg13_hv_pmos`, L = 0.45 um) on the `ids_hv` template, and the cell takes 268.128 um2.
The figures place this cell beside the kit's `sg13g2_xor2_1`, a single-rail static XOR2 at 1.2 V, whose A to X arc stands beside A_T to Y_T.
The kit's `sg13g2_xor2_1` takes 14.515 um2, so this cell takes 18.47 times its area.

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
| A_T | input | 26.16 | 25.35 |
| A_F | input | 27.50 | 26.70 |
| B_T | input | 27.26 | 26.39 |
| B_F | input | 27.65 | 26.78 |
| Y_T | output, at most 200 fF | | |
| Y_F | output, at most 200 fF | | |
| VDD | power rail | | |
| VSS | ground rail | | |

## Figures

Timing and energy are read at an input slew of 100 ps and a load of 8 fF, the entry that the Verilog model's delays take.

| figure | tt, 3.3 V, 25 C | ss, 3.0 V, 125 C | sg13g2_xor2_1 (typical, 1.20 V, 25 C) |
|---|---|---|---|
| delay A_T to Y_T, Y_T rising (ps) | 166.3 | 246.7 | 151.4 |
| delay A_T to Y_T, Y_T falling (ps) | 221.0 | 334.3 | 137.0 |
| transition, Y_T rising (ps) | 79.6 | 122.6 | 98.2 |
| transition, Y_T falling (ps) | 84.1 | 133.1 | 78.4 |
| internal energy from A_T, one rise and one fall of Y_T (fJ) | 490.7 | 385.9 | 39.9 |
| delay A_T to Y_F, Y_F rising (ps) | 166.7 | 247.2 |  |
| delay A_T to Y_F, Y_F falling (ps) | 221.4 | 334.9 |  |
| transition, Y_F rising (ps) | 79.7 | 122.6 |  |
| transition, Y_F falling (ps) | 84.3 | 133.3 |  |
| internal energy from A_T, one rise and one fall of Y_F (fJ) | 478.8 | 385.8 |  |
| delay A_F to Y_T, Y_T rising (ps) | 173.3 | 257.0 |  |
| delay A_F to Y_T, Y_T falling (ps) | 214.4 | 323.0 |  |
| internal energy from A_F, one rise and one fall of Y_T (fJ) | 490.7 | 394.7 |  |
| delay A_F to Y_F, Y_F rising (ps) | 173.4 | 257.1 |  |
| delay A_F to Y_F, Y_F falling (ps) | 214.4 | 323.1 |  |
| internal energy from A_F, one rise and one fall of Y_F (fJ) | 491.4 | 395.3 |  |
| delay B_T to Y_T, Y_T rising (ps) | 181.1 | 269.2 | 147.9 |
| delay B_T to Y_T, Y_T falling (ps) | 205.7 | 308.5 | 132.6 |
| internal energy from B_T, one rise and one fall of Y_T (fJ) | 470.9 | 380.4 | 36.3 |
| delay B_T to Y_F, Y_F rising (ps) | 174.4 | 259.1 |  |
| delay B_T to Y_F, Y_F falling (ps) | 212.6 | 320.4 |  |
| internal energy from B_T, one rise and one fall of Y_F (fJ) | 459.8 | 372.5 |  |
| delay B_F to Y_T, Y_T rising (ps) | 173.9 | 258.5 |  |
| delay B_F to Y_T, Y_T falling (ps) | 212.2 | 319.8 |  |
| internal energy from B_F, one rise and one fall of Y_T (fJ) | 457.3 | 370.4 |  |
| delay B_F to Y_F, Y_F rising (ps) | 181.1 | 269.2 |  |
| delay B_F to Y_F, Y_F falling (ps) | 205.9 | 308.9 |  |
| internal energy from B_F, one rise and one fall of Y_F (fJ) | 470.6 | 380.4 |  |
| input capacitance A_T (fF) | 26.16 | 25.35 | 5.75 |
| input capacitance A_F (fF) | 27.50 | 26.70 |  |
| input capacitance B_T (fF) | 27.26 | 26.39 | 5.14 |
| input capacitance B_F (fF) | 27.65 | 26.78 |  |
| leakage, mean of the states (pW) | 7.4 | 1.06e+03 | 185 |
| area (um2) | 268.128 | 268.128 | 14.515 |

## Runs

- tt: `lib/idle_spacer_tt_3p30V_25C.lib`, ngspice runs of char/characterise.py at e0c595f-dirty.
- ss: `lib/idle_spacer_ss_3p00V_125C.lib`, ngspice runs of char/characterise.py at e0c595f-dirty.
- sg13g2_xor2_1: the kit's `sg13g2_stdcell_typ_1p20V_25C.lib`, read at the same slew and load by linear interpolation in its tables, with its A as our A_T, its B as our B_T, its X as our Y_T.
