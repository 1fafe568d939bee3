# Sequence benches

The `sequences_CELL` benches prove a dual-rail cell's transistors against its Verilog model.
`sequences.py` plays every spacer-data-spacer sequence of the cell's input pairs on the extracted netlist in ngspice and on the model in Icarus, and compares every output after every single input change.

## Stimulus

From all-spacer, each input pair goes to data one pair at a time, and then each returns to spacer one pair at a time.
The bench plays every data word in every order of arrival and every order of return, so a cell with n pairs gets 2^n (n!)^2 sequences of 2n changes.

| pairs | cells | sequences | changes |
|---|---|---|---|
| 2 | `ids_xor2_1`, `ids_cd2_1` | 16 | 64 |
| 3 | `ids_fac_1`, `ids_fas_1` | 288 | 1,728 |

The pairs and outputs are read from the ports of `verilog/CELL.v`.
Every input must be one rail of a `_T` and `_F` pair, and an output with both rails is judged as a dual-rail output.

Each change has a window of 3 ns.
Its input ramps from rail to rail in 0.167 ns (a slew of 0.1 ns from 20 to 80 %), and the outputs are sampled at the end of the window, just before the next change starts.
A first window lets the cell settle at all-spacer from its operating point.

## Transistors and model

All sequences run back to back in one ngspice transient for each cell and corner, with a piecewise-linear source on each input rail and 8 fF on every output.
The deck includes `$SIGNOFF_HEADER` (models, temperature and `vdd`) and `$SIGNOFF_NETLIST`, selects KLU, and limits the time step to 0.25 ns.
ngspice writes VDD and the outputs at every time step.

The model runs the same changes in Icarus with any `specify` delays ignored, and prints every output at the end of each window.

## Figures

| figure | meaning |
|---|---|
| `mismatches` | outputs whose transistor level (above VDD/2 is 1) differs from the model's at the end of a change |
| `illegal_samples` | time steps at which both rails of one output are above VDD/2, printed only for a cell with a dual-rail output |
| `sequences`, `changes` | the counts played |
| `slowest_edge_ns` | the longest time from the middle of an input ramp to the last VDD/2 crossing of an output in that window |
| `seconds` | the time taken |

Each mismatch is listed in `mismatches.txt` in the run folder, with its sequence, change, output, the model's level and the measured level and voltage.

The bench fails with a message naming the sequence and change when the model is missing, gives x or z or stops early, when ngspice fails, or when a change has no time step within 0.25 ns of the end of its window.
It also fails when the slowest edge is more than a third of the window, because the samples would then no longer be settled values.

## Settling time

The window was chosen from the slowest edge of the stand-in `tests/cases/ids_xor2_1_standin.spice` (four symmetric C-elements and two NOR2 and inverter OR gates) through all 16 sequences.

| corner | slowest edge at a 5 ps step | at a 0.25 ns step |
|---|---|---|
| tt (3.3 V, 25 C) | 0.375 ns | 0.384 ns |
| ss (3.0 V, 125 C) | 0.556 ns | 0.569 ns |

The slowest edge is an output rail falling as the last pair returns to spacer, through the reset of a C-element and the OR gate.
A 3 ns window is more than five times the edge at ss, and the margin check stops the bench if an extracted cell has an edge slower than 1 ns.
The 0.25 ns step moves the edge by 2 % against a 5 ps step and takes about 40 % fewer steps than a 0.1 ns step.
The time-step control keeps the steps short during the edges, and the flat part of each window holds most of the steps.

## Running

In signoff, each cell has its own bench.

```toml
[[bench]]
name = "sequences_xor2"
command = "build/venv/bin/python benches/sequences/sequences.py ids_xor2_1"
cell = "ids_xor2_1"
```

By hand, a netlist and a corner are given, and the run folder is `build/sequences/CELL_CORNER`.

```
build/venv/bin/python benches/sequences/sequences.py ids_xor2_1 --netlist tests/cases/ids_xor2_1_standin.spice --corner ss
```

A session of the 16 sequences of the stand-in takes about 2 s.
A session of 1,728 changes, the length of a three-pair cell, took 35 s at tt and at ss when the same stand-in (60 devices) was played 27 times over.
