# ids_tap_1

Well tap: ties the NWell to VDD and the substrate to VSS, with no logic.
It is drawn on the `ids_hv` template with both tap rings and takes 7.661 um2.

## Pins

| pin | direction | capacitance at tt (fF) | capacitance at ss (fF) |
|---|---|---|---|
| VDD | power rail | | |
| VSS | ground rail | | |

## Figures

| figure | tt, 3.3 V, 25 C | ss, 3.0 V, 125 C |
|---|---|---|
| leakage, mean of the states (pW) | 0 | 0 |
| area (um2) | 7.661 | 7.661 |

## Runs

- tt: `lib/idle_spacer_tt_3p30V_25C.lib`, ngspice runs of char/characterise.py at 0d43fa6-dirty.
- ss: `lib/idle_spacer_ss_3p00V_125C.lib`, ngspice runs of char/characterise.py at 0d43fa6-dirty.
- The extracted netlist of this cell holds no device, so its leakage in simulation is zero. The well junctions that it biases are not modelled there.
