# Handshake benches of the adder

`handshake.py` runs the extracted routed adder `adder4` in ngspice, with a four-phase handshake closed through CD.
The sender and receiver are a Verilog module, compiled by Icarus and run inside ngspice through `d_cosim` (the `ivlng` co-simulation), so the environment reacts to CD as a real receiver would.

- Every run starts from a 10 ns supply ramp with every input at spacer, not from an operating point.
- The sender presents a word on all 18 input rails at once, with 0.1 ns input slews (20 to 80 %) from 0 V to the supply.
- The receiver waits for CD, takes the word 1 ns after CD rises, returns the inputs to spacer and waits for CD to fall before the next word. A word is held back while CD is still high.
- A wait longer than 2 us of simulated time is a stall.
- Every output rail, CD and ACK carry 8 fF. The environment reads CD and the output rails against half the supply.

The figures come from the waveforms, not from the environment's samples.

| figure | definition |
|---|---|
| `cd_margin_ns` | least time from the outputs settling as a valid word (every bit with exactly one rail above half the supply) to CD rising |
| `cd_fall_margin_ns` | least time from the outputs settling at spacer to CD falling |
| `reset_width_ns` | least time CD stays low between two operations |
| `wrong_words`, `flagged_words` | taken words with every bit valid that differ from the sum, and taken words with a spacer or illegal bit |
| `illegal_samples` | time points with both rails of one output above half the supply |

The `completion` bench, which runs by hand only because it costs about 17 core-minutes, runs a fixed list of 16 words that covers carry chains of every length, from the carry-in and from each generating bit, and both values of every input and output bit.

The `sag` mode runs one word at each step of the supply staircase (3.3, 1.5, 1.2, 1.0, 0.9, 0.8, 0.7 and 0.6 V, then 3.3 V), with 10 ns ramps between levels, and moves to the next level once the operation is done or a CD edge has not come within 2 us.
It prints `lowest_vdd_v` (the lowest level at which a word was taken with every bit valid), `longest_gap_ns` (the longest time between two taken words, from the first word's presentation to the end of the run), `wrong_results`, `illegal_samples` and `resumed` (words taken back above 3.0 V after the lowest level).
The staircase runs with a largest time step of 0.3 ns, not the 0.1 ns of the other modes, because it spends microseconds below 1 V.
We ran it by hand at both temperatures on the extracted routed adder, at 0.3 ns with the script of 06ed432 (ss -40 C) and of acc29f9 (ss 125 C), whose environments are the same, on the extraction of 06ed432, and at 0.1 ns with the script before d9c1057 (ss 125 C, where no word was held back) and of d9c1057 (ss -40 C).

| corner | `lowest_vdd_v` | `longest_gap_ns` | wrong | illegal | `resumed` | completed | stalls | one core, 0.3 ns | one core, 0.1 ns |
|---|---|---|---|---|---|---|---|---|---|
| ss 125 C | 0.6 | 870.9 | 0 | 0 | 1 | 9 of 9 | 0 | 646 s | 1,302 s |
| ss -40 C | 0.7 | 4,024.8 | 0 | 0 | 1 | 8 of 9 | 2 | 2,282 s | 4,102 s |

The two steps gave the same levels and counts, and gaps within 0.5 ns.
At ss -40 C the word at 0.7 V completed in 1,568 ns, CD then did not fall within 2 us, and the 0.6 V word was held back because CD was still high.
A largest step of 1 ns stopped in the first ramp at ss -40 C with "timestep too small".
The two runs take about 49 minutes of one core, which CI's budget on 2 cores does not hold, so `sag` is not in the sign-off.
