# Lowest supply of the C-elements

The least VDD at which each C-element, loaded with 8 fF, takes every level of the sequence A up, B up, A down, B down, B up, A up, B down, A down, each toggle given 100 ns. It is bisected between 0.3 V and 3.3 V in 9 steps (about 6 mV) on the extracted netlists, and written by `benches/supply/lowest_vdd.py`.
Run: `benches/supply/lowest_vdd.py` at f667e12-dirty, 220 ngspice runs.

| process | temperature (C) | `ids_c2_1` (V) | `ids_c2s_1` (V) |
|---|---|---|---|
| tt | -40 | 0.652 | 0.646 |
| tt | 125 | 0.523 | 0.464 |
| ss | -40 | 0.722 | 0.716 |
| ss | 125 | 0.599 | 0.546 |
| ff | -40 | 0.587 | 0.575 |
| ff | 125 | 0.446 | 0.382 |
| sf | -40 | 0.722 | 0.657 |
| sf | 125 | 0.622 | 0.499 |
| fs | -40 | 0.804 | 0.663 |
| fs | 125 | 0.464 | 0.452 |
