# ids_c2_1

Standard static C-element: series stacks on an inner node qn, an output inverter, and a weak feedback keeper. Q rises once A and B are both high, falls once both are low, and holds otherwise.
All devices are thick-oxide (`sg13_hv_nmos`, `sg13_hv_pmos`, L = 0.45 um) on the `ids_hv` template, and the cell takes 49.795 um2.
The kit has no C-element. The figures place this cell beside the library's other C-element, `ids_c2s_1`, and beside `sg13g2_dlhq_1`, the kit's nearest state-holding cell, whose D to Q arc stands beside A to Q.
The kit's `sg13g2_dlhq_1` takes 30.845 um2, so this cell takes 1.61 times its area.

## Devices

| devices | type | drain, gate, source | W (um) | reason |
|---|---|---|---|---|
| MN1 | NMOS | qn, A, n1 | 1.2 | The stacks take the template's widest fingers (1.2 um NMOS, 2.8 um PMOS). Two in series they drive about as hard as the inverter, and they must overpower the keeper. |
| MN2 | NMOS | n1, B, VSS | 1.2 |  |
| MP1 | PMOS | qn, A, p1 | 2.8 |  |
| MP2 | PMOS | p1, B, VDD | 2.8 |  |
| MN3 | NMOS | Q, qn, VSS | 1 | The output inverter is `ids_inv_1`'s, so Q drives like the library's inverter. |
| MP3 | PMOS | Q, qn, VDD | 2.45 |  |
| MN4 | NMOS | qn, Q, k1 | 0.3 | The NMOS keeper is three 0.3 um devices in series. Against the PMOS stack it leaves qn at 0.87 of VDD or more at every corner (tt, ss, ff, sf, fs) at -40 C and 125 C from 3.6 V down to 0.8 V, and at 0.77 at 0.7 V (fs, -40 C). At 0.6 V it holds at tt, ss and ff, and wins at fs, -40 C (qn at 0.24 of VDD). In a schematic-level deck one 0.3 um device left qn at 0.09 of VDD at fs, -40 C, 0.9 V, because the stacked PMOS are weakest there. |
| MN5 | NMOS | k1, Q, k2 | 0.3 |  |
| MN6 | NMOS | k2, Q, VSS | 0.3 |  |
| MP4 | PMOS | qn, Q, VDD | 0.3 | The PMOS keeper is one 0.3 um device. The NMOS stack pulls qn to 0.07 of VDD or less against it from 3.6 V down to 0.8 V, and 0.10 at 0.7 V. At 0.6 V it holds at tt, ss and ff, and wins at sf (qn at 0.98 of VDD at -40 C and 0.77 at 125 C). |

The keeper figures come from `tests/cases/ids_c2_1_keeper.sp` on the extracted netlist at b88bf94, at the points that `tests/test_c_elements.py` runs. The output Q is held by a source at its level before the stack switches, so the keeper is fully on.

## Pins

| pin | direction | capacitance at tt (fF) | capacitance at ss (fF) |
|---|---|---|---|
| A | input | 8.08 | 7.76 |
| B | input | 7.35 | 7.03 |
| Q | output, at most 200 fF | | |
| VDD | power rail | | |
| VSS | ground rail | | |

## Figures

Timing and energy are read at an input slew of 100 ps and a load of 8 fF, the entry that the Verilog model's delays take.

| figure | ids_c2_1, tt, 3.3 V, 25 C | ids_c2_1, ss, 3.0 V, 125 C | ids_c2s_1, tt | ids_c2s_1, ss | sg13g2_dlhq_1 (typical, 1.20 V, 25 C) |
|---|---|---|---|---|---|
| delay A to Q, Q rising (ps) | 178.0 | 259.4 | 152.7 | 229.6 | 231.9 |
| delay A to Q, Q falling (ps) | 221.6 | 324.1 | 189.1 | 278.3 | 208.1 |
| transition, Q rising (ps) | 83.7 | 128.9 | 83.5 | 129.2 | 44.1 |
| transition, Q falling (ps) | 81.7 | 122.4 | 79.8 | 119.6 | 35.6 |
| internal energy from A, one rise and one fall of Q (fJ) | 309.2 | 245.4 | 330.7 | 267.8 | 29.9 |
| delay B to Q, Q rising (ps) | 154.2 | 230.8 | 161.4 | 242.0 |  |
| delay B to Q, Q falling (ps) | 209.2 | 310.2 | 180.5 | 264.4 |  |
| internal energy from B, one rise and one fall of Q (fJ) | 290.1 | 229.7 | 323.6 | 262.3 |  |
| input capacitance A (fF) | 8.08 | 7.76 | 12.90 | 12.43 | 2.28 |
| input capacitance B (fF) | 7.35 | 7.03 | 12.82 | 12.34 |  |
| leakage, mean of the states (pW) | 1.26 | 178 | 1.54 | 236 | 369 |
| area (um2) | 49.795 | 49.795 | 61.286 | 61.286 | 30.845 |

## Runs

- tt: `lib/idle_spacer_tt_3p30V_25C.lib`, ngspice runs of char/characterise.py at 0d43fa6-dirty.
- ss: `lib/idle_spacer_ss_3p00V_125C.lib`, ngspice runs of char/characterise.py at 0d43fa6-dirty.
- sg13g2_dlhq_1: the kit's `sg13g2_stdcell_typ_1p20V_25C.lib`, read at the same slew and load by linear interpolation in its tables, with its D as our A.
