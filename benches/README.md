# Benches

Each bench runs ngspice or Icarus on the extracted netlists or models and prints its figures as `name = number`.

| bench | folder | state |
|---|---|---|
| `qcrit_CELL`, critical charge of each node | `qcrit/` | `qcrit_inv`, `qcrit_c2`, `qcrit_c2s`, `qcrit_xor2`, `qcrit_fac` and `qcrit_cd2` run in the sign-off |
| distance between the diffusions of named nodes | `spacing/` | `report.py` writes `doc/reports/node_spacing.md` |
| the two C-elements side by side | `c_elements/` | writes `doc/reports/c_elements.md` |
| lowest switching supply of the C-elements | `supply/` | writes `doc/reports/c_element_supply.md` |
| `sequences_CELL`, every spacer-data-spacer sequence against the Verilog model | `sequences/` | `sequences_xor2`, `sequences_fac` and `sequences_cd2` run in the sign-off |
| `upset`, one flipped state node of the adder at the logic level | `upset/` | runs in the sign-off for the block `adder4`, whose extracted netlist gives the net of each struck node |
| `completion`, the routed adder in a four-phase handshake closed through CD | `adder/` | written and run by hand (`signoff sim`); out of the sign-off because of its cost |
| `sag`, the same handshake down the supply staircase | `adder/` | written and run by hand at ss -40 C and 125 C; out of the sign-off because of its cost |
| `upset_spice`, 1 pC strikes on the extracted adder and its control against the logic level | `upset/` | runs in the sign-off at tt; its shared strike runs by hand for `doc/reports/upset.md` |

`signoff/pending` lists each bench that the specification names and that does not pass yet.
