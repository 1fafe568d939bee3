# Hardening rules

Markers of `rules/hardening.lydrc` on every cell, written by `rules/hardening.py`.
Run: `make hardening` at ab7f8c8, KLayout 0.30.8, 2026-12-19 23:26 UTC.

| cell | HR.RING.n | HR.RING.p | HR.RING.w | HR.DRAIN.half | HR.DRAIN | deck time (s) |
|---|---|---|---|---|---|---|
| `ids_inv_1` | 0 | 0 | 0 | 0 | 0 | 2.3 |
| `ids_tap_1` | 0 | 0 | 0 | 0 | 0 | 2.8 |
| `ids_c2_1` | 0 | 0 | 0 | 0 | 0 | 2.3 |
| `ids_c2s_1` | 0 | 0 | 0 | 0 | 0 | 2.7 |
