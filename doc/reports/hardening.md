# Hardening rules

Markers of `rules/hardening.lydrc` on every cell, written by `rules/hardening.py`.
Run: `make hardening` at 57e0d88, KLayout 0.30.8, 2026-12-20 02:59 UTC.

| cell | HR.RING.n | HR.RING.p | HR.RING.w | HR.DRAIN.half | HR.DRAIN | deck time (s) |
|---|---|---|---|---|---|---|
| `ids_inv_1` | 0 | 0 | 0 | 0 | 0 | 4.9 |
| `ids_tap_1` | 0 | 0 | 0 | 0 | 0 | 3.9 |
| `ids_c2_1` | 0 | 0 | 0 | 0 | 0 | 4.7 |
| `ids_c2s_1` | 0 | 0 | 0 | 0 | 0 | 4.4 |
| `ids_xor2_1` | 0 | 0 | 0 | 0 | 0 | 7.1 |
| `ids_fac_1` | 0 | 0 | 0 | 0 | 0 | 4.5 |
