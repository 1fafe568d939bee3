# idle_spacer

`idle_spacer` is a hardened cell library for self-timed dual-rail logic on IHP SG13G2.
Every transistor is a thick-oxide `sg13_hv_nmos` or `sg13_hv_pmos` with L = 0.45 um, and the library runs at 3.3 V.
Every NMOS lies in a closed ptap ring and every PMOS in a closed ntap ring, so a particle strike, a slow corner or a sagging supply shows up as a late or illegal code rather than a wrong result, in an environment that keeps the adder's interface rules (`block/README.md`).
Dual-rail signals carry the suffixes `_T` and `_F`; both rails low is the spacer, exactly one high is data, and both high is illegal.

Cells are drawn on one template, the site `ids_hv` of 0.48 um by 7.98 um (`doc/template.md`).

| cell | function | size (um) |
|---|---|---|
| `ids_inv_1` | Y = !A | 2.40 by 7.98 |
| `ids_tap_1` | ties the NWell to VDD and the substrate to VSS | 0.96 by 7.98 |
| `ids_c2_1` | Q = C(A, B), static C-element with a weak keeper | 6.24 by 7.98 |
| `ids_c2s_1` | Q = C(A, B), symmetric C-element | 7.68 by 7.98 |
| `ids_xor2_1` | Y = A ^ B, dual-rail DIMS exclusive OR | 32.64 by 7.98 |
| `ids_fac_1` | CO = maj(A, B, CI), dual-rail carry of a full adder, one TH23 gate with hysteresis per rail | 19.68 by 7.98 |
| `ids_cd2_1` | CD = C(A_T + A_F, B_T + B_F), completion detector of two dual-rail inputs | 14.88 by 7.98 |

The sum cell, the TH23 gate, the buffer, tie and fill cells follow; `signoff/pending` lists every part not built yet.

## Flow of one cell

- `xschem/CELL.sch` is the schematic, and its batch netlist `build/netlist/CELL.spice` is the LVS reference.
- `layout/CELL.py` draws the cell with `klayout.db` from the numbers in `rules/idle_spacer_rules.toml` and writes `build/gds/CELL.gds`.
- `layout/write_lef.py` writes the LEF abstract from the GDS.
- `signoff extract` writes the extracted netlist, and `char/characterise.py` runs ngspice on it and writes the Liberty of each corner (`doc/characterisation.md`).
- `verilog/CELL.v` is the functional model, whose `specify` block `char/verilog_delays.py` writes from the tt Liberty.
- `char/datasheet.py` writes the one-page datasheets in `doc/datasheets/`.
- `rules/hardening.lydrc` holds every cell to the project's own hardening rules (`make hardening`).

The committed LEF, Liberty and Verilog views are refreshed from `build/` with `make views`, which also rewrites the datasheets, and signoff compares them with a fresh build.

## The block

`block/` holds the duplicated dual-rail 4-bit adder with completion detection, whose copies and joins sit in separate row groups at least HR.COPY apart.
`make block` places and routes it with OpenROAD through the project's own Tcl, merges the cells' GDS into `build/block/adder4.gds` and draws `doc/reports/adder4.png`, and signoff's `routed` check runs DRC and LVS on the result.
`make density` runs the kit's density deck on the block's GDS and writes `doc/reports/density.md`, and it fails while any density rule is not met.
The sign-off also lists the block as a cell of its own (`adder4`, not a row cell), so its layout is checked against `build/netlist/adder4.spice`, written by `block/write_spice.py` from the same netlist, and its extracted netlist gives the `upset` bench the nets of its struck nodes (`benches/upset/`). The `completion` bench (`benches/adder/`) runs on the same netlist by hand only, because of its cost.
The block's own notes beside its netlist give its floorplan, flow and results.

## Set-up on a fresh machine

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, xschem, KLayout, Magic, Netgen, ngspice with its shared library `libngspice` and its Icarus co-simulation module `ivlng`, Icarus Verilog (`iverilog`, `vvp`), OpenROAD, `tclsh` and `signoff` on the PATH, and Python 3.11.
The first `make` puts the pinned Python packages of `requirements.txt` into `build/venv`.

```
make          # builds the library and its block: netlists, GDS, LEF, Liberty and the routed adder under build/
make test     # runs the tests and the hardening deck
```

`signoff run signoff/idle_spacer.toml` (or `make signoff`) judges what was built.
Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list `signoff/pending`, each row with its reason, and no release is cut while that list holds a row.
CI (`.ci/run`) runs the build, then the tests and `signoff run` side by side, on a clean clone, and prints the pending list and the time of each stage.
