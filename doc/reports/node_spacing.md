# Node spacing of the dual-rail cells

A dual-rail cell draws its true half and its false half in separate ring pairs, and HR.DRAIN (2.0 um) holds every source and drain diffusion of one half apart from every one of the other, so one particle track is unlikely to charge both rails.
The tables give, for every node of the true half against every node of the false half, the least edge-to-edge distance between their diffusions in um, measured on the GDS by `benches/spacing/node_spacing.py --dual-rail`.
Beside each node stands its critical charge at tt and at ss (tt / ss, in fC) from `benches/qcrit/` on the extracted netlist, the least over the held states in which a strike can upset it.
VDD and VSS are left out of the tables because no strike moves them, but the least distance below counts their diffusions too.

## ids_xor2_1

The least distance is 2.000 um, between `n2_tf` (true) and `n2_tt` (false), so HR.DRAIN (2 um) is met.

| true node | critical charge (fC) | n1_ff | n1_tt | n2_ff | n2_tt | nf | p1_ff | p1_tt | p2_ff | p2_tt | q_ff | q_tt | qn_ff | qn_tt | Y_F |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `n1_ft` | 77.04 / 62.08 | 22.965 | 14.195 | 23.825 | 12.545 | 19.935 | 24.061 | 12.858 | 23.350 | 14.809 | 21.625 | 17.805 | 22.175 | 14.745 | 19.145 |
| `n1_tf` | 74.99 / 58.82 | 14.070 | 5.300 | 14.930 | 3.650 | 11.040 | 15.263 | 4.612 | 14.689 | 6.775 | 12.730 | 8.910 | 13.280 | 5.850 | 10.250 |
| `n2_ft` | 69.16 / 57.25 | 23.825 | 15.055 | 24.685 | 13.405 | 20.795 | 24.990 | 13.834 | 24.308 | 15.808 | 22.485 | 18.665 | 23.035 | 15.605 | 20.005 |
| `n2_tf` | 65.52 / 52.8 | 12.420 | 3.650 | 13.280 | 2.000 | 9.390 | 13.781 | 3.962 | 13.322 | 6.046 | 11.080 | 7.260 | 11.630 | 4.200 | 8.600 |
| `nt` | > 1 pC / > 1 pC | 19.935 | 11.165 | 20.795 | 9.515 | 16.905 | 21.055 | 9.924 | 20.377 | 11.936 | 18.595 | 14.775 | 19.145 | 11.715 | 16.115 |
| `p1_ft` | 81.31 / 65.52 | 24.061 | 15.386 | 24.990 | 13.902 | 21.055 | 24.685 | 13.405 | 23.825 | 15.055 | 22.485 | 18.665 | 23.035 | 15.605 | 20.272 |
| `p1_tf` | 81.31 / 65.52 | 12.736 | 4.612 | 13.713 | 3.962 | 9.804 | 13.280 | 2.000 | 12.420 | 3.650 | 11.080 | 7.260 | 11.630 | 4.200 | 9.051 |
| `p2_ft` | 74.99 / 71.05 | 23.350 | 14.809 | 24.308 | 13.439 | 20.377 | 23.825 | 12.545 | 22.965 | 14.195 | 21.625 | 17.805 | 22.175 | 14.745 | 19.605 |
| `p2_tf` | 74.99 / 71.05 | 14.689 | 6.775 | 15.689 | 6.046 | 11.819 | 14.930 | 3.650 | 14.070 | 5.300 | 12.730 | 8.910 | 13.280 | 5.850 | 11.040 |
| `q_ft` | 132.2 / 132.2 | 21.625 | 12.855 | 22.485 | 11.205 | 18.595 | 22.485 | 11.205 | 21.625 | 12.855 | 20.285 | 16.465 | 20.835 | 13.405 | 17.805 |
| `q_tf` | 128.6 / 125.2 | 17.680 | 8.910 | 18.540 | 7.260 | 14.650 | 18.540 | 7.260 | 17.680 | 8.910 | 16.340 | 12.520 | 16.890 | 9.460 | 13.860 |
| `qn_ft` | 69.16 / 54.25 | 22.175 | 13.405 | 23.035 | 11.755 | 19.145 | 23.035 | 11.755 | 22.175 | 13.405 | 20.835 | 17.015 | 21.385 | 13.955 | 18.355 |
| `qn_tf` | 65.52 / 51.4 | 14.620 | 5.850 | 15.480 | 4.200 | 11.590 | 15.480 | 4.200 | 14.620 | 5.850 | 13.280 | 9.460 | 13.830 | 6.400 | 10.800 |
| `Y_T` | > 1 pC / > 1 pC | 19.145 | 10.375 | 20.005 | 8.725 | 16.115 | 20.272 | 9.169 | 19.605 | 11.165 | 17.805 | 13.985 | 18.355 | 10.925 | 15.325 |
| critical charge (fC) |  | 77.04 / 62.08 | 74.99 / 58.82 | 69.16 / 57.25 | 65.52 / 52.8 | > 1 pC / > 1 pC | 83.54 / 65.52 | 81.31 / 65.52 | 77.04 / 71.05 | 74.99 / 69.16 | 132.2 / 135.8 | 128.6 / 125.2 | 69.16 / 54.25 | 65.52 / 51.4 | > 1 pC / > 1 pC |

## ids_fac_1

The least distance is 2.380 um, between `reset_ab_t` (true) and `reset_ab_f` (false), so HR.DRAIN (2 um) is met.

| true node | critical charge (fC) | CO_F | hold_cz_f | hold_or_f | hold_orz_f | reset_ab_f | reset_b_f | set_ab_f | set_or_f | zn_f |
|---|---|---|---|---|---|---|---|---|---|---|
| `CO_T` | 125.2 / 98.22 | 17.980 | 11.830 | 12.530 | 11.830 | 10.180 | 14.730 | 14.730 | 10.180 | 10.970 |
| `hold_cz_t` | 63.78 / 51.4 | 11.830 | 5.680 | 7.996 | 7.449 | 5.286 | 9.236 | 8.580 | 4.030 | 4.820 |
| `hold_or_t` | never exposed / never exposed | 12.530 | 7.996 | 7.080 | 6.380 | 4.730 | 9.280 | 10.194 | 6.339 | 5.520 |
| `hold_orz_t` | 77.04 / 79.15 | 11.830 | 7.449 | 6.380 | 5.680 | 4.030 | 8.580 | 9.562 | 5.835 | 4.820 |
| `reset_ab_t` | 83.54 / 67.32 | 10.180 | 5.286 | 4.730 | 4.030 | 2.380 | 6.930 | 7.482 | 3.690 | 3.170 |
| `reset_b_t` | 85.82 / 72.99 | 14.730 | 9.236 | 9.280 | 8.580 | 6.930 | 11.480 | 11.821 | 7.482 | 7.720 |
| `set_ab_t` | 77.04 / 62.08 | 14.730 | 8.580 | 10.194 | 9.562 | 7.482 | 11.821 | 11.480 | 6.930 | 7.720 |
| `set_or_t` | 63.78 / 48.7 | 10.180 | 4.030 | 6.339 | 5.835 | 3.690 | 7.482 | 6.930 | 2.380 | 3.170 |
| `zn_t` | 63.78 / 48.7 | 10.970 | 4.820 | 5.520 | 4.820 | 3.170 | 7.720 | 7.720 | 3.170 | 3.960 |
| critical charge (fC) |  | 125.2 / 98.22 | 63.78 / 51.4 | never exposed / never exposed | 77.04 / 79.15 | 83.54 / 67.32 | 85.82 / 72.99 | 77.04 / 62.08 | 63.78 / 48.7 | 63.78 / 48.7 |

## ids_cd2_1

`ids_cd2_1` has a single output and no true and false halves, so HR.DRAIN does not apply. The table gives the distance between every two of its nodes, for a strike that reaches two of them at once. The closest pair is `CD` and `qn`, 0.210 um apart.

| node | critical charge (fC) | a_or | b_n | b_or | CD | n1 | n2 | p1 | p2 | pa | pb | qn |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `a_n` | 88.17 / 65.52 | 1.310 | 2.850 | 0.410 | 7.275 | 3.665 | 2.015 | 2.975 | 4.625 | 0.450 | 2.060 | 4.215 |
| `a_or` | 125.2 / 98.22 |  | 4.670 | 3.020 | 5.625 | 2.015 | 0.365 | 0.365 | 2.015 | 1.310 | 4.670 | 2.565 |
| `b_n` | 85.82 / 65.52 |  |  | 1.310 | 10.635 | 7.025 | 5.375 | 6.335 | 7.985 | 3.810 | 0.450 | 7.575 |
| `b_or` | 125.2 / 93.06 |  |  |  | 8.985 | 5.375 | 3.725 | 3.725 | 5.375 | 1.200 | 1.310 | 5.925 |
| `CD` | 121.9 / 103.7 |  |  |  |  | 1.000 | 1.860 | 1.860 | 1.000 | 7.275 | 10.635 | 0.210 |
| `n1` | 65.52 / 51.4 |  |  |  |  |  | 0.450 | 2.881 | 4.220 | 4.624 | 7.570 | 0.210 |
| `n2` | 54.25 / 42.55 |  |  |  |  |  |  | 3.420 | 4.841 | 3.969 | 6.371 | 0.450 |
| `p1` | 69.16 / 54.25 |  |  |  |  |  |  |  | 0.450 | 2.015 | 5.375 | 0.450 |
| `p2` | 60.43 / 47.4 |  |  |  |  |  |  |  |  | 3.665 | 7.025 | 0.210 |
| `pa` | 95.6 / 74.99 |  |  |  |  |  |  |  |  |  | 2.850 | 4.215 |
| `pb` | 93.06 / 72.99 |  |  |  |  |  |  |  |  |  |  | 7.575 |

## Runs

This page is written by `benches/spacing/report.py`.

- Distances: `build/gds/CELL.gds` against `build/netlist/CELL.spice`, at 0118ac8.
- Critical charges: the `qcrit_*` bench of each cell in the sign-off run at 0118ac8 on this machine, at tt and ss.
