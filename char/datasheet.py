import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cells  # noqa: E402
import liberty  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SLEW, LOAD = 0.1, 0.008  # ns and pF of every figure, the Verilog delays' entry
KIT_LIBRARY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_CORNER = "typical, 1.20 V, 25 C"
NEIGHBOURS = {"ids_inv_1": "sg13g2_inv_1"}
WHAT = {"ids_inv_1": "Inverter", "ids_tap_1": "Well tap: ties the NWell to VDD and the substrate to VSS, with no logic"}


def at(group, slew=SLEW, load=LOAD):
    """A table's value at the slew and load, linear between its entries."""
    slews, loads, rows = group.table()
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise liberty.LibertyError(f"{group.kind}: slew {slew} ns or load {load} pF lies outside its table")
    by_slew = [np.interp(load, loads, row) for row in rows]
    return float(np.interp(slew, slews, by_slew))


def figures(library, cell):
    """{name: value} of one cell in one Liberty, in ps, fJ, fF, pW and um2."""
    group = library.find("cell", cell)
    unit = library.get("leakage_power_unit", '"1pW"').strip('"')
    scale = {"1pW": 1, "1nW": 1e3, "1uW": 1e6}.get(unit)
    if scale is None:
        raise liberty.LibertyError(f"leakage_power_unit {unit} is not known here")
    found = {"area": float(group.get("area")), "leakage": float(group.get("cell_leakage_power")) * scale}
    for pin in group.all("pin"):
        name = pin.names[0]
        if pin.get("direction") == "input":
            found[f"capacitance {name}"] = float(pin.get("capacitance")) * 1e3
        for timing in pin.all("timing"):
            related = timing.get("related_pin")
            for edge in ("rise", "fall"):
                found[f"delay {related} to {name} {edge}"] = at(timing.all(f"cell_{edge}")[0]) * 1e3
                found[f"transition {name} {edge}"] = at(timing.all(f"{edge}_transition")[0]) * 1e3
        for power in pin.all("internal_power"):
            related = power.get("related_pin")
            found[f"energy {related} to {name}"] = sum(at(power.all(f"{edge}_power")[0]) for edge in ("rise", "fall")) * 1e3
    return found


LABELS = [
    ("delay {} to {} rise", "delay, {1} rising (ps)"),
    ("delay {} to {} fall", "delay, {1} falling (ps)"),
    ("transition {1} rise", "transition, {1} rising (ps)"),
    ("transition {1} fall", "transition, {1} falling (ps)"),
    ("energy {} to {}", "internal energy, one rise and one fall of {1} (fJ)"),
]


def page(cell, ours, kit, runs):
    description = cells.CELLS[cell]
    tt, ss = ours["tt"], ours["ss"]
    lines = [f"# {cell}", "", f"{WHAT[cell]}."]
    for output, function in description["outputs"].items():
        lines[-1] += f" {output} = {function} (Liberty syntax)."
    if description["inputs"]:
        lines += ["All devices are thick-oxide (`sg13_hv_nmos`, `sg13_hv_pmos`, L = 0.45 um) on the `ids_hv` template, "
                  f"and the cell takes {tt['area']:.3f} um2.", ""]
    else:
        lines += [f"It is drawn on the `ids_hv` template with both tap rings and takes {tt['area']:.3f} um2.", ""]
    lines += ["## Pins", "", "| pin | direction | capacitance at tt (fF) | capacitance at ss (fF) |", "|---|---|---|---|"]
    for pin in description["inputs"]:
        lines.append(f"| {pin} | input | {tt[f'capacitance {pin}']:.2f} | {ss[f'capacitance {pin}']:.2f} |")
    for output in description["outputs"]:
        lines.append(f"| {output} | output, at most {cells.LOADS[-1] * 1e3:g} fF | | |")
    lines += ["| VDD | power rail | | |", "| VSS | ground rail | | |", ""]

    lines += ["## Figures", ""]
    if description["outputs"]:
        lines += [f"Timing and energy are read at an input slew of {SLEW * 1e3:g} ps and a load of {LOAD * 1e3:g} fF, "
                  "the entry that the Verilog model's delays take.", ""]
    header = "| figure | tt, 3.3 V, 25 C | ss, 3.0 V, 125 C |"
    rule = "|---|---|---|"
    if kit is not None:
        header += f" {NEIGHBOURS[cell]} ({KIT_CORNER}) |"
        rule += "---|"
    lines += [header, rule]
    rows = []
    for pin in description["inputs"]:
        for output in description["outputs"]:
            for key, label in LABELS:
                name = key.format(pin, output)
                if name in tt:
                    rows.append((label.format(pin, output), name, ".1f"))
    rows += [(f"input capacitance {pin} (fF)", f"capacitance {pin}", ".2f") for pin in description["inputs"]]
    rows += [("leakage, mean of the input states (pW)", "leakage", ".3g"), ("area (um2)", "area", ".3f")]
    for label, name, form in rows:
        line = f"| {label} | {tt[name]:{form}} | {ss[name]:{form}} |"
        if kit is not None:
            line += f" {kit[name]:{form}} |" if name in kit else " |"
        lines.append(line)
    lines += ["", "## Runs", ""]
    lines += [f"- {corner}: `lib/{path}`, {run}." for corner, (path, run) in runs.items()]
    if kit is not None:
        lines.append(f"- {NEIGHBOURS[cell]}: the kit's `{Path(KIT_LIBRARY).name}`, read at the same slew and load "
                     "by linear interpolation in its tables.")
    if not description["inputs"]:
        lines.append("- The extracted netlist of this cell holds no device, so its leakage in simulation is zero. "
                     "The well junctions that it biases are not modelled there.")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the one-page datasheets from the committed Liberty.")
    parser.add_argument("--out", default="doc/datasheets")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args()
    names = args.cells or list(cells.CELLS)
    try:
        libraries, runs = {}, {}
        for corner, (_, _, _, name) in cells.CORNERS.items():
            path = ROOT / "lib" / f"{name}.lib"
            libraries[corner] = liberty.read(path)
            runs[corner] = (path.name, libraries[corner].get("comment", "").strip('"') or "no run recorded")
        kit_path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_LIBRARY
        kit_library = liberty.read(kit_path) if any(name in NEIGHBOURS for name in names) else None
        for name in names:
            ours = {corner: figures(library, name) for corner, library in libraries.items()}
            kit = figures(kit_library, NEIGHBOURS[name]) if name in NEIGHBOURS else None
            Path(args.out).mkdir(parents=True, exist_ok=True)
            (Path(args.out) / f"{name}.md").write_text(page(name, ours, kit, runs))
    except (liberty.LibertyError, KeyError) as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()
