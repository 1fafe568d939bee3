# Characterisation

The Liberty files `lib/idle_spacer_tt_3p30V_25C.lib` and `lib/idle_spacer_ss_3p00V_125C.lib` are written by `char/characterise.py` from ngspice 45 runs on the netlists that `signoff extract` writes (`build/extracted/CELL.spice`).
These are the netlists that signoff simulates again in its `arcs` check, so both see the same devices and wiring capacitance.
The models are the kit's `cornerMOShv.lib`, section `mos_tt` at 3.3 V and 25 C, and `mos_ss` at 3.0 V and 125 C.

## Method

Each ngspice session covers one input pin of one cell in one side state at one input slew.
The input rises and then falls, each edge followed by 4 ns for the outputs to settle, and the session repeats the transient for each of the five loads (`alter` of the load capacitor), so the models are set up once for 10 measured edges.
Waveforms are written with `wrdata` and measured in Python (`char/measure.py`).

Every deck sets `trtol=1` and `reltol=1e-4` and caps the time step at 0.1 ns.
The tight truncation-error limit keeps the step short on every edge, while the flat parts between edges take long steps.
Against a 5 ps step cap and 10 ns windows, this moved the delays of `ids_c2s_1` at tt by 0.08 % and its slews by 0.95 %, in a fifth of the time, and every table entry of the committed Liberty of the four step-3 cells then in the library by at most 2.9 % (delay and slew) and 5.2 % (energy, at one entry of the inverter at ss).

| quantity | definition |
|---|---|
| delay | input at 50 % of VDD to output at 50 % of VDD; a slow input can leave it negative |
| slew | output between 20 % and 80 % of VDD |
| input edge | a straight ramp from rail to rail lasting slew / 0.6 |
| pin capacitance | charge delivered by the input source over one edge, divided by VDD, at the smallest slew and load |
| internal energy | energy from VDD over the edge's window, less the leakage of the state that follows it, and less C VDD times the output's level at the end of the window when the output rises (a 200 fF load at ss is still short of VDD after 4 ns) |
| leakage | power from every source at the DC operating point, for each input vector |

An output that has not settled within 10 % of its rail before the next edge, a threshold that is never crossed, a failed or non-converging ngspice run, or a missing netlist stops the characteriser with the cell, corner and point.
The Liberty of a corner is written only when every run of that corner has been measured, and any older file of that corner is removed first.

A cell whose output follows an input in more than one state of its other inputs is run in each of those side states.
Every table entry takes the slowest side state at that entry (`measure.slowest`), which is the state that signoff's `arcs` check compares a delay with.

## State-holding cells

A state-holding cell is described in `char/cells.py` by its state nodes, each set and reset by a function of the inputs and held otherwise, and by the functions of its outputs over inputs and nodes.
From every input low, the characteriser walks every state that single input toggles reach, and lists each arc (input, output, output edge and sense) with each side state it is made from, where a side state holds the nodes that the output's function reads and the other inputs that it or those nodes read.
Each cell also carries a fixed sequence of input toggles, and the characteriser first plays it on the model.
If the sequence misses any arc from any of its side states, the characteriser stops with the cell, the arc, the side state and the corner, and writes no Liberty.

For the C-elements the sequence is A up, B up, A down, B down, B up, A up, B down, A down.
Its second, fourth, sixth and eighth toggles make the four arcs, each from its only side state.

`ids_xor2_1` keeps one node for each of its four C-elements, and each output reads two of them.
Its 16 arcs come from 24 side states, because every falling arc can start with the other A or B rail high or low.
`cells.cover` writes its sequence of 57 toggles: from each state, the nearest toggle (by a breadth-first search over allowed vectors) that makes an arc and side state not yet made.
35 of the 57 toggles make an arc.

Each rail of `ids_fac_1` is one node, set by two of its three inputs and reset by none.
The inputs of the other rail drive only the other half, so they are left out of its side states, which leaves 12 arcs from 18 side states and a sequence of 45 toggles (22 of them make an arc), where all six inputs would give 48 side states and 120 toggles.

The sequence runs in one ngspice session for each slew, and the session repeats it for each of the five loads.
A toggle that makes an arc ramps at that slew and is followed by 4 ns for the outputs to settle.
A toggle that makes no arc only moves the cell on to its next state, so it ramps at the smallest slew and is followed by 2 ns.
After each toggle every output must lie within 10 % of the level that the model gives, or the characteriser stops with the cell, the toggle and its arc, the slew, the load and the corner.
Each table entry of an arc is that of its slowest side state among the toggles that make it, as for combinational cells.

| quantity | definition for a state-holding cell |
|---|---|
| arcs | one timing group for each input, output and output edge, with only that edge's delay and slew tables, under a `when` on the other inputs that holds in each of its side states (A to Q rising when B, falling when !B); a state-holding arc without a `when` stops the Liberty writer |
| function | a `statetable` over the inputs and nodes, and each output's `state_function` |
| internal energy | energy from VDD over the toggle, less the leakage of the state that follows and less the load's charge times VDD when the output rises, as for combinational cells, in an `internal_power` group with the timing group's `related_pin` and `when` |
| pin capacitance | the largest charge over the pin's rising toggles, and over its falling ones, divided by VDD, at the smallest slew and load |
| leakage | one copy of the cell for each reachable state, all in one operating point, with the outputs and the storing inner net (`qn`) started at their levels; each `when` names the inputs and outputs, and a copy that settles in another state stops the characteriser |

## Table indices

| index | values | reason |
|---|---|---|
| input slew (ns) | 0.03, 0.1, 0.3, 1, 3 | from the fastest edge the cells make (about 30 ps at 2 fF at tt) to beyond the slowest (the inverter makes 1.5 ns at 200 fF at ss, and stacked devices are slower) |
| load (pF) | 0.002, 0.008, 0.025, 0.07, 0.2 | from one input pin of the library (4 fF to 10 fF) to about twenty pins and a long wire |

Both indices step by about a factor of three, so the tables bend gently between entries.
The largest load is each output's `max_capacitance`, and the largest slew each input's `max_transition`.

## Runs

Every run has its own folder under `build/char/CORNER/CELL/`, holding the deck, the netlist, the `.spiceinit` and a `run.sh`, so that any run can be repeated alone.
Runs are spread over one worker for each core, and each ngspice run uses one thread.

For `ids_inv_1` and `ids_tap_1` a corner takes 7 runs: 5 slews of the inverter's input and one leakage run for each cell.
Each C-element adds 6 runs: its sequence at 5 slews and one leakage run.
`ids_xor2_1` adds 6 more, and its five sequence runs, of about 65 s each, set the length of a corner: `make all` at 24e98e8 took 70.4 s at tt and 68.1 s at ss with 8 workers, where the four other cells alone had taken 8.5 s and 8.0 s with 2 workers.
`ids_fac_1` adds 6 more.

## Reading the tables

At the smallest slews the inverter's `fall_power` is slightly negative (down to -0.021 pJ at tt).
While the input rises, the PMOS gate overlap returns charge to VDD, and with a falling output there is no load charge to outweigh it.
The sum of `rise_power` and `fall_power` is the energy of a full cycle, which is what signoff's `arcs` check compares, and it stays positive.
At a 3 ns input slew and a 2 fF load the tt `cell_fall` entry is -0.012 ns, because the output crosses 50 % before the slow input does.

## Verilog delays and datasheets

`char/verilog_delays.py` writes the `specify` block of each model from the tt Liberty, at the second slew (0.1 ns) and the second load (8 fF), and names that entry beside each delay.
Where the rise and the fall of one pin pair come from separate timing groups, as in a C-element, the path takes each from its own group, and the slowest where several groups hold one edge.
`char/datasheet.py` writes `doc/datasheets/CELL.md` from the committed Liberty at the same slew and load, and places the nearest kit cell beside ours, read from the kit's typical Liberty (1.20 V, 25 C).
The kit has no C-element, so each C-element's page places the other C-element and `sg13g2_dlhq_1`, the kit's nearest state-holding cell, beside it, with the latch's D to Q arc beside A to Q.
Each page lists the device sizes of the schematic netlist with the reason for each.
