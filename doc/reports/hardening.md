# Hardening rules

Markers of `rules/hardening.lydrc` on every cell, written by `rules/hardening.py`.
Run: `make hardening` at dbfafa0, KLayout 0.30.8, 2026-12-19 22:05 UTC.

| cell | HR.RING.n | HR.RING.p | HR.RING.w | HR.DRAIN.half | HR.DRAIN | deck time (s) |
|---|---|---|---|---|---|---|
| `ids_inv_1` | 0 | 0 | 0 | 0 | 0 | 3.5 |
| `ids_tap_1` | 0 | 0 | 0 | 0 | 0 | 4.0 |
