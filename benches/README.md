SPICE decks and scripts of the benches (`sequences_CELL`, `completion`, `sag`, `qcrit_CELL`). None is written yet; `signoff/pending` lists each.
