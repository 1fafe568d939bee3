# Upset bench

The `upset` bench asks what the adder's logic does with one flipped state node.
It runs the block's structural netlist on the library's Verilog models in Icarus, with an environment that plays the four-phase handshake, flips one node at a time, and judges the word that the receiver takes.
The same flips are run on a control netlist without the second copy, which must give wrong words, so the chosen states are shown to reach the hazard of design review case S1.

## Netlists

`upset.py` reads `block/adder4.v`, the group list `block/adder4_groups.txt` and the model `verilog/CELL.v` of every cell, and writes two copies for simulation in its run folder.

- The adder copy drops the `VDD` and `VSS` connections, which the models lack.
- Every input of a struck cell is given a net of its own, driven from the original net by an `assign`. Icarus merges a cell's port with the net outside, so a force on the port would reach every cell on that net, and the private net keeps it inside the struck cell.
- The control copy is made the same way after every join of the rail pairs takes copy A's rail on both inputs.

The struck nodes are every state primitive (C-element or TH23 UDP) in the cells of the `copy_a` and `joins` groups.

| kind | cells | nodes |
|---|---|---|
| DIMS minterms of copy A (propagate and sum) | 8 `ids_xor2_1` | 32 |
| carry rails of copy A | 4 `ids_fac_1` | 8 |
| joins | 10 `ids_c2s_1` | 10 |
| completion detectors | 3 `ids_cd2_1` | 3 |
| completion C-elements | 2 `ids_c2_1` | 2 |

## Handshake

Each run starts from all inputs at spacer, with CD low and every struck node at 0.

1. The pairs arrive 1 ns apart in the order CI, A0, B0, A1, B1, A2, B2, A3, B3, with one pair held back.
2. The node is flipped by forcing one input of its primitive for 0.1 ns: a low input high to set a node at 0, or the high input low to reset a node at 1. The bench checks that the node changed and that no other primitive of the same cell did.
3. If CD rises within 20 ns, the word is taken 1 ns after CD and the held pair is then delivered. Otherwise the held pair is delivered after 20 ns, and the word is taken 1 ns after CD, or the run is a stall if CD does not rise within 20 ns of the last rail.
4. 1 ns later the inputs return to spacer, and CD must fall within 20 ns.

The `specify` delays are ignored, so every cell switches in zero time and the environment's waits set the timing.
The outcome of a flip is decided by the logic alone, and the last rail is held back until the word has been taken, so the result does not depend on cell delays.
A watchdog on simulated time stops Icarus after 100 ns a run.

## Choice of states

The word list holds 17 words (A, B, CI), fixed in `upset.py`.
The longest run of ones in the carries (CI, C0, C1, C2, C3) takes every value from 0 to 5, every operand, sum and carry bit takes both values, and (0, 0, 0) and (12, 4, 0) give the case S1.
Each word is played nine times, once with each pair held back, which gives 153 held states.
Every node rises monotonically while the pairs arrive, so the held state depends only on which pair is held back and not on the order of the others.

A clean run of every held state comes first.
It records every output rail, CD, and the level and inputs of every struck node, and checks that the word then completes to the true sum and that CD falls at spacer.
A held state is used when exactly one output bit is still spacer, so every other output is valid.
In it, every node with exactly one input high is flipped, because such a node waits for one input rail and holds its level on its keeper, and a strike then leaves it flipped.
The rail that it waits for need not come in this word. In case S1, C(P0_F, CI_T) waits for CI_T while CI arrives as F.

- A held state with two pending bits is not used. With A0 = 1 and B0 = 0 and CI held back, S1 waits for CI as well as S0, so a flip cannot raise CD before CI arrives (design review R14).
- The joins are never flipped. Both copies see the same inputs and switch in zero time, so a join's inputs always agree and it never waits for one of them.
- A carry rail is flipped only in a bit whose three inputs are all valid and split two to one. A carry that still waits for an input always leaves its own sum bit and the next one pending.

The word list gives 1,781 flips on each netlist.

## Figures

| figure | meaning |
|---|---|
| `wrong_words` | taken words with every bit valid that differ from the true sum, on the adder |
| `struck_nodes` | nodes flipped in at least one held state |
| `flagged_words` | taken words with a spacer or illegal bit |
| `stalls` | runs with no CD within 20 ns of the last rail, or whose CD does not fall within 20 ns of the spacer after a correct word |
| `masked` | taken words equal to the true sum |
| `control_wrong_words` | `wrong_words` of the same flips on the control |
| `runs` | flips on the adder, each also run on the control |
| `seconds` | the time taken |

`wrong_words`, `flagged_words`, `stalls` and `masked` add up to `runs`.
The run folder holds `adder_flips.txt` and `control_flips.txt` (each flip with its node, word, held pair, verdict and taken rails) and `nodes.txt` (the held states of each node, and the nodes of each kind).

The bench stops with a message that names the word or the node, and prints no figure, when the netlist lacks an instance of the group list or a model lacks its primitives, when a word is not (A, B, CI) with A and B from 0 to 15 and CI 0 or 1, when the model gives x or z, a wrong sum or no completion without a strike, when a strike changes more than its node, or when `iverilog` or `vvp` fails, prints a line that the bench cannot read, or reaches the watchdog.

## Results

From the sign-off of the CI run at 06ed432 on 2 cores (3.9 s at tt, the same figures at ss).

| figure | adder | control |
|---|---|---|
| wrong words | 0 | 162 |
| flagged words | 195 | 1,394 |
| stalls | 0 | 0 |
| masked | 1,586 | 225 |
| struck nodes | 45 of 55 | |

Every flip in copy A is masked on the adder, because the join of the flipped rail holds until copy B agrees.
The flagged words come from the completion tree, whose flip raises CD while a bit is still spacer.
A flip of `cd_low`, `cd_s23` or `cd_s3co` is masked when the other branch of the tree still waits for the same bit.
With `tests/faults/adder_second_copy_removed.patch` applied, the adder gives the control's figures, 162 wrong words.

`upset_spice` at tt, run by hand with `--shared` at 9bb8429 (`doc/reports/upset.md`, 541 s with 4 workers), gave the logic level's class in all 14 strikes.
Copy A's sum minterm C(P0_F, CI_T), struck with A0 = B0 = 0 and CI held back, gives a masked word on the adder and a wrong word on the control, and the strikes on the join, the detector and the completion tree give flagged words on both.
The shared strike of that minterm and join S0_T gives a wrong word from 132.2 fC at each node.
With the strike's rise paced by 2.5 ps breakpoints, as in the critical-charge bench, the same bisection gave 128.6 fC (by hand at 603171f), one step lower, so the figure holds to about 3 %.
The bench does not pace its strikes, because on the control a paced 1 pC strike of the propagate minterm stopped ngspice with "timestep too small".

## Transistor-level bench

`upset_spice.py` checks the logic level against the extracted routed adder (signoff's extraction of the block cell `adder4`) at tt.
It takes one node of each of seven kinds and strikes it with 1 pC (a double exponential with 10 ps and 100 ps time constants), on the adder and on a control netlist, in a state that the logic level chose.

| kind | node struck | logic-level model |
|---|---|---|
| propagate XOR2 minterm | storage net `qn_*` of an `ids_xor2_1` whose inputs are block inputs | state flip |
| sum XOR2 minterm | storage net `qn_*` of an `ids_xor2_1` fed by a carry | state flip |
| carry rail | storage net `zn_t` or `zn_f` of an `ids_fac_1` | state flip |
| join | storage net `qn` of an `ids_c2s_1` join | output forced for 0.1 ns |
| `ids_cd2_1` C-element | storage net `qn` | state flip |
| `ids_cd2_1` OR output | `a_or` or `b_or` | net forced for 0.1 ns |
| completion tree | storage net `qn` of an `ids_c2_1` | state flip |

The logic level never finds a join or an OR output waiting for one input, because both are driven in every held state, so for these two kinds it forces the driven net to the other level for 0.1 ns in every held state with one output bit pending.
For each kind the bench takes, in the order of the logic level's list, the first state whose class differs between the adder and the control, else the first that is not masked, else the first.

The control netlist is the extracted adder in which every gate of a join device on copy B's rail is moved to copy A's rail.
The bench counts the gates on each input of every join before moving them and stops if the two counts differ or are zero.

Each run follows the logic level's handshake in ngspice, with the environment of `benches/adder/handshake.py` run through `d_cosim`:

1. A 2 ns supply ramp with every input at spacer, then 1 ns.
2. Every pair but the held one arrives at once, and the strike comes 5 ns later. The environment samples the output rails and CD there, and the bench stops if they differ from the logic level's held state or if the struck node is not on the side of VDD/2 that the strike pulls away from.
3. The polarity follows the struck junction: a high node is pulled down through an n+ drain and a low one up through a p+ drain.
4. The receiver takes the word 1 ns after CD rises, or the held pair is delivered after 20 ns. The class is decided as at the logic level (masked, wrong, flagged or stall), and `disagreements` counts the runs whose class differs from the logic level's.

With `--shared`, the bench also strikes the sum minterm of the table and the join of the rail that the minterm sets, with the same current at both nodes.
This shared strike starts at 1 pC a node and bisects the charge on a log scale from 1 fC in 8 steps, and `shared_least_fc` is the least charge at each node that gives a wrong word.
It is reported in `doc/reports/upset.md` and not gated.

| figure | meaning |
|---|---|
| `disagreements` | runs whose word class differs from the logic level's |
| `runs` | strikes run, seven on the adder and seven on the control |
| `shared_wrong_at_1pc` | 1 if the shared strike at 1 pC a node gives a wrong word (with `--shared`) |
| `shared_least_fc` | least charge at each node of the shared strike that gives a wrong word, printed only when 1 pC does |
| `shared_runs` | runs of the shared strike |
| `seconds` | the time taken |

The run folder holds `runs.md`, a table of every run with the logic level's class and the transistors' class.
The bench stops with a message that names the node and the word when the extracted netlist lacks a struck net, when the environment or ngspice fails, when a word is taken without a CD edge in the waveform, or when the held state differs from the logic level's.

## Running

```
build/venv/bin/python benches/upset/upset.py
build/venv/bin/python benches/upset/upset_spice.py --corner tt
```

The run folder is `$SIGNOFF_DIR`, or `build/upset/` and `build/upset_spice/` by hand, and `upset.py` takes another netlist or group list through `--netlist` and `--groups`.
`upset_spice.py --corner tt --shared --report doc/reports/upset.md` also runs the shared strike and writes the report.
`upset` and `upset_spice` are `[[bench]]` entries of the block cell `adder4`, whose extracted netlist signoff gives them, and `upset_spice` runs at tt alone.
The sign-off leaves out the shared strike, whose nine runs cost about 7 core-minutes on top of the 14 strikes (about 13), so it runs by hand for the report.
