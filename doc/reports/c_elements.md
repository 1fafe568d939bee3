# The two C-elements side by side

The DIMS cells (`ids_xor2_1`, `ids_fas_1`) and the adder's joins are built from the symmetric C-element `ids_c2s_1`.
Its feedback sits inside the pull networks, so no device fights a keeper, and a struck inner node is restored through a series path of 0.6 um to 1.2 um devices rather than through a 0.3 um keeper.
Its least critical charge is 1.63 times that of `ids_c2_1` at tt and 1.67 times at ss, its average delay at 3.3 V is 10 % shorter, and at the skewed corners it switches at a lower supply (`doc/reports/c_element_supply.md`).
It costs 23 % more cell area, 60 % more capacitance on A, 9 % more switching energy and 22 % more leakage at 3.3 V.
`ids_c2_1` stays where the plan places it, in the completion tree, where its smaller input capacitance loads the OR gates less.

## Table 1 of A Study on Self-Timed Asynchronous Subthreshold Logic, again

The rows of Table 1 of A Study on Self-Timed Asynchronous Subthreshold Logic (section 3.1) for our two cells, on the extracted netlists at tt, 25 C.
Delay and energy are the means over the four arcs (A and B to Q, rising and falling), with a 100 ps input slew and a 8 fF load, and the energy is the internal energy of `char/walks.py` (from VDD, less leakage and less the load's C VDD^2 on a rising output).
Leakage is the mean over the six held states. The low supply, 0.61 V, is the lowest at which both cells switch at tt, 25 C (0.605 V for `ids_c2_1` and 0.581 V for `ids_c2s_1`, by `benches/supply/lowest_vdd.py`), rounded up to 10 mV.

| parameter | `ids_c2_1`, 3.3 V | `ids_c2s_1`, 3.3 V | `ids_c2_1`, 0.61 V | `ids_c2s_1`, 0.61 V |
|---|---|---|---|---|
| transistor area, sum of W L (um2) | 5.692 | 7.853 | | |
| cell area (um2) | 49.795 | 61.286 | | |
| average delay (ps) | 190.7 | 171.0 | 55752.4 | 39889.0 |
| average switching energy (fJ) | 149.9 | 163.8 | 4.6 | 3.6 |
| average leakage (pW) | 1.26 | 1.54 | 0.081 | 0.103 |

In Table 1 the symmetric form has more transistor area, less delay, more energy and more leakage. At 3.3 V ours agree in transistor area, delay, energy, leakage.

Each arc's delay, in ps:

| arc | `ids_c2_1`, 3.3 V | `ids_c2s_1`, 3.3 V | `ids_c2_1`, 0.61 V | `ids_c2s_1`, 0.61 V |
|---|---|---|---|---|
| A to Q rise | 178.0 | 152.8 | 69016.5 | 40993.8 |
| A to Q fall | 221.6 | 189.3 | 44077.8 | 38705.0 |
| B to Q rise | 154.1 | 161.4 | 67239.7 | 41559.7 |
| B to Q fall | 209.3 | 180.7 | 42675.4 | 38297.6 |

## Critical charge of each node

The least charge that flips each node, from `benches/qcrit/` on the extracted netlists, over every held state in which the strike's polarity can upset it, with the state that gave it. A dash marks a node that the cell does not have, and "never exposed" a node that no held state leaves open to its junction's polarity.

| node | role | `ids_c2_1`, tt (fC) | `ids_c2s_1`, tt (fC) | `ids_c2_1`, ss (fC) | `ids_c2s_1`, ss (fC) |
|---|---|---|---|---|---|
| qn | inner node, !Q | 34.29 (A=1 B=0 IQ=0, down) | 55.73 (A=0 B=1 IQ=0, down) | 26.18 (A=1 B=0 IQ=0, down) | 43.71 (A=0 B=1 IQ=0, down) |
| Q | output | 132.2 (A=1 B=0 IQ=0, up) | 121.9 (A=0 B=1 IQ=0, up) | 112.4 (A=1 B=0 IQ=0, up) | 103.7 (A=0 B=1 IQ=0, up) |
| n1 | NMOS series node | 34.29 (A=1 B=0 IQ=0, down) | 65.52 (A=1 B=0 IQ=0, down) | 26.18 (A=1 B=0 IQ=0, down) | 51.4 (A=1 B=0 IQ=0, down) |
| n2 | NMOS series node | - | 55.73 (A=0 B=1 IQ=0, down) | - | 43.71 (A=0 B=1 IQ=0, down) |
| p1 | PMOS series node | 35.23 (A=0 B=1 IQ=1, up) | 69.16 (A=1 B=0 IQ=1, up) | 29.16 (A=0 B=1 IQ=1, up) | 54.25 (A=1 B=0 IQ=1, up) |
| p2 | PMOS series node | - | 62.08 (A=0 B=1 IQ=1, up) | - | 50.03 (A=0 B=1 IQ=1, up) |
| k1 | keeper series node | never exposed | - | never exposed | - |
| k2 | keeper series node | never exposed | - | never exposed | - |

## Distance between nodes that one strike can upset together

A pair of nodes matters where some held state leaves both open to a strike, so that one particle whose charge reaches both pushes the stored state the same way at each. The distance is the least edge-to-edge distance between the two nodes' source and drain diffusions, measured from the GDS by `benches/spacing/node_spacing.py`, which names the layout nets by comparing the extracted layout with the schematic. Pairs of nodes that no state exposes together are left out.

`ids_c2_1`:

| nodes | distance (um) | critical charges at tt (fC) | states that expose both |
|---|---|---|---|
| n1, qn | 0.450 | 34.29, 34.29 | A=1 B=0 IQ=0 |
| p1, qn | 0.450 | 35.23, 34.29 | A=0 B=1 IQ=1 |
| Q, qn | 2.710 | 132.2, 34.29 | A=0 B=0 IQ=0; A=0 B=1 IQ=0; A=0 B=1 IQ=1; A=1 B=0 IQ=0; A=1 B=0 IQ=1; A=1 B=1 IQ=1 |
| n1, Q | 3.570 | 34.29, 132.2 | A=1 B=0 IQ=0 |
| p1, Q | 3.570 | 35.23, 132.2 | A=0 B=1 IQ=1 |

`ids_c2s_1`:

| nodes | distance (um) | critical charges at tt (fC) | states that expose both |
|---|---|---|---|
| n1, Q | 0.210 | 65.52, 121.9 | A=1 B=0 IQ=0 |
| p2, Q | 0.210 | 62.08, 121.9 | A=0 B=1 IQ=1 |
| n1, qn | 0.450 | 65.52, 55.73 | A=1 B=0 IQ=0 |
| n2, qn | 0.450 | 55.73, 55.73 | A=0 B=1 IQ=0 |
| p1, qn | 0.450 | 69.16, 55.73 | A=1 B=0 IQ=1 |
| p2, qn | 0.450 | 62.08, 55.73 | A=0 B=1 IQ=1 |
| Q, qn | 1.000 | 121.9, 55.73 | A=0 B=0 IQ=0; A=0 B=1 IQ=0; A=0 B=1 IQ=1; A=1 B=0 IQ=0; A=1 B=0 IQ=1; A=1 B=1 IQ=1 |
| n2, Q | 2.170 | 55.73, 121.9 | A=0 B=1 IQ=0 |
| p1, Q | 2.170 | 69.16, 121.9 | A=1 B=0 IQ=1 |

## Runs

- `benches/c_elements/compare.py` at f667e12, 27 s with 8 workers, on `build/extracted`.
