import argparse
import os
import re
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

# KIT NEIGHBOURS
# The kit cell placed beside each of ours, and which of its pins stands for
# each of our inputs.
NEIGHBOURS = {"ids_inv_1": ("sg13g2_inv_1", {"A": "A"}),
              "ids_c2_1": ("sg13g2_dlhq_1", {"A": "D"}),
              "ids_c2s_1": ("sg13g2_dlhq_1", {"A": "D"}),
              "ids_xor2_1": ("sg13g2_xor2_1", {"A_T": "A", "B_T": "B", "Y_T": "X"}),
              "ids_fac_1": ("sg13g2_a21o_1", {"A_T": "A1", "B_T": "A2", "CI_T": "B1", "CO_T": "X"}),
              "ids_cd2_1": ("sg13g2_or2_1", {"A_T": "A", "B_T": "B", "CD": "X"})}
RIVALS = {"ids_c2_1": "ids_c2s_1", "ids_c2s_1": "ids_c2_1"}

WHAT = {
    "ids_inv_1": "Inverter.",
    "ids_tap_1": "Well tap: ties the NWell to VDD and the substrate to VSS, with no logic.",
    "ids_c2_1": "Standard static C-element: series stacks on an inner node qn, an output inverter, and a weak feedback "
                "keeper. Q rises once A and B are both high, falls once both are low, and holds otherwise.",
    "ids_c2s_1": "Symmetric C-element (van Berkel form): each pull network is two series pairs bridged by a device "
                 "gated by Q, so the feedback sits inside the pull networks and no device fights a keeper. Q rises "
                 "once A and B are both high, falls once both are low, and holds otherwise.",
    "ids_xor2_1": "Dual-rail exclusive OR in DIMS form: one symmetric C-element (the form of `ids_c2s_1`) for each of "
                  "the four minterms, and a NAND2 of the inverted minterms on each rail, so Y_T = C(A_T, B_F) + "
                  "C(A_F, B_T) and Y_F = C(A_T, B_T) + C(A_F, B_F). An output rail rises once both input pairs carry "
                  "data and falls once both are back at the spacer. The true half and the false half lie in ring "
                  "pairs of their own, and every drain of one is at least HR.DRAIN (2.0 um) from every drain of "
                  "the other.",
    "ids_fac_1": "Dual-rail carry of a full adder: one NCL TH23 gate with hysteresis per rail, CO_T = TH23(A_T, B_T, "
                 "CI_T) and CO_F = TH23(A_F, B_F, CI_F), in the complementary static form. A rail rises once two of "
                 "its three inputs are high and falls only once all three are low. The pull-down of the inner node "
                 "zn is AB + (A+B)(CI+CO) + CI CO and its pull-up the exact complement, so no device fights another "
                 "and there is no keeper. The true half and the false half lie in ring pairs of their own, at least "
                 "HR.DRAIN (2.0 um) apart.",
    "ids_cd2_1": "Completion detector of two dual-rail inputs: an OR2 of each input pair feeds a symmetric "
                 "C-element (the form of `ids_c2s_1`), so CD = C(A_T + A_F, B_T + B_F). CD rises once both input "
                 "pairs carry data and falls once both are back at the spacer, and holds while only one is.",
}
KIT_NOTE = {
    "ids_fac_1": "The kit has no majority or threshold gate. The figures place this cell beside `sg13g2_a21o_1`, the "
                 "kit's nearest majority-type gate, whose A1, A2 and B1 to X arcs stand beside A_T, B_T and CI_T "
                 "to CO_T.",
    "ids_cd2_1": "The kit has no completion detector. The figures place this cell beside `sg13g2_or2_1`, the kit "
                 "cell of its first stage, whose A and B to X arcs stand beside A_T and B_T to CD.",
    "ids_xor2_1": "The figures place this cell beside the kit's `sg13g2_xor2_1`, a single-rail static XOR2 at 1.2 V, "
                  "whose A to X arc stands beside A_T to Y_T.",
    "ids_c2_1": "The kit has no C-element. The figures place this cell beside the library's other C-element, "
                "`ids_c2s_1`, and beside `sg13g2_dlhq_1`, the kit's nearest state-holding cell, whose D to Q arc "
                "stands beside A to Q.",
    "ids_c2s_1": "The kit has no C-element. The figures place this cell beside the library's other C-element, "
                 "`ids_c2_1`, and beside `sg13g2_dlhq_1`, the kit's nearest state-holding cell, whose D to Q arc "
                 "stands beside A to Q.",
}

# SIZING
# The reason for each group of device sizes, shown beside the sizes that the
# schematic netlist gives.
SIZING = {
    "ids_inv_1": [("MN1 MP1", "PMOS at 2.45 um for the same saturation current as the 1.0 um NMOS at tt, so both "
                               "edges are equally fast.")],
    "ids_c2_1": [
        ("MN1 MN2 MP1 MP2", "The stacks take the template's widest fingers (1.2 um NMOS, 2.8 um PMOS). Two in series "
                            "they drive about as hard as the inverter, and they must overpower the keeper."),
        ("MN3 MP3", "The output inverter is `ids_inv_1`'s, so Q drives like the library's inverter."),
        ("MN4 MN5 MN6", "The NMOS keeper is three 0.3 um devices in series. Against the PMOS stack it leaves qn at "
                        "0.87 of VDD or more at every corner (tt, ss, ff, sf, fs) at -40 C and 125 C from 3.6 V down "
                        "to 0.8 V, and at 0.77 at 0.7 V (fs, -40 C). At 0.6 V it holds at tt, ss and ff, and wins at "
                        "fs, -40 C (qn at 0.24 of VDD). In a schematic-level deck one 0.3 um device left qn at 0.09 "
                        "of VDD at fs, -40 C, 0.9 V, because the stacked PMOS are weakest there."),
        ("MP4", "The PMOS keeper is one 0.3 um device. The NMOS stack pulls qn to 0.07 of VDD or less against it "
                "from 3.6 V down to 0.8 V, and 0.10 at 0.7 V. At 0.6 V it holds at tt, ss and ff, and wins at sf "
                "(qn at 0.98 of VDD at -40 C and 0.77 at 125 C)."),
    ],
    "ids_c2s_1": [
        ("MN1 MN2 MP1 MP2", "The first series pair of each network takes the widest fingers, so the switching "
                            "edges are as fast as the standard C-element's."),
        ("MN3 MN4 MN5 MP3 MP4 MP5", "The second pair and the bridge carry the held state and help the first pair "
                                    "switch. At half width they hold qn against leakage at every corner and keep "
                                    "the input capacitance down."),
        ("MN6 MP6", "The output inverter is `ids_inv_1`'s, so Q drives like the library's inverter."),
    ],
    "ids_fac_1": [
        ("MP1_T MP2_T MP3_T MP1_F MP2_F MP3_F", "The reset chain is three PMOS in series, so it takes the widest "
                                                "finger (2.8 um)."),
        ("MN1_T MN2_T MN3_T MN4_T MN5_T MN1_F MN2_F MN3_F MN4_F MN5_F", "The set paths are two NMOS in series "
                                                                        "and take the widest NMOS finger (1.2 um)."),
        ("MP4_T MP5_T MP6_T MP7_T MP8_T MP4_F MP5_F MP6_F MP7_F MP8_F", "The hold-0 paths, gated by CO, only "
                                                                        "carry the held state, so they take half "
                                                                        "width and keep the input load down."),
        ("MN6_T MN7_T MN8_T MN6_F MN7_F MN8_F", "The hold-1 paths, gated by CO, at half width for the same reason."),
        ("MN9_T MP9_T MN9_F MP9_F", "The output inverter is `ids_inv_1`'s, so each rail drives like the library's "
                                    "inverter."),
    ],
    "ids_cd2_1": [
        ("MN1 MN2 MP1 MP2 MN4 MN5 MP4 MP5", "Each NOR2 stacks two PMOS of the widest finger (2.8 um), which pull up "
                                            "about as hard as one 1.4 um device, against one 0.6 um NMOS, the "
                                            "ratio of `ids_inv_1`."),
        ("MN3 MP3 MN6 MP6", "The OR2 inverters are `ids_inv_1`'s and drive the C-element's inputs."),
        ("MN7 MN8 MP7 MP8", "The C-element is `ids_c2s_1` with its sizes. The first series pairs take the widest "
                            "fingers."),
        ("MN9 MN10 MN11 MP9 MP10 MP11", "The second pair and the bridge at half width, as in `ids_c2s_1`."),
        ("MN12 MP12", "The output inverter is `ids_inv_1`'s, so CD drives like the library's inverter."),
    ],
    "ids_xor2_1": [
        ("MN1_TF MN2_TF MP1_TF MP2_TF MN1_FT MN2_FT MP1_FT MP2_FT MN1_TT MN2_TT MP1_TT MP2_TT MN1_FF MN2_FF MP1_FF "
         "MP2_FF", "Each minterm is an `ids_c2s_1` with its sizes, so it switches and holds as the library's "
                   "C-element. The first series pairs take the widest fingers."),
        ("MN3_TF MN4_TF MN5_TF MP3_TF MP4_TF MP5_TF MN3_FT MN4_FT MN5_FT MP3_FT MP4_FT MP5_FT MN3_TT MN4_TT MN5_TT "
         "MP3_TT MP4_TT MP5_TT MN3_FF MN4_FF MN5_FF MP3_FF MP4_FF MP5_FF", "The second pairs and the bridges at half "
                                                                          "width, as in `ids_c2s_1`."),
        ("MN6_TF MP6_TF MN6_FT MP6_FT MN6_TT MP6_TT MN6_FF MP6_FF", "The inverter of each C-element drives only its "
                                                                    "own bridge gates here, and keeps the size of "
                                                                    "`ids_c2s_1`'s output inverter."),
        ("MN7_T MN8_T MP7_T MP8_T MN7_F MN8_F MP7_F MP8_F", "The NAND2 of each rail takes `ids_inv_1`'s PMOS, so "
                                                            "the rail rises as hard as the library's inverter "
                                                            "drives. Its series NMOS take the template's widest "
                                                            "finger (1.2 um), and two in series act as about one "
                                                            "0.6 um device, against the inverter's 1.0 um."),
    ],
}
KEEPER_RUN = {"ids_c2_1": "The keeper figures come from `tests/cases/ids_c2_1_keeper.sp` on the extracted netlist at "
                           "b88bf94, at the points that `tests/test_c_elements.py` runs. The output Q is held by a "
                           "source at its level before the stack switches, so the keeper is fully on."}


def at(group, slew=SLEW, load=LOAD):
    """A table's value at the slew and load, linear between its entries."""
    slews, loads, rows = group.table()
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise liberty.LibertyError(f"{group.kind}: slew {slew} ns or load {load} pF lies outside its table")
    by_slew = [np.interp(load, loads, row) for row in rows]
    return float(np.interp(slew, slews, by_slew))


def figures(library, cell, names=None):
    """{name: value} of one cell in one Liberty, in ps, fJ, fF, pW and um2.
    Where names are given, only the arcs from the pins it renames are read.
    Where several timing groups give one edge of one pin pair, the slowest is
    taken."""
    names = names or {}
    group = library.find("cell", cell)
    unit = library.get("leakage_power_unit", '"1pW"').strip('"')
    scale = {"1pW": 1, "1nW": 1e3, "1uW": 1e6}.get(unit)
    if scale is None:
        raise liberty.LibertyError(f"leakage_power_unit {unit} is not known here")
    found = {"area": float(group.get("area")), "leakage": float(group.get("cell_leakage_power")) * scale}

    def keep(name, value, largest=True):
        found[name] = max(found[name], value) if largest and name in found else found.get(name, 0) + value

    for pin in group.all("pin"):
        name = names.get(pin.names[0], pin.names[0])
        if pin.get("direction") == "input":
            found[f"capacitance {name}"] = float(pin.get("capacitance")) * 1e3
        for timing in pin.all("timing"):
            if names and timing.get("related_pin") not in names:
                continue
            related = names.get(timing.get("related_pin"), timing.get("related_pin"))
            for edge in ("rise", "fall"):
                for table in timing.all(f"cell_{edge}"):
                    keep(f"delay {related} to {name} {edge}", at(table) * 1e3)
                for table in timing.all(f"{edge}_transition"):
                    keep(f"transition {name} {edge}", at(table) * 1e3)
        for power in pin.all("internal_power"):
            if names and power.get("related_pin") not in names:
                continue
            related = names.get(power.get("related_pin"), power.get("related_pin"))
            for edge in ("rise", "fall"):
                for table in power.all(f"{edge}_power"):
                    keep(f"energy {related} to {name}", at(table) * 1e3, largest=False)
    return found


def devices(cell, netlist):
    """(name, kind, drain, gate, source, width) of each transistor of the schematic netlist."""
    try:
        text = Path(netlist).read_text()
    except FileNotFoundError:
        raise liberty.LibertyError(f"{netlist}: the schematic netlist is missing (run make netlists)")
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[5] in ("sg13_hv_nmos", "sg13_hv_pmos"):
            width = re.search(r"\bw=([\d.]+)u", line)
            if not width:
                raise liberty.LibertyError(f"{netlist}: {words[0]} has no width in um")
            found.append((words[0].removeprefix("X"), words[5].removeprefix("sg13_hv_").upper(), *words[1:4],
                          float(width.group(1))))
    return found


LABELS = [
    ("delay {} to {} rise", "delay {0} to {1}, {1} rising (ps)"),
    ("delay {} to {} fall", "delay {0} to {1}, {1} falling (ps)"),
    ("transition {1} rise", "transition, {1} rising (ps)"),
    ("transition {1} fall", "transition, {1} falling (ps)"),
    ("energy {} to {}", "internal energy from {0}, one rise and one fall of {1} (fJ)"),
]


def page(cell, columns, runs, netlist):
    """The datasheet in Markdown. columns is a list of (heading, figures)."""
    description = cells.CELLS[cell]
    area = columns[0][1]["area"]
    lines = [f"# {cell}", "", WHAT[cell]]
    for output, function in description["outputs"].items():
        lines[-1] += f" {output} = {function} (Liberty syntax)." if not cells.holds_state(cell) else ""
    if description["inputs"]:
        lines += ["All devices are thick-oxide (`sg13_hv_nmos`, `sg13_hv_pmos`, L = 0.45 um) on the `ids_hv` template, "
                  f"and the cell takes {area:.3f} um2."]
    else:
        lines += [f"It is drawn on the `ids_hv` template with both tap rings and takes {area:.3f} um2."]
    if cell in KIT_NOTE:
        lines.append(KIT_NOTE[cell])
    if cell in NEIGHBOURS:
        kit_cell, kit_area = NEIGHBOURS[cell][0], columns[-1][1]["area"]
        lines.append(f"The kit's `{kit_cell}` takes {kit_area:.3f} um2, so this cell takes {area / kit_area:.2f} "
                     "times its area.")
    lines.append("")

    if cell in SIZING:
        found = {name: row for name, *row in devices(cell, netlist)}
        lines += ["## Devices", "", "| devices | type | drain, gate, source | W (um) | reason |", "|---|---|---|---|---|"]
        for group, reason in SIZING[cell]:
            names = group.split()
            missing = [name for name in names if name not in found]
            if missing:
                raise liberty.LibertyError(f"{netlist}: no device {', '.join(missing)} of {cell}")
            for index, name in enumerate(names):
                kind, drain, gate, source, width = found[name]
                lines.append(f"| {name} | {kind} | {drain}, {gate}, {source} | {width:g} | "
                             + (reason if index == 0 else "") + " |")
        unexplained = sorted(set(found) - {name for group, _ in SIZING[cell] for name in group.split()})
        if unexplained:
            raise liberty.LibertyError(f"{cell}: no sizing reason for {', '.join(unexplained)}")
        lines += [""] + ([KEEPER_RUN[cell], ""] if cell in KEEPER_RUN else [])

    tt, ss = columns[0][1], columns[1][1]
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
    lines += ["| figure | " + " | ".join(heading for heading, _ in columns) + " |", "|---|" + "---|" * len(columns)]
    rows = []
    for pin in description["inputs"]:
        for output in description["outputs"]:
            for key, label in LABELS:
                name = key.format(pin, output)
                if name in tt and label.format(pin, output) not in [row[0] for row in rows]:
                    rows.append((label.format(pin, output), name, ".1f"))
    rows += [(f"input capacitance {pin} (fF)", f"capacitance {pin}", ".2f") for pin in description["inputs"]]
    rows += [("leakage, mean of the states (pW)", "leakage", ".3g"), ("area (um2)", "area", ".3f")]
    for label, name, form in rows:
        lines.append(f"| {label} | " + " | ".join(f"{values[name]:{form}}" if name in values else ""
                                                  for _, values in columns) + " |")
    lines += ["", "## Runs", ""]
    lines += [f"- {corner}: `lib/{path}`, {run}." for corner, (path, run) in runs.items()]
    if cell in NEIGHBOURS:
        kit_cell, names = NEIGHBOURS[cell]
        mapping = ", ".join(f"its {theirs} as our {ours}" for ours, theirs in names.items() if ours != theirs)
        lines.append(f"- {kit_cell}: the kit's `{Path(KIT_LIBRARY).name}`, read at the same slew and load "
                     "by linear interpolation in its tables" + (f", with {mapping}." if mapping else "."))
    if not description["inputs"]:
        lines.append("- The extracted netlist of this cell holds no device, so its leakage in simulation is zero. "
                     "The well junctions that it biases are not modelled there.")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the one-page datasheets from the committed Liberty.")
    parser.add_argument("--out", default="doc/datasheets")
    parser.add_argument("--netlists", default=ROOT / "build" / "netlist", help="folder of the schematic netlists")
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
            columns = [(f"{name}, {heading}", figures(libraries[corner], name)) for corner, heading in
                       (("tt", "tt, 3.3 V, 25 C"), ("ss", "ss, 3.0 V, 125 C"))]
            if len(columns) and name not in RIVALS:
                columns = [(heading.removeprefix(f"{name}, "), values) for heading, values in columns]
            if name in RIVALS:
                columns += [(f"{RIVALS[name]}, {heading}", figures(libraries[corner], RIVALS[name])) for corner, heading
                            in (("tt", "tt"), ("ss", "ss"))]
            if name in NEIGHBOURS:
                kit_cell, pins = NEIGHBOURS[name]
                renamed = {theirs: ours for ours, theirs in pins.items()}
                columns.append((f"{kit_cell} ({KIT_CORNER})", figures(kit_library, kit_cell, renamed)))
            Path(args.out).mkdir(parents=True, exist_ok=True)
            (Path(args.out) / f"{name}.md").write_text(page(name, columns, runs, Path(args.netlists) / f"{name}.spice"))
    except (liberty.LibertyError, KeyError) as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()
