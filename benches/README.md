# Benches

Each bench runs ngspice on the extracted netlists and prints its figures as `name = number`.

| bench | folder | state |
|---|---|---|
| lowest switching supply of the C-elements | `supply/` | written; `doc/reports/c_element_supply.md` is its report |
| `qcrit_CELL` | `qcrit/` | not written yet |
| `sequences_CELL` | `sequences/` | not written yet |
| `completion`, `sag`, `upset`, `upset_spice` | | not written yet |

`signoff/pending` lists each bench that the specification names and that does not pass yet.
