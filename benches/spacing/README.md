# Node spacing

`node_spacing.py` measures, on a cell's GDS, the least edge-to-edge distance between the source and drain diffusions of two nets.
The reports place these distances beside the critical charges of the same nodes, and the dual-rail cells are held to HR.DRAIN with them.

## Extraction and naming

We extract the layout netlist with `klayout.db` and name its nets by the schematic, so that inner nets without a label, and diffusions without a contact, get their schematic names.

- NMOS (`sg13_hv_nmos`) gates are GatPoly over Activ outside NWell and pSD, and PMOS (`sg13_hv_pmos`) gates are GatPoly over Activ inside NWell and under pSD.
- The diffusion of a net is that Activ without the gates. Tap Activ, which is Activ under pSD outside NWell (ptap) or Activ in NWell without pSD (ntap), is never counted as diffusion.
- Every ptap joins the substrate net, the NMOS bulk, and every ntap joins its NWell, the PMOS bulk.
- Cont joins diffusion, taps and GatPoly to Metal1, and the pin labels (Metal1 text on 8/25) name the nets. Nets labelled VDD or VSS are joined by name, as abutment joins the rails of separate columns.
- The schematic is xschem's batch netlist, the LVS reference. The `X... sg13_hv_nmos` and `X... sg13_hv_pmos` calls are read as four-terminal MOS devices and the `ptap1` and `ntap1` lines are skipped.
- `LayoutVsSchematic` compares the two with a `NetlistComparer`, and each layout net takes the name of its schematic partner.

The layer numbers and HR.DRAIN are read from `rules/idle_spacer_rules.toml`.
Distances are Euclidean, so a diagonal gap is measured corner to corner.

## Running it

```
build/venv/bin/python benches/spacing/node_spacing.py build/gds/ids_c2_1.gds build/netlist/ids_c2_1.spice
```

| option | effect |
|---|---|
| (none) | every pair of struck nodes, which are the nets with a transistor diffusion except VDD and VSS |
| `--node NAME` (repeated) | every pair of the named nodes, supplies allowed |
| `--dual-rail` | every drain of the true half against every drain of the false half |
| `--csv FILE` | also writes the table as CSV, with the cell name in the first column |

The table is printed as Markdown, with distances in um.
From Python, `struck_pairs(gds, netlist)`, `node_pairs(extract(gds, netlist), nodes)` and `dual_rail(gds, netlist)` give the same rows.

## Dual-rail cells

A half is a column of tap ring holes that overlap in x, one ptap ring and the ntap ring above it, as in `rules/hardening.lydrc`.
Its side is given by the output labels inside it (`*_T` or `*_F` on Metal1 that contacts a drain).
Every net's diffusion in the true half is measured against every net's diffusion in the false half, and the least of these is compared with HR.DRAIN (2.0 um).
The supplies are included, because the deck's rule covers every drain of a half, so the least distance is the one the deck checks.

## Failures

The script exits with 1 and a message that names the cell when:

- the GDS, the schematic netlist or the rule table is missing or cannot be read, or the schematic holds another element than the kit's hv MOS devices and taps,
- a port of the schematic has no pin label in the GDS,
- the layout does not match the schematic (the message lists every unmatched net, device and pin),
- the comparer pairs a net only by a guess among symmetric nets,
- a requested node is not in the schematic or has no diffusion, or fewer than two nodes are left,
- a dual-rail cell has no output label, a half with none or with both suffixes, or a diffusion outside every half.

## Tests

`tests/test_spacing.py` runs the script on hand-drawn cells written at test time by `tests/cases/spacing_cases.py` and on `ids_c2_1` and `ids_c2s_1`.
The hand-drawn NMOS cell has uncontacted inner nodes and a diagonal gap, and the dual-rail case places two inverters with their nearest drains at 2.00 um and at 1.99 um, with the true half on either side.
On `ids_c2_1`, n1 to k1 (1.31 um) and n1 to p1 (2.82 um) are computed from the rule table and the generator's strip layout.
