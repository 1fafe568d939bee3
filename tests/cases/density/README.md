# Density test cases

The density cases are written by `make_cases.py`. It draws a test layout with klayout.db and runs the kit's density deck on it through `run_drc.py --density_only`, with the options of `make density`. The layout is the single cell `case`, 1000 by 1000 um without a prBoundary. Every layer is drawn as stripes on a 10 um pitch, so no plate is wide enough for the slit rules (Slt.i).

We run the deck twice, each time in its own folder. The pass case meets every rule. The fail case misses the global minimum of Metal3 (M3.j, 35 %), and its Metal2 is spread unevenly, so two 800 um windows miss M2Fil.h as well.

| layer | fail | pass |
|---|---|---|
| Activ | 45 % | 45 % |
| GatPoly | 20 % | 20 % |
| Metal1 | 45 % | 45 % |
| Metal2 | 40 %, thin on the left | 40 %, even |
| Metal3 | 20 %, in the middle square | 40 %, even |
| Metal4, Metal5 | 40 % | 40 % |
| TopMetal1, TopMetal2 | 30 % | 30 % |
| LBE | 0 % | 0 % |

On a 1000 um chip the deck places its 800 um windows only at (0,200), (200,0) and (200,200). The Metal3 of the fail case lies in all three, so M3Fil.h passes. The Metal2 windows at (0,200) and (200,200) hold 10.00 % and 23.75 %.

| case file | content |
|---|---|
| `fail.lyrdb`, `fail.log` | database and log of the fail run, with markers of M3.j and two of M2Fil.h |
| `pass.lyrdb`, `pass.log` | database and log of the pass run, with no marker |
| `runner.log` | the log that `run_drc.py` keeps in its run folder, from the pass run |
| `missing_rule.lyrdb` | `pass.lyrdb` without the category Slt.i_TM1, for a database that lacks a slit rule |
| `garbled.lyrdb` | `fail.lyrdb` cut off inside its first item, for a database that cannot be read |
| `no_rules.lyrdb` | `pass.lyrdb` with no category and no item, for a database that lists no rule |

`make test` writes the cases into `build/density_cases/` with `build/venv/bin/python tests/cases/density/make_cases.py --out build/density_cases`, and the tests read them there. They are not committed, because they are the output of a deck run, and the logs carry the times and scratch paths of that run. The report test therefore sets known times in copies of the logs.
