# ids_inv_1

Inverter. Y = !A (Liberty syntax).
All devices are thick-oxide (`sg13_hv_nmos`, `sg13_hv_pmos`, L = 0.45 um) on the `ids_hv` template, and the cell takes 19.152 um2.
The kit's `sg13g2_inv_1` takes 5.443 um2, so this cell takes 3.52 times its area.

## Devices

| devices | type | drain, gate, source | W (um) | reason |
|---|---|---|---|---|
| MN1 | NMOS | Y, A, VSS | 1 | PMOS at 2.45 um for the same saturation current as the 1.0 um NMOS at tt, so both edges are equally fast. |
| MP1 | PMOS | Y, A, VDD | 2.45 |  |

## Pins

| pin | direction | capacitance at tt (fF) | capacitance at ss (fF) |
|---|---|---|---|
| A | input | 7.30 | 7.02 |
| Y | output, at most 200 fF | | |
| VDD | power rail | | |
| VSS | ground rail | | |

## Figures

Timing and energy are read at an input slew of 100 ps and a load of 8 fF, the entry that the Verilog model's delays take.

| figure | tt, 3.3 V, 25 C | ss, 3.0 V, 125 C | sg13g2_inv_1 (typical, 1.20 V, 25 C) |
|---|---|---|---|
| delay A to Y, Y rising (ps) | 79.2 | 103.4 | 67.9 |
| delay A to Y, Y falling (ps) | 70.4 | 94.4 | 64.9 |
| transition, Y rising (ps) | 61.7 | 87.0 | 55.2 |
| transition, Y falling (ps) | 55.2 | 70.4 | 45.6 |
| internal energy from A, one rise and one fall of Y (fJ) | 50.5 | 37.8 | 3.1 |
| input capacitance A (fF) | 7.30 | 7.02 | 2.87 |
| leakage, mean of the states (pW) | 0.623 | 77.4 | 63 |
| area (um2) | 19.152 | 19.152 | 5.443 |

## Runs

- tt: `lib/idle_spacer_tt_3p30V_25C.lib`, ngspice runs of char/characterise.py at 0d43fa6-dirty.
- ss: `lib/idle_spacer_ss_3p00V_125C.lib`, ngspice runs of char/characterise.py at 0d43fa6-dirty.
- sg13g2_inv_1: the kit's `sg13g2_stdcell_typ_1p20V_25C.lib`, read at the same slew and load by linear interpolation in its tables.
