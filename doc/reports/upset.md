# Upset of the step-3 adder

Written by `benches/upset/upset_spice.py --shared --report` at 9bb8429, from one run at tt on the extracted routed adder `build/extracted/adder4.spice`, in 541 s.

## Logic level

Every flip of the logic level's held states (state nodes) and every pulse of a driven net, by kind.

| kind | flips | adder: wrong, flagged, stall, masked | control: wrong, flagged, stall, masked |
|---|---|---|---|
| propagate XOR2 minterm | 688 | 0 / 0 / 0 / 688 | 76 / 536 / 0 / 76 |
| sum XOR2 minterm | 688 | 0 / 0 / 0 / 688 | 86 / 516 / 0 / 86 |
| carry rail | 147 | 0 / 0 / 0 / 147 | 0 / 147 / 0 / 0 |
| join | 860 | 0 / 172 / 0 / 688 | 0 / 172 / 0 / 688 |
| ids_cd2_1 C-element | 107 | 0 / 65 / 0 / 42 | 0 / 65 / 0 / 42 |
| ids_cd2_1 OR output | 516 | 0 / 65 / 0 / 451 | 0 / 65 / 0 / 451 |
| completion tree | 151 | 0 / 130 / 0 / 21 | 0 / 130 / 0 / 21 |

## Strikes of 1 pC

14 runs, 0 of them with a word class other than the logic level's.

| kind | node | word, held pair | netlist | logic level | transistors | taken | seconds |
|---|---|---|---|---|---|---|---|
| propagate XOR2 minterm | `xa_bit0_p_qn_tf` (down) | word A=0 B=0 CI=0 with CI last | adder | masked | masked | 0101010101 | 78 |
| propagate XOR2 minterm | `xa_bit0_p_qn_tf` (down) | word A=0 B=0 CI=0 with CI last | control | flagged | flagged | 1101010101 | 58 |
| sum XOR2 minterm | `xa_bit0_s_qn_ft` (down) | word A=0 B=0 CI=0 with CI last | adder | masked | masked | 0101010101 | 80 |
| sum XOR2 minterm | `xa_bit0_s_qn_ft` (down) | word A=0 B=0 CI=0 with CI last | control | wrong | wrong | 1001010101 | 56 |
| carry rail | `xa_bit0_c_zn_t` (down) | word A=0 B=0 CI=1 with A1 last | adder | masked | masked | 1001010101 | 83 |
| carry rail | `xa_bit0_c_zn_t` (down) | word A=0 B=0 CI=1 with A1 last | control | flagged | flagged | 1011010101 | 61 |
| join | `xjoin_s0_t_qn` (down) | word A=0 B=0 CI=0 with CI last | adder | flagged | flagged | 0001010101 | 53 |
| join | `xjoin_s0_t_qn` (down) | word A=0 B=0 CI=0 with CI last | control | flagged | flagged | 0001010101 | 48 |
| ids_cd2_1 C-element | `xcd_s01_qn` (down) | word A=0 B=0 CI=0 with CI last | adder | flagged | flagged | 0001010101 | 49 |
| ids_cd2_1 C-element | `xcd_s01_qn` (down) | word A=0 B=0 CI=0 with CI last | control | flagged | flagged | 0001010101 | 45 |
| ids_cd2_1 OR output | `xcd_s01_a_or` (up) | word A=0 B=0 CI=0 with CI last | adder | flagged | flagged | 0001010101 | 53 |
| ids_cd2_1 OR output | `xcd_s01_a_or` (up) | word A=0 B=0 CI=0 with CI last | control | flagged | flagged | 0001010101 | 46 |
| completion tree | `xcd_low_qn` (down) | word A=0 B=0 CI=0 with CI last | adder | flagged | flagged | 0001010101 | 42 |
| completion tree | `xcd_low_qn` (down) | word A=0 B=0 CI=0 with CI last | control | flagged | flagged | 0001010101 | 42 |

## Shared strike

The same current strikes `xa_bit0_s_qn_ft` (down) and `xjoin_s0_t_qn` (down) together, with word A=0 B=0 CI=0 with CI last.
The least charge at each node that gives a wrong word is 132.2 fC.

| charge at each node (fC) | class | taken |
|---|---|---|
| 1000 | wrong | 1001010101 |
| 31.62 | masked | 0101010101 |
| 177.8 | wrong | 1001010101 |
| 74.99 | masked | 0101010101 |
| 115.5 | masked | 0101010101 |
| 143.3 | wrong | 1001010101 |
| 128.6 | masked | 0101010101 |
| 135.8 | wrong | 1001010101 |
| 132.2 | wrong | 1001010101 |
