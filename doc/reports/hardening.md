# Hardening rules

Markers of `rules/hardening.lydrc` on every cell, written by `rules/hardening.py`.
Run: `make hardening` at 63d7318, KLayout 0.30.8, 2026-12-20 08:14 UTC.

| cell | HR.RING.n | HR.RING.p | HR.RING.w | HR.DRAIN.half | HR.DRAIN | HR.COPY | deck time (s) |
|---|---|---|---|---|---|---|---|
| `ids_inv_1` | 0 | 0 | 0 | 0 | 0 | 0 | 10.2 |
| `ids_tap_1` | 0 | 0 | 0 | 0 | 0 | 0 | 9.6 |
| `ids_c2_1` | 0 | 0 | 0 | 0 | 0 | 0 | 9.5 |
| `ids_c2s_1` | 0 | 0 | 0 | 0 | 0 | 0 | 8.3 |
| `ids_xor2_1` | 0 | 0 | 0 | 0 | 0 | 0 | 8.6 |
| `ids_fac_1` | 0 | 0 | 0 | 0 | 0 | 0 | 10.3 |
| `ids_cd2_1` | 0 | 0 | 0 | 0 | 0 | 0 | 8.4 |

## The block `adder4`

The deck runs on the routed block's GDS with its group list, and applies HR.DRAIN between the drains of the two cells of each rail pair and HR.COPY between the Activ of every two groups. It also applies the ring rules to the whole block. The halves of each dual-rail cell are judged cell by cell, on each cell that the block places, in the second table.

| cell | HR.RING.n | HR.RING.p | HR.RING.w | HR.DRAIN.half | HR.DRAIN | HR.COPY | deck time (s) |
|---|---|---|---|---|---|---|---|
| `adder4` | 0 | 0 | 0 | 0 | 0 | 0 | 23.7 |

| rule | between | least distance (um) |
|---|---|---|
| HR.DRAIN | `join_s0_t` and `join_s0_f` | 4.170 |
| HR.DRAIN | `join_s1_t` and `join_s1_f` | 4.170 |
| HR.DRAIN | `join_s2_t` and `join_s2_f` | 4.170 |
| HR.DRAIN | `join_s3_t` and `join_s3_f` | 4.170 |
| HR.DRAIN | `join_co_t` and `join_co_f` | 4.170 |
| HR.COPY | `copy_a` and `joins` | 15.660 |
| HR.COPY | `copy_a` and `copy_b` | more than 30 |
| HR.COPY | `joins` and `copy_b` | 15.660 |

The cells placed in the block:

| cell | HR.RING.n | HR.RING.p | HR.RING.w | HR.DRAIN.half | HR.DRAIN | HR.COPY | deck time (s) |
|---|---|---|---|---|---|---|---|
| `ids_c2s_1` | 0 | 0 | 0 | 0 | 0 | 0 | 8.9 |
| `ids_cd2_1` | 0 | 0 | 0 | 0 | 0 | 0 | 9.4 |
| `ids_c2_1` | 0 | 0 | 0 | 0 | 0 | 0 | 9.5 |
| `ids_inv_1` | 0 | 0 | 0 | 0 | 0 | 0 | 7.7 |
| `ids_xor2_1` | 0 | 0 | 0 | 0 | 0 | 0 | 9.0 |
| `ids_fac_1` | 0 | 0 | 0 | 0 | 0 | 0 | 9.1 |
| `ids_tap_1` | 0 | 0 | 0 | 0 | 0 | 0 | 8.7 |
