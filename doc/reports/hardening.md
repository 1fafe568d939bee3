# Hardening rules

Markers of `rules/hardening.lydrc` on every cell, written by `rules/hardening.py`.
Run: `make hardening` at 0d43fa6-dirty, KLayout 0.30.8, 2026-12-20 07:25 UTC.

| cell | HR.RING.n | HR.RING.p | HR.RING.w | HR.DRAIN.half | HR.DRAIN | deck time (s) |
|---|---|---|---|---|---|---|
| `ids_inv_1` | 0 | 0 | 0 | 0 | 0 | 3.8 |
| `ids_tap_1` | 0 | 0 | 0 | 0 | 0 | 3.9 |
| `ids_c2_1` | 0 | 0 | 0 | 0 | 0 | 4.3 |
| `ids_c2s_1` | 0 | 0 | 0 | 0 | 0 | 2.9 |
| `ids_xor2_1` | 0 | 0 | 0 | 0 | 0 | 3.0 |
| `ids_fac_1` | 0 | 0 | 0 | 0 | 0 | 4.2 |
| `ids_cd2_1` | 0 | 0 | 0 | 0 | 0 | 3.3 |
