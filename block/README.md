# The duplicated 4-bit adder

`adder4` is a dual-rail 4-bit ripple adder built twice, as copy A and copy B, whose output rails are joined through C-elements.
A completion tree on the joined word drives `CD`, and an inverter drives the acknowledge `ACK`.
The netlist `adder4.v` is structural Verilog of library cells and is never synthesised, so the two rails of a signal are never merged.

Each copy has, for every bit N, two `ids_xor2_1` (`a_bitN_p` gives P = A xor B, `a_bitN_s` gives S = P xor CI) and one `ids_fac_1` (`a_bitN_c` gives CO = maj(A, B, CI)), and copy B is the same with the prefix `b_`.
Both copies take the same input ports.
Each of the ten output rails has its own `ids_c2s_1` join (`join_s0_t`, `join_s0_f` to `join_co_f`), Q = C(copy A's rail, copy B's rail).
Three `ids_cd2_1` (`cd_s01`, `cd_s23`, `cd_s3co`) watch the joined pairs (S0, S1), (S2, S3) and (S3, CO), and two `ids_c2_1` join them: `cd_low` = C(`done_s01`, `done_s23`) and `cd_all` = C(`done_low`, `done_s3co`), which drives `CD`.

| port | direction | meaning |
|---|---|---|
| `A0_T` to `A3_F`, `B0_T` to `B3_F` | input | operands, one rail pair per bit |
| `CI_T`, `CI_F` | input | carry-in, cycled by the environment like the operands |
| `S0_T` to `S3_F` | output | joined sum rails |
| `CO_T`, `CO_F` | output | joined carry-out rails |
| `CD` | output | high once every joined output holds data, low once every one is spacer |
| `ACK` | output | the inverse of `CD` |
| `VDD`, `VSS` | supply | 3.3 V and ground |

The sender and the receiver must keep the rules below, because `CD` alone is not enough.
A strike on the completion tree or on `CD` can move `CD` while the outputs still hold the last word, and an environment that acts on `CD` alone then takes that word again.

| side | action | allowed only when |
|---|---|---|
| receiver | takes a word | `CD` is high, every output bit holds exactly one rail high, and every output bit has read spacer since the word before |
| sender | presents the next word | `CD` is low and every output bit reads spacer |

No tie cell drives any rail, because C(x, 1) never resets and C(x, 0) never sets.

## Groups and rail pairs

`adder4_groups.txt` gives each row of the three groups, bottom up, and the five rail pairs.
A `row GROUP INSTANCE ...` line lists one row from left to right, and a `pair INSTANCE INSTANCE` line names the two joins of one output.
The flow reads it through `groups.tcl`, and the tests through `groups.py`, which keep the same rules: the groups lie bottom up as `copy_a`, `joins`, `copy_b`, each in consecutive rows, every instance of the netlist is in exactly one row, and every paired instance is in a row and in one pair.

| rows (bottom up) | group | cells |
|---|---|---|
| 1 to 2 | `copy_a` | bits 0 and 1, then bits 2 and 3, each bit as P, S, carry |
| 3 to 4 | taps | `ids_tap_1` only |
| 5 to 6 | `joins` | the ten joins, the three `ids_cd2_1`, the two `ids_c2_1` and the inverter |
| 7 to 8 | taps | `ids_tap_1` only |
| 9 to 10 | `copy_b` | as copy A |

## Placement

The placement script `placement.tcl` puts every cell of a row at a fixed site, with one `ids_tap_1` at each row end, and `detailed_placement` must leave every cell where it is.
The distances come from the rule table and the template:

- Activ of a cell reaches half a ring width (0.15 um) beyond its row's top and bottom edges, and its side ring walls lie inside the cell.
- Between groups, n tap-only rows leave n x 7.98 - 0.30 um of Activ gap, so HR.COPY (10 um) needs two rows, which give 15.66 um.
- The two joins of a pair sit in one row with three taps (six sites, 2.88 um) between them, because HR.DRAIN (2.0 um) needs five sites and taps come in twos.

`filler_placement` then fills every gap with `ids_tap_1`, because a bare site leaves no ThickGateOx between its neighbours and breaks TGO.e.
Taps are two sites wide, so the cells and gaps of every row must take an even number of sites.
The rows are laid out so that they do (each copy row holds two `ids_fac_1`, and each join row pairs one odd-width `ids_cd2_1` or `ids_c2_1` with another), and the flow stops with the row's first instance named if a change breaks this.
The flow places by these numbers and does not measure the result. `make hardening` measures both distances on the routed block's GDS and fails on any marker, and `tests/test_block.py` measures them again between the Activ of the listed instances.

## Flow

`make block` runs OpenROAD on `flow.tcl` with one thread and a fixed router seed, then `write_gds.py` and `picture.py`, and writes everything under `build/block/` except the picture `doc/reports/adder4.png`.

1. The kit's technology LEF, the site LEF, every LEF in `lef/`, the tt Liberty and the netlist are read; a cell of the netlist without a LEF stops the flow.
2. The group lists are checked against the netlist.
3. The floorplan holds ten rows of the site `ids_hv`, as long as the longest row, with the core origin on the site and row grid.
4. Tracks of every routing layer are made from the technology LEF's pitch and offset (Metal1 0.42 um horizontal, Metal2 0.48 um vertical, offset 0), so the Metal2 tracks cross every signal pin.
5. `tapcell` puts `ids_tap_1` at both ends of every row, then the cells are placed, legalised, and every gap is filled with taps.
6. `pdngen` draws Metal1 followpins on the cell rails, Metal4 and Metal5 straps and a Metal4 and Metal5 ring.
7. `place_pins` puts the signal pins on Metal2 and Metal3 tracks at the die edge, and signals are routed on Metal2 to Metal4; a router violation or an unrouted net stops the flow.
8. The routed `.odb`, `.def`, a Verilog netlist with the taps and supplies, and `adder4_summary.txt` are written.
9. `write_gds.py` reads the DEF with the LEFs through KLayout's LEF/DEF reader and the kit's layer map, places each cell's own GDS in place of its abstract, and writes `adder4.gds`, with each pin drawn and labelled on its metal in the top cell.

OpenSTA reads the statetable Liberty, but no step is timing driven.

## Results

The flow's figures come from `make block` at 63d7318 (one thread on an 8-core machine), the distances from `make hardening` at the same commit, and the sign-off's from the CI run at 207b419.

| figure | value |
|---|---|
| die | 203.52 um by 111.72 um |
| core | 171.84 um by 79.80 um, 10 rows of 358 sites |
| instances | 40 logic cells and 940 `ids_tap_1` |
| utilisation (logic cell area over core area) | 0.475 |
| routed wire length | 7,381 um |
| least Activ distance between groups | 15.660 um (HR.COPY 10 um) |
| least distance between the drains of the joins of a pair | 4.170 um (HR.DRAIN 2.0 um), 2.88 um between the two cells' Activ |
| router violations | 0 |
| OpenROAD run time | 22.4 s |
| signoff `routed` | every row cell used as drawn, KLayout DRC with no violation, LVS, 36 s |

`make hardening` measures the least distances on the routed block's GDS (`doc/reports/hardening.md`), and `tests/test_block.py` measures them again between the Activ of the listed instances and checks the tracks, the pins, the rows and the lists.
The sign-off also judges the block as a cell of its own (`adder4`), whose LVS passes against `build/netlist/adder4.spice`, and whose extracted netlist gives the `upset` bench its nodes, the `upset_spice` bench its circuit, and the `completion` and `sag` benches, run by hand, theirs.

## Limits

- The routed block has no density fill and is not checked for antennas. `make density` runs the kit's density deck on it and writes `doc/reports/density.md`.
  The block meets none of the global minimum densities of Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2, and the rules measured in windows place none in a block smaller than a window, so they are reported as not evaluated.
- Every instance connects `VDD` and `VSS`, which the library's Verilog models lack, so a logic simulation runs on a copy of `adder4.v` without those connections, as the `upset` bench does.
