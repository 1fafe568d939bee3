# Cell template

Every `idle_spacer` cell is drawn on one template, the site `ids_hv` (0.48 um by 7.98 um, `lef/ids_hv_site.lef`).
All devices are thick-oxide (`sg13_hv_nmos`, `sg13_hv_pmos`) with L = 0.45 um, so the whole cell lies under ThickGateOx and the thick-oxide well rules (NW.c1 to NW.f1, 0.62 um each) set most of the height.
Every NMOS sits in the hole of a closed ptap ring and every PMOS in the hole of a closed ntap ring.
The numbers below are read by the generator from `rules/idle_spacer_rules.toml`, which names the kit rule behind each one.
The inverter `ids_inv_1` and the tap `ids_tap_1` drawn on this template pass signoff's `drc` (the kit's KLayout decks) and `abutment` checks, in the CI run at commit f3f37fb.

## Template values

| item | value | set by |
|---|---|---|
| site width | 0.48 um | Metal2 pitch of the kit's technology LEF |
| cell height | 7.98 um (19 Metal1 pitches of 0.42 um) | the vertical stack below, 7.88 um, rounded up to a Metal1 pitch |
| Metal1 rails | 0.48 um wide, centred on the bottom (VSS) and top (VDD) edges | one site, so every rail contact lies under it |
| rail contacts | x = 0.24 + 0.48k, centred on the cell edge | rows that share a rail put their contacts on the same shapes, avoiding Cnt.b between them |
| signal pins | Metal1, 0.26 um wide, centred on x = 0.48k | a Via1 (V1.a, 0.19 um) fits on the Metal2 track with 0.035 um each side |
| ring Activ | 0.30 um wide | HR.RING.w, and Cnt.c + Cnt.a + Cnt.c for one contact row |
| side ring walls | x = 0 to 0.30 and W - 0.30 to W, inside the cell | abutted neighbours' walls touch and merge |
| top and bottom ring walls | 0.15 um each side of the cell edge, under the rails | the mirrored row's wall lands on the same Activ |
| pSD over ptap ring | the ring grown by 0.03 um, top edge at 2.55 um | pSD.c1 |
| pSD over PMOS | the ntap ring's hole shrunk by 0.03 um (4.19 um to 7.80 um) | pSD.d1, and pSD.i1 over every gate |
| NWell edge | y = 3.19 um, and 0.62 um beyond the ntap ring elsewhere | NW.f1 to the ptap ring, NW.e1 over the ntap ring |
| ThickGateOx | the cell grown by 0.27 um in x and 0.42 um in y, in every cell including the tap | TGO.a over the side walls (0.27) and over the straddling walls (0.15 + 0.27) |
| largest NMOS finger | 1.20 um, from y = 0.58 um up | room below the NMOS gate contact row |
| largest PMOS finger | 2.80 um, from y = 7.40 um down | room above the PMOS gate contact row |
| gate contact rows | NMOS at y = 2.00 um, PMOS at y = 4.38 um (contact centres) | Cnt.e to the ring and to the device |

## Height

The height is the sum of the stack below, from the bottom edge up.

| from (um) | to (um) | item | rules |
|---|---|---|---|
| -0.15 | 0.15 | ptap ring bottom wall, under VSS | ring width 0.30 |
| 0.15 | 0.58 | pSD edge and spacing to the NMOS gate | pSD.c1 0.03 + pSD.j1 0.40 |
| 0.58 | 1.78 | largest NMOS | 1.20 |
| 1.78 | 2.22 | NMOS gate contact | Cnt.e 0.14 + Cnt.a 0.16 + Cnt.e 0.14 |
| 2.22 | 2.52 | ptap ring top wall | 0.30 |
| 2.52 | 3.19 | NWell spacing to the ptap ring | NW.f1 0.62 + 0.05 |
| 3.19 | 3.86 | NWell over the ntap ring | NW.e1 0.62 + 0.05 |
| 3.86 | 4.16 | ntap ring bottom wall | 0.30 |
| 4.16 | 4.60 | PMOS gate contact | Gat.d 0.07 + Cnt.d 0.07 + Cnt.a 0.16 + Cnt.e 0.14 |
| 4.60 | 7.40 | largest PMOS | 2.80 |
| 7.40 | 7.83 | pSD over the PMOS gate and spacing to the ntap ring | pSD.i1 0.40 + pSD.d1 0.03 |
| 7.83 | 8.13 | ntap ring top wall, under VDD | 0.30 |

Half of each straddling wall lies outside the cell, so the stack inside the cell is 7.88 um.
The 0.10 um left over to the next Metal1 pitch is split between the two well spacings, which also widens the Metal1 channel between the gate contact rows where cells route their inner nets.

The kit's standard cells are 3.78 um high, so the template is 2.11 times as high.
The two rings take 1.20 um of the stack (four walls) and the thick-oxide well spacings 1.24 um.

## Rows

Rows alternate in orientation and share rails.
Side by side, the side ring walls of two cells touch and form one 0.60 um wall, and their pSD, NWell and ThickGateOx merge.
Across a shared rail, the straddling walls, their contacts and the NWell or pSD of both rows land on the same shapes.
Fill and tap cells carry the same ThickGateOx and NWell outline, because a gap without ThickGateOx would break TGO.e (0.86 um) between the neighbours.

## Dual-rail cells

A dual-rail cell such as `ids_xor2_1` has a true half and a false half, and each half needs a ring pair of its own.
`frame(dividers=...)` draws a 0.30 um wall across both rings at each given x, so the cell gets one ptap hole and one ntap hole on each side of the wall, with pSD over each PMOS hole.
The wall carries no contacts, and Metal1 crosses it freely.
The drains of the two halves stay HR.DRAIN (2.0 um) apart, which leaves room beside the wall for the wiring that passes between the halves.

## Pins and tracks

The kit's technology LEF puts Metal2 tracks at x = 0.48k from a core origin on the 0.48 um grid, and Metal1 tracks at y = 0.42k.
Every signal pin is a vertical Metal1 strip centred on one Metal2 track inside the cell (k = 1 to n - 1), so the router reaches it with one Via1 and blocks no neighbouring track.
