# Density rules

The routed 4-bit dual-rail adder `adder4` (203.52 um by 111.72 um, two copies of the datapath joined by C-elements, with completion detection) is checked by the density deck of IHP SG13G2 as the kit ships it, through the kit's own DRC runner.
This page is written by `rules/density_report.py` from the deck's result database and its log.

| rule | description and limit | measured | markers | result |
|---|---|---|---|---|
| AFil.g | 5.6. AFil.g: Min. global Activ density [%]: 35.00. | 31.16 % | 1 | fail |
| AFil.g1 | 5.6. AFil.g1: Max. global Activ density [%]: 55.00. | 31.16 % | 0 | pass |
| AFil.g2 | 5.6. AFil.g2: Min. Activ coverage ratio for any 800.0 x 800.0 µm2 chip area [%]: 25.00. | no 800 um window fits in the block | 0 | not evaluated |
| AFil.g3 | 5.6. AFil.g3: Max. Activ coverage ratio for any 800.0 x 800.0 µm2 chip area [%]: 65.00. | no 800 um window fits in the block | 0 | not evaluated |
| GFil.g | 5.9. GFil.g: Min. global GatPoly density [%]: 15.00. | 8.42 % | 1 | fail |
| M1.j | 5.16. M1.j: Min. global Metal1 density [%]: 35.00. | 9.09 % | 1 | fail |
| M1.k | 5.16. M1.k: Max. global Metal1 density [%]: 60.00. | 9.09 % | 0 | pass |
| M2.j | 5.17. M2.j: Min. global Metal2 density [%]: 35.00. | 2.59 % | 1 | fail |
| M3.j | 5.17. M3.j: Min. global Metal3 density [%]: 35.00. | 4.19 % | 1 | fail |
| M4.j | 5.17. M4.j: Min. global Metal4 density [%]: 35.00. | 7.95 % | 1 | fail |
| M5.j | 5.17. M5.j: Min. global Metal5 density [%]: 35.00. | 12.32 % | 1 | fail |
| M2.k | 5.17. M2.k: Max. global Metal2 density [%]: 60.00. | 2.59 % | 0 | pass |
| M3.k | 5.17. M3.k: Max. global Metal3 density [%]: 60.00. | 4.19 % | 0 | pass |
| M4.k | 5.17. M4.k: Max. global Metal4 density [%]: 60.00. | 7.95 % | 0 | pass |
| M5.k | 5.17. M5.k: Max. global Metal5 density [%]: 60.00. | 12.32 % | 0 | pass |
| M1Fil.h | 5.18. M1Fil.h: Min. Metal1 and Metal1:filler coverage ratio for any 800.0 x 800.0 µm2 chip area [%]: 25.00 | no 800 um window fits in the block | 0 | not evaluated |
| M2Fil.h | 5.18. M2Fil.h: Min. Metal2 and Metal2:filler coverage ratio for any 800.0 x 800.0 µm2 chip area [%]: 25.00 | no 800 um window fits in the block | 0 | not evaluated |
| M3Fil.h | 5.18. M3Fil.h: Min. Metal3 and Metal3:filler coverage ratio for any 800.0 x 800.0 µm2 chip area [%]: 25.00 | no 800 um window fits in the block | 0 | not evaluated |
| M4Fil.h | 5.18. M4Fil.h: Min. Metal4 and Metal4:filler coverage ratio for any 800.0 x 800.0 µm2 chip area [%]: 25.00 | no 800 um window fits in the block | 0 | not evaluated |
| M5Fil.h | 5.18. M5Fil.h: Min. Metal5 and Metal5:filler coverage ratio for any 800.0 x 800.0 µm2 chip area [%]: 25.00 | no 800 um window fits in the block | 0 | not evaluated |
| M1Fil.k | 5.18. M1Fil.k: Max. Metal1 and Metal1:filler coverage ratio for any 800.0 x 800.0 µm2 chip area [%]: 75.00. | no 800 um window fits in the block | 0 | not evaluated |
| M2Fil.k | 5.18. M2Fil.k: Max. Metal2 and Metal2:filler coverage ratio for any 800.0 x 800.0 µm2 chip area [%]: 75.00. | no 800 um window fits in the block | 0 | not evaluated |
| M3Fil.k | 5.18. M3Fil.k: Max. Metal3 and Metal3:filler coverage ratio for any 800.0 x 800.0 µm2 chip area [%]: 75.00. | no 800 um window fits in the block | 0 | not evaluated |
| M4Fil.k | 5.18. M4Fil.k: Max. Metal4 and Metal4:filler coverage ratio for any 800.0 x 800.0 µm2 chip area [%]: 75.00. | no 800 um window fits in the block | 0 | not evaluated |
| M5Fil.k | 5.18. M5Fil.k: Max. Metal5 and Metal5:filler coverage ratio for any 800.0 x 800.0 µm2 chip area [%]: 75.00. | no 800 um window fits in the block | 0 | not evaluated |
| TM1.c | 5.22. TM1.c: Min. global TopMetal1 density [%]: 25.00. | 0.00 % | 1 | fail |
| TM1.d | 5.22. TM1.d: Max. global TopMetal1 density [%]: 70.00 | 0.00 % | 0 | pass |
| TM2.c | 5.25. TM2.c: Min. global TopMetal2 density [%]: 25.00. | 0.00 % | 1 | fail |
| TM2.d | 5.25. TM2.d: Max. global TopMetal2 density [%]: 70.00. | 0.00 % | 0 | pass |
| LBE.i | 9.1. LBE.i: Max. global LBE density [%]: 20.00. | 0.00 % | 0 | pass |
| Slt.i_M1 | Min. metal1:slit density for any Metal plate bigger than 35µm x 35µm [%] is 6.00. | not reported | 0 | pass |
| Slt.i_M2 | Min. metal2:slit density for any Metal plate bigger than 35µm x 35µm [%] is 6.00. | not reported | 0 | pass |
| Slt.i_M3 | Min. metal3:slit density for any Metal plate bigger than 35µm x 35µm [%] is 6.00. | not reported | 0 | pass |
| Slt.i_M4 | Min. metal4:slit density for any Metal plate bigger than 35µm x 35µm [%] is 6.00. | not reported | 0 | pass |
| Slt.i_M5 | Min. metal5:slit density for any Metal plate bigger than 35µm x 35µm [%] is 6.00. | not reported | 0 | pass |
| Slt.i_TM1 | Min. topmetal1:slit density for any Metal plate bigger than 35µm x 35µm [%] is 6.00. | not reported | 0 | pass |
| Slt.i_TM2 | Min. topmetal2:slit density for any Metal plate bigger than 35µm x 35µm [%] is 6.00. | not reported | 0 | pass |

The deck writes a rule's description into its database only with a marker, except for Slt.i, so the other descriptions are taken from the deck's own text with the kit's rule values.
The deck takes the layout extent (the GDS has no prBoundary) as the chip area, and the measured values of passing global rules come from the deck's log.
The deck places no window of a window rule in a layout whose width or height is no larger than the window, so such a rule gives no marker whatever the density, and it is taken as not evaluated rather than passed.

## Rules not met

- AFil.g (fail): Activ fill, such as the kit's filler script (`filler.py`, step ActGatP) draws inside the seal ring of the chip that holds the block, must raise it from 31.16 % to at least 35.00 %.
- AFil.g2, AFil.g3, M1Fil.h, M2Fil.h, M3Fil.h, M4Fil.h, M5Fil.h, M1Fil.k, M2Fil.k, M3Fil.k, M4Fil.k, M5Fil.k (not evaluated): The deck places its windows of 800 um only in a layout larger than a window on both sides, so these rules must be run on the chip that holds the block or on a block grown beyond that size.
- GFil.g (fail): GatPoly fill, such as the kit's filler script (`filler.py`, step ActGatP) draws inside the seal ring of the chip that holds the block, must raise it from 8.42 % to at least 15.00 %.
- M1.j (fail): Metal1 fill, such as the kit's filler script (`filler.py`, step Metal) draws inside the seal ring of the chip that holds the block, must raise it from 9.09 % to at least 35.00 %.
- M2.j (fail): Metal2 fill, such as the kit's filler script (`filler.py`, step Metal) draws inside the seal ring of the chip that holds the block, must raise it from 2.59 % to at least 35.00 %.
- M3.j (fail): Metal3 fill, such as the kit's filler script (`filler.py`, step Metal) draws inside the seal ring of the chip that holds the block, must raise it from 4.19 % to at least 35.00 %.
- M4.j (fail): Metal4 fill, such as the kit's filler script (`filler.py`, step Metal) draws inside the seal ring of the chip that holds the block, must raise it from 7.95 % to at least 35.00 %.
- M5.j (fail): Metal5 fill, such as the kit's filler script (`filler.py`, step Metal) draws inside the seal ring of the chip that holds the block, must raise it from 12.32 % to at least 35.00 %.
- TM1.c (fail): TopMetal1 fill, such as the kit's filler script (`filler.py`, step TopMetal) draws inside the seal ring of the chip that holds the block, must raise it from 0.00 % to at least 25.00 %.
- TM2.c (fail): TopMetal2 fill, such as the kit's filler script (`filler.py`, step TopMetal) draws inside the seal ring of the chip that holds the block, must raise it from 0.00 % to at least 25.00 %.

## Run

`make density` at 4f57a3d, KLayout 0.30.8, 2026-12-20 08:18 +0000.
The deck took 0.96 s on 1 thread, and the kit's runner 4.98 s in all.
