# Hardening rules

Markers of `rules/hardening.lydrc` on every cell, written by `rules/hardening.py`.
Run: `make hardening` at 48bf527, KLayout 0.30.8, 2026-12-20 01:27 UTC.

| cell | HR.RING.n | HR.RING.p | HR.RING.w | HR.DRAIN.half | HR.DRAIN | deck time (s) |
|---|---|---|---|---|---|---|
| `ids_inv_1` | 0 | 0 | 0 | 0 | 0 | 4.3 |
| `ids_tap_1` | 0 | 0 | 0 | 0 | 0 | 3.5 |
| `ids_c2_1` | 0 | 0 | 0 | 0 | 0 | 4.1 |
| `ids_c2s_1` | 0 | 0 | 0 | 0 | 0 | 4.1 |
| `ids_xor2_1` | 0 | 0 | 0 | 0 | 0 | 4.2 |
