# ids_c2s_1

Symmetric C-element (van Berkel form): each pull network is two series pairs bridged by a device gated by Q, so the feedback sits inside the pull networks and no device fights a keeper. Q rises once A and B are both high, falls once both are low, and holds otherwise.
All devices are thick-oxide (`sg13_hv_nmos`, `sg13_hv_pmos`, L = 0.45 um) on the `ids_hv` template, and the cell takes 61.286 um2.
The kit has no C-element. The figures place this cell beside the library's other C-element, `ids_c2_1`, and beside `sg13g2_dlhq_1`, the kit's nearest state-holding cell, whose D to Q arc stands beside A to Q.
The kit's `sg13g2_dlhq_1` takes 30.845 um2, so this cell takes 1.99 times its area.

## Devices

| devices | type | drain, gate, source | W (um) | reason |
|---|---|---|---|---|
| MN1 | NMOS | qn, A, n1 | 1.2 | The first series pair of each network takes the widest fingers, so the switching edges are as fast as the standard C-element's. |
| MN2 | NMOS | n1, B, VSS | 1.2 |  |
| MP1 | PMOS | qn, B, p1 | 2.8 |  |
| MP2 | PMOS | p1, A, VDD | 2.8 |  |
| MN3 | NMOS | qn, B, n2 | 0.6 | The second pair and the bridge carry the held state and help the first pair switch. At half width they hold qn against leakage at every corner and keep the input capacitance down. |
| MN4 | NMOS | n2, A, VSS | 0.6 |  |
| MN5 | NMOS | n1, Q, n2 | 0.6 |  |
| MP3 | PMOS | qn, A, p2 | 1.4 |  |
| MP4 | PMOS | p2, B, VDD | 1.4 |  |
| MP5 | PMOS | p1, Q, p2 | 1.4 |  |
| MN6 | NMOS | Q, qn, VSS | 1 | The output inverter is `ids_inv_1`'s, so Q drives like the library's inverter. |
| MP6 | PMOS | Q, qn, VDD | 2.45 |  |

## Pins

| pin | direction | capacitance at tt (fF) | capacitance at ss (fF) |
|---|---|---|---|
| A | input | 12.90 | 12.43 |
| B | input | 12.82 | 12.34 |
| Q | output, at most 200 fF | | |
| VDD | power rail | | |
| VSS | ground rail | | |

## Figures

Timing and energy are read at an input slew of 100 ps and a load of 8 fF, the entry that the Verilog model's delays take.

| figure | ids_c2s_1, tt, 3.3 V, 25 C | ids_c2s_1, ss, 3.0 V, 125 C | ids_c2_1, tt | ids_c2_1, ss | sg13g2_dlhq_1 (typical, 1.20 V, 25 C) |
|---|---|---|---|---|---|
| delay A to Q, Q rising (ps) | 152.7 | 229.6 | 178.0 | 259.4 | 231.9 |
| delay A to Q, Q falling (ps) | 189.1 | 278.3 | 221.6 | 324.1 | 208.1 |
| transition, Q rising (ps) | 83.5 | 129.2 | 83.7 | 128.9 | 44.1 |
| transition, Q falling (ps) | 79.8 | 119.6 | 81.7 | 122.4 | 35.6 |
| internal energy from A, one rise and one fall of Q (fJ) | 330.7 | 267.8 | 309.2 | 245.4 | 29.9 |
| delay B to Q, Q rising (ps) | 161.4 | 242.0 | 154.2 | 230.8 |  |
| delay B to Q, Q falling (ps) | 180.5 | 264.4 | 209.2 | 310.2 |  |
| internal energy from B, one rise and one fall of Q (fJ) | 323.6 | 262.3 | 290.1 | 229.7 |  |
| input capacitance A (fF) | 12.90 | 12.43 | 8.08 | 7.76 | 2.28 |
| input capacitance B (fF) | 12.82 | 12.34 | 7.35 | 7.03 |  |
| leakage, mean of the states (pW) | 1.54 | 236 | 1.26 | 178 | 369 |
| area (um2) | 61.286 | 61.286 | 49.795 | 49.795 | 30.845 |

## Runs

- tt: `lib/idle_spacer_tt_3p30V_25C.lib`, ngspice runs of char/characterise.py at 0d43fa6-dirty.
- ss: `lib/idle_spacer_ss_3p00V_125C.lib`, ngspice runs of char/characterise.py at 0d43fa6-dirty.
- sg13g2_dlhq_1: the kit's `sg13g2_stdcell_typ_1p20V_25C.lib`, read at the same slew and load by linear interpolation in its tables, with its D as our A.
