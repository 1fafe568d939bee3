# Critical-charge benches

`qcrit.py` strikes every node of one cell with a double-exponential current and finds the least charge that upsets it.
The strike is I(t) = Q / (tf - tr) (exp(-t/tf) - exp(-t/tr)) with tr = 10 ps and tf = 100 ps, injected by a current source on the extracted netlist.
One bench covers one cell at one corner (`qcrit_inv`, `qcrit_c2`, `qcrit_c2s` and so on), and any cell that `char/cells.py` describes can be run.

## Running it

Under signoff the bench is a command bench, run once for each corner:

```
[[bench]]
name = "qcrit_inv"
cell = "ids_inv_1"
command = "build/venv/bin/python benches/qcrit/qcrit.py ids_inv_1"
```

It reads the models, temperature and `vdd` from `$SIGNOFF_HEADER`, the cell from `$SIGNOFF_NETLIST`, and writes only into `$SIGNOFF_DIR`.
By hand it takes a netlist and a corner of `char/cells.py`, and writes into `build/qcrit/CELL_CORNER` unless `--out` says otherwise:

```
build/venv/bin/python benches/qcrit/qcrit.py ids_c2_1 --netlist tests/cases/ids_c2_1_standin.spice --corner ss
```

`--node NAME` restricts a run by hand to some nodes. A signoff run always strikes every node.

## Nodes, states and polarity

The nodes are every net with a transistor drain or source on it, except VDD and VSS.
The junction kinds of each net are read from the device lines of the netlist (`sg13_hv_nmos` gives n+, `sg13_hv_pmos` gives p+), never from the net names.

The held states are every state that `cells.reachable` gives for a state-holding cell, and every allowed input vector for a combinational one.
The inputs are held by ideal sources.
Each state is brought up by an operating point with `.nodeset` on the outputs and on the `inner` nets, and the run stops if any of them is more than 10 % of VDD from its level.

A node is struck in a state only where its junctions can upset it.
A node at or above VDD/2 with an n+ junction is pulled down, and a node below VDD/2 with a p+ junction is pulled up.
A node that meets neither condition in any state is listed as never exposed and is not struck.

## Flips

- A state-holding cell flips when an output or an `inner` net ends the 3 ns transient on the other side of VDD/2 from its held level.
- A combinational cell flips when an output crosses VDD/2 at any time of the transient.

The strike starts 0.1 ns into the transient, so the current has decayed by a factor of about e^29 at the end.
ngspice takes a second delay of zero in `exp()` as unset and adds the time step to it, so the strike is never placed at zero.

## Search and proof

Charges lie on a grid of 257 points spaced evenly on a log scale from 1 fC to 1 pC, 2.7 % apart.
For each node the first state in which it is exposed is run at 1 pC and, if it flips, bisected in 8 steps.
Every further state is run once at the least charge found so far and bisected below it only if it flips there.
The least of these is the node's critical charge Q, and the state that gave it is the weakest state.

The weakest state is then run again at Q/2, where it must not flip (`half_flips`), and at 2Q, where it must flip (`double_misses`).
A node that flips at 1 fC, a run that fails or does not converge, and a transient that cannot be read stop the bench with a non-zero exit and a message that names the cell, node, state and charge.

A node that does not flip at 1 pC in any state is reported as "> 1 pC" and counted in `unflipped_nodes`, and each of its 1 pC runs is kept.
Where every struck node is above the range, `least_fc` is printed as 1000, the top of the range.
This is a lower bound that each node has been shown to meet by a 1 pC run in every state that exposes it.
A bench that finds no node to strike stops with an error instead of printing figures, so an empty search can never read as a pass.

## Sessions and cost

ngspice runs as a shared library (`libngspice`) inside the bench, with one thread.
Each held state is one circuit, loaded once with a strike source on every node, and every probe of that state alters one source and runs one transient.
The transient sets `trtol=1` and takes an adaptive step of at most 20 ps, with breakpoints every 2.5 ps over the first 60 ps of the strike.
A 5 ps step gave the same critical charges as a 0.5 ps step on the inverter and both stand-in C-elements.
A 20 ps step alone gave one grid step more on several nodes, because it delivers 2.5 % less than the charge into a plain capacitor, and the breakpoints bring that within 0.2 %.
With them, the extracted inverter and both C-elements gave the same least critical charge at tt and at ss as with the 5 ps step, and the probes of two nodes of the schematic netlist of `ids_xor2_1` at tt took 59 s against 96 s with a 5 ps step and the same trtol.
A probe of a stand-in C-element takes about 70 ms.

## Figures and files

| figure | meaning |
|---|---|
| `least_fc` | least critical charge over the nodes and states, in fC |
| `half_flips` | nodes that flip at half their critical charge |
| `double_misses` | nodes that do not flip at twice their critical charge |
| `unflipped_nodes` | struck nodes that do not flip at 1 pC |
| `struck_nodes` | nodes exposed in at least one state |
| `probes` | transients run |
| `seconds` | time of the whole bench, for the budget |

| file in the run folder | contents |
|---|---|
| `nodes.md`, `nodes.csv` | each node's junctions, exposed states, weakest state, critical charge and proof, and each state's node voltages |
| `probes.csv` | every probe with its charge, purpose and outcome |
| `stateN.sp` | the circuit of each held state |
| `waves/` | waveforms of the proof runs and of the 1 pC runs |

## Limits

The polarity rule leaves out a strike that drives a low n+ node below ground (or a high p+ node above VDD).
Such a strike can turn on a device from its source side, as on the inner nodes of a keeper stack.
