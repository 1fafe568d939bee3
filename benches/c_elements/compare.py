import argparse
import csv
import itertools
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path[:0] = [str(ROOT / "char"), str(ROOT / "benches" / "supply"), str(ROOT / "benches" / "spacing")]
import cells  # noqa: E402
import characterise  # noqa: E402
import lowest_vdd  # noqa: E402
import node_spacing  # noqa: E402
import walks  # noqa: E402

CELLS = ["ids_c2_1", "ids_c2s_1"]
SLEW, LOAD = 0.1, 0.008  # ns and pF, the datasheets' figure point
LOW_SETTLE = 200.0  # ns after each toggle near the lowest supply
ROLES = {"qn": "inner node, !Q", "Q": "output", "n1": "NMOS series node", "n2": "NMOS series node",
         "p1": "PMOS series node", "p2": "PMOS series node", "k1": "keeper series node", "k2": "keeper series node"}


class CompareError(Exception):
    pass


# DEVICES
def transistor_area(netlist):
    """Sum of W times L over the transistors of a schematic netlist, in um2."""
    try:
        text = Path(netlist).read_text()
    except FileNotFoundError:
        raise CompareError(f"{netlist}: the schematic netlist is missing (run make netlists)")
    total, count = 0.0, 0
    for line in text.splitlines():
        if re.search(r"\bsg13_hv_[np]mos\b", line) and not line.startswith("*"):
            width, length = (re.search(rf"\b{key}=([\d.]+)u", line) for key in ("w", "l"))
            if not width or not length:
                raise CompareError(f"{netlist}: a transistor without w and l in um: {line.strip()}")
            multiple = re.search(r"\bm=(\d+)", line)
            total += float(width.group(1)) * float(length.group(1)) * (int(multiple.group(1)) if multiple else 1)
            count += 1
    if not count:
        raise CompareError(f"{netlist}: no transistor")
    return total


# SWITCHING FIGURES
def switching(cell, corner, netlist, folder, settle):
    """Mean delay (ps), mean internal energy per output edge (fJ) and mean
    leakage over the held states (pW) of the C-element's fixed sequence, at
    one slew and load."""
    vdd = cells.CORNERS[corner][1]
    steps = cells.check_sequence(cell)
    task = walks.Walk(cell, corner, SLEW, steps, Path(netlist), Path(folder) / "walk", settle=settle, loads=[LOAD])
    line = characterise.instance(cell, netlist, walks.nodes_of(cell))
    try:
        walks.run_walk(task, line)
        leakage = walks.run_leakage(cell, corner, Path(netlist), Path(folder) / "leakage",
                                    lambda nodes, name: characterise.instance(cell, netlist, nodes, name))
    except walks.WalkError as error:
        raise CompareError(str(error))
    delays, energies = {}, {}
    for (pin, _, made, (vector, nodes)), point in zip(steps, task.results[0]["steps"]):
        for _, output, edge, _, _ in made:
            internal = point["supply"] - leakage[walks.state_name(cell, vector, nodes)] * point["window"]
            internal -= LOAD * 1e-12 * vdd ** 2 if edge == "rise" else 0
            delays[pin, edge] = point["outputs"][output]["delay"] * 1e3
            energies[pin, edge] = internal * 1e15
    if len(delays) != 4:
        raise CompareError(f"{cell} at {corner}: the sequence made {len(delays)} arcs, not 4")
    return {"delays": delays, "energies": energies, "delay": sum(delays.values()) / 4,
            "energy": sum(energies.values()) / 4, "leakage": sum(leakage.values()) / len(leakage) * 1e12}


def lowest_common(netlists, runs):
    """The lowest supply at tt, 25 C at which both cells switch, rounded up to 10 mV."""
    found = {}
    for cell in CELLS:
        value, _ = lowest_vdd.search(cell, "tt", 25, netlists, Path(runs) / "supply")
        if value is None:
            raise CompareError(f"{cell} switches at {lowest_vdd.LOW} V, the bottom of the search")
        found[cell] = value
    return math.ceil(max(found.values()) * 100 - 1e-9) / 100, found


# CRITICAL CHARGE
def critical_charges(cell, corner, netlist, folder):
    """{node: (critical charge text, weakest state, pull, states exposed in)}
    from a run of the qcrit bench by hand."""
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "qcrit" / "qcrit.py"), cell, "--netlist", str(netlist),
                           "--corner", corner, "--out", str(folder)], capture_output=True, text=True)
    if done.returncode != 0:
        raise CompareError(f"{cell} at {corner}: the qcrit bench failed: {done.stderr.strip()[-300:]}")
    try:
        rows = list(csv.DictReader((Path(folder) / "nodes.csv").open()))
    except FileNotFoundError:
        raise CompareError(f"{cell} at {corner}: the qcrit bench wrote no nodes.csv")
    found = {}
    for row in rows:
        if not {"node", "critical_fc", "weakest_state", "pull", "exposed_in"} <= set(row):
            raise CompareError(f"{cell} at {corner}: nodes.csv lacks a column")
        exposed = {" ".join(item.split()[:-1]) for item in row["exposed_in"].split(";") if item.strip()}
        found[row["node"]] = (row["critical_fc"], row["weakest_state"], row["pull"], exposed)
    return found


# DISTANCES
def joint_pairs(charges, cell):
    """Pairs of nodes that some held state leaves open to a strike at both, at
    either corner, so one particle that reaches both pushes the state the same
    way twice."""
    pairs = {}
    for corner in ("tt", "ss"):
        nodes = charges[cell, corner]
        for first, second in itertools.combinations(sorted(nodes), 2):
            common = nodes[first][3] & nodes[second][3]
            if common:
                pairs.setdefault(tuple(sorted((first, second), key=str.lower)), set()).update(common)
    return pairs


def distances(cell, gds, schematic):
    """{(node, node): um} between the source and drain diffusions of every
    pair of struck nodes, measured from the GDS."""
    try:
        _, rows = node_spacing.struck_pairs(gds, schematic)
    except node_spacing.SpacingError as error:
        raise CompareError(str(error))
    return {tuple(sorted((first, second), key=str.lower)): um for first, second, um in rows}


# REPORT
def number(value, form):
    return f"{value:{form}}"


def least(charges, cell, corner):
    values = [float(text) for text, *_ in charges[cell, corner].values() if re.fullmatch(r"[\d.]+", text)]
    if not values:
        raise CompareError(f"{cell} at {corner}: no node has a critical charge in the range")
    return min(values)


def report(areas, tt, low, vdd_low, lows, charges, capacitance, spacing, run):
    standard, symmetric = CELLS
    ratio = {corner: least(charges, symmetric, corner) / least(charges, standard, corner) for corner in ("tt", "ss")}

    def more(key, figures=tt):
        return 100 * (figures[symmetric][key] / figures[standard][key] - 1)

    lines = ["# The two C-elements side by side", "",
             f"The DIMS cells (`ids_xor2_1`, `ids_fas_1`) and the adder's joins are built from the symmetric C-element `{symmetric}`.",
             "Its feedback sits inside the pull networks, so no device fights a keeper, and a struck inner node is "
             "restored through a series path of 0.6 um to 1.2 um devices rather than through a 0.3 um keeper.",
             f"Its least critical charge is {ratio['tt']:.2f} times that of `{standard}` at tt and {ratio['ss']:.2f} times "
             f"at ss, its average delay at 3.3 V is {-more('delay'):.0f} % shorter, and at the skewed corners it "
             "switches at a lower supply (`doc/reports/c_element_supply.md`).",
             f"It costs {100 * (areas[symmetric][1] / areas[standard][1] - 1):.0f} % more cell area, "
             f"{100 * (capacitance[symmetric] / capacitance[standard] - 1):.0f} % more capacitance on A, "
             f"{more('energy'):.0f} % more switching energy and {more('leakage'):.0f} % more leakage at 3.3 V.",
             f"`{standard}` stays where the plan places it, in the completion tree, where its smaller input "
             "capacitance loads the OR gates less.", "",
             "## Table 1 of A Study on Self-Timed Asynchronous Subthreshold Logic, again", "",
             "The rows of Table 1 of A Study on Self-Timed Asynchronous Subthreshold Logic (section 3.1) for our two "
             "cells, on the extracted netlists at tt, 25 C.",
             f"Delay and energy are the means over the four arcs (A and B to Q, rising and falling), with a {SLEW * 1e3:g} "
             f"ps input slew and a {LOAD * 1e3:g} fF load, and the energy is the internal energy of `char/walks.py` "
             "(from VDD, less leakage and less the load's C VDD^2 on a rising output).",
             f"Leakage is the mean over the six held states. The low supply, {vdd_low:.2f} V, is the lowest at which "
             f"both cells switch at tt, 25 C ({lows['ids_c2_1']:.3f} V for `ids_c2_1` and {lows['ids_c2s_1']:.3f} V for "
             "`ids_c2s_1`, by `benches/supply/lowest_vdd.py`), rounded up to 10 mV.", "",
             f"| parameter | `ids_c2_1`, 3.3 V | `ids_c2s_1`, 3.3 V | `ids_c2_1`, {vdd_low:.2f} V | `ids_c2s_1`, {vdd_low:.2f} V |",
             "|---|---|---|---|---|",
             f"| transistor area, sum of W L (um2) | {areas['ids_c2_1'][0]:.3f} | {areas['ids_c2s_1'][0]:.3f} | | |",
             f"| cell area (um2) | {areas['ids_c2_1'][1]:.3f} | {areas['ids_c2s_1'][1]:.3f} | | |"]
    for label, key, form in (("average delay (ps)", "delay", ".1f"), ("average switching energy (fJ)", "energy", ".1f"),
                             ("average leakage (pW)", "leakage", ".3g")):
        lines.append(f"| {label} | " + " | ".join(number(figures[cell][key], form) for figures in (tt, low)
                                                  for cell in CELLS) + " |")
    paper = {"transistor area": areas[symmetric][0] > areas[standard][0], "delay": more("delay") < 0,
             "energy": more("energy") > 0, "leakage": more("leakage") > 0}
    agree = [name for name, same in paper.items() if same]
    differ = [name for name, same in paper.items() if not same]
    lines += ["", "In Table 1 the symmetric form has more transistor area, less delay, more energy and more leakage. "
              + (f"At 3.3 V ours agree in {', '.join(agree)}" if agree else "At 3.3 V ours agree in none of these")
              + (f", and differ in {', '.join(differ)}." if differ else ".")]
    lines += ["", "Each arc's delay, in ps:", "",
              f"| arc | `ids_c2_1`, 3.3 V | `ids_c2s_1`, 3.3 V | `ids_c2_1`, {vdd_low:.2f} V | `ids_c2s_1`, {vdd_low:.2f} V |",
              "|---|---|---|---|---|"]
    for pin, edge in (("A", "rise"), ("A", "fall"), ("B", "rise"), ("B", "fall")):
        lines.append(f"| {pin} to Q {edge} | " + " | ".join(f"{figures[cell]['delays'][pin, edge]:.1f}"
                                                             for figures in (tt, low) for cell in CELLS) + " |")

    lines += ["", "## Critical charge of each node", "",
              "The least charge that flips each node, from `benches/qcrit/` on the extracted netlists, over every held "
              "state in which the strike's polarity can upset it, with the state that gave it. A dash marks a node "
              "that the cell does not have, and \"never exposed\" a node that no held state leaves open to its "
              "junction's polarity.", "",
              "| node | role | `ids_c2_1`, tt (fC) | `ids_c2s_1`, tt (fC) | `ids_c2_1`, ss (fC) | `ids_c2s_1`, ss (fC) |",
              "|---|---|---|---|---|---|"]
    for node, role in ROLES.items():
        cells_here = []
        for corner in ("tt", "ss"):
            for cell in CELLS:
                found = charges[cell, corner].get(node)
                if found is None:
                    cells_here.append("-")
                elif found[1]:
                    cells_here.append(f"{found[0]} ({found[1]}, {found[2]})")
                else:
                    cells_here.append(found[0])
        lines.append(f"| {node} | {role} | " + " | ".join(cells_here) + " |")
    unknown = {node for key in charges for node in charges[key]} - set(ROLES)
    if unknown:
        raise CompareError(f"nodes with no role in the report: {', '.join(sorted(unknown))}")

    lines += ["", "## Distance between nodes that one strike can upset together", "",
              "A pair of nodes matters where some held state leaves both open to a strike, so that one particle whose "
              "charge reaches both pushes the stored state the same way at each. The distance is the least edge-to-edge "
              "distance between the two nodes' source and drain diffusions, measured from the GDS by "
              "`benches/spacing/node_spacing.py`, which names the layout nets by comparing the extracted layout with "
              "the schematic. Pairs of nodes that no state exposes together are left out.", ""]
    for cell in CELLS:
        pairs = joint_pairs(charges, cell)
        lines += [f"`{cell}`:", "", "| nodes | distance (um) | critical charges at tt (fC) | states that expose both |",
                  "|---|---|---|---|"]
        for (first, second), states in sorted(pairs.items(), key=lambda item: spacing[cell].get(item[0], 0)):
            if (first, second) not in spacing[cell]:
                raise CompareError(f"{cell}: no distance between {first} and {second}")
            tt_charges = ", ".join(charges[cell, "tt"][node][0] for node in (first, second))
            lines.append(f"| {first}, {second} | {spacing[cell][first, second]:.3f} | {tt_charges} | "
                         f"{'; '.join(sorted(states))} |")
        lines.append("")
    lines += ["## Runs", "", f"- {run}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the report that compares the two C-elements.")
    parser.add_argument("--netlists", default=ROOT / "build" / "extracted")
    parser.add_argument("--schematics", default=ROOT / "build" / "netlist")
    parser.add_argument("--lef", default=ROOT / "build" / "lef")
    parser.add_argument("--runs", default=ROOT / "build" / "compare")
    parser.add_argument("--out", default=ROOT / "doc" / "reports" / "c_elements.md")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    args = parser.parse_args()
    started = time.monotonic()
    runs = Path(args.runs)
    try:
        netlists = {cell: Path(args.netlists) / f"{cell}.spice" for cell in CELLS}
        for cell, path in netlists.items():
            if not path.is_file():
                raise CompareError(f"{path} is missing (run signoff extract)")
        areas = {cell: (transistor_area(Path(args.schematics) / f"{cell}.spice"),
                        characterise.liberty.area(Path(args.lef) / f"{cell}.lef")) for cell in CELLS}
        library = characterise.liberty.read(ROOT / "lib" / f"{cells.CORNERS['tt'][3]}.lib")
        spacing = {cell: distances(cell, ROOT / "build" / "gds" / f"{cell}.gds", Path(args.schematics) / f"{cell}.spice")
                   for cell in CELLS}
        capacitance = {cell: float(library.find("cell", cell).find("pin", "A").get("capacitance")) for cell in CELLS}
        vdd_low, lows = lowest_common(args.netlists, runs)
        cells.CORNERS["low"] = ("mos_tt", vdd_low, 25, "low")
        with ThreadPoolExecutor(args.workers) as pool:
            tt = {cell: pool.submit(switching, cell, "tt", netlists[cell], runs / f"{cell}_tt", walks.SETTLE) for cell in CELLS}
            low = {cell: pool.submit(switching, cell, "low", netlists[cell], runs / f"{cell}_low", LOW_SETTLE) for cell in CELLS}
            charges = {(cell, corner): pool.submit(critical_charges, cell, corner, netlists[cell], runs / f"qcrit_{cell}_{corner}")
                       for cell in CELLS for corner in ("tt", "ss")}
            tt, low, charges = ({key: future.result() for key, future in group.items()} for group in (tt, low, charges))
    except (CompareError, walks.WalkError, lowest_vdd.SupplyError, characterise.CharacteriseError,
            characterise.liberty.LibertyError, cells.SequenceError) as error:
        sys.exit(f"compare: {error}")
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    run = (f"`benches/c_elements/compare.py` at {commit or 'no git commit'}, {time.monotonic() - started:.0f} s with "
           f"{args.workers} workers, on `build/extracted`.")
    Path(args.out).write_text(report(areas, tt, low, vdd_low, lows, charges, capacitance, spacing, run))
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
