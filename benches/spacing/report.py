import argparse
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path[:0] = [str(ROOT / "benches" / "spacing"), str(ROOT / "char")]
import characterise  # noqa: E402
import node_spacing  # noqa: E402

CELLS = ["ids_xor2_1", "ids_fac_1", "ids_cd2_1"]
BENCHES = {"ids_xor2_1": "qcrit_xor2", "ids_fac_1": "qcrit_fac", "ids_cd2_1": "qcrit_cd2"}
SINGLE_OUTPUT = {"ids_cd2_1"}  # no true and false halves, so every node is measured against every other
CORNERS = ["tt", "ss"]
SPEC_RUNS = ROOT / "build" / "signoff" / "idle_spacer" / "spec"


class ReportError(Exception):
    pass


# CRITICAL CHARGE
def critical_charges(cell, corner, runs):
    """{node: critical charge text} from the cell's qcrit bench in the last
    signoff run."""
    path = Path(runs) / BENCHES[cell] / corner / "nodes.csv"
    try:
        rows = list(csv.DictReader(path.open()))
    except FileNotFoundError:
        raise ReportError(f"{cell} at {corner}: {path} is missing (run signoff first)")
    if not rows or not {"node", "critical_fc"} <= set(rows[0]):
        raise ReportError(f"{cell} at {corner}: {path} has no node and critical_fc columns")
    return {row["node"]: row["critical_fc"] for row in rows}


# TABLES
def matrix(result, charges):
    """Rows of true nodes against columns of false nodes, in um, with each
    node's critical charge at both corners. Supplies are left out, because no
    strike moves them."""
    supplies = {name.upper() for name in node_spacing.SUPPLIES}
    distances = {(first, second): gap for first, second, gap in result.rows
                 if first.upper() not in supplies and second.upper() not in supplies}
    true_nodes = sorted({first for first, _ in distances}, key=node_spacing.node_key)
    false_nodes = sorted({second for _, second in distances}, key=node_spacing.node_key)
    for node in true_nodes + false_nodes:
        for corner in CORNERS:
            if node not in charges[corner]:
                raise ReportError(f"{result.extraction.cell}: the qcrit bench at {corner} has no node {node}")

    def charge(node):
        return " / ".join(charges[corner][node] for corner in CORNERS)

    headers = ["true node", "critical charge (fC)", *false_nodes]
    rows = [[f"`{node}`", charge(node), *(f"{distances[(node, other)]:.3f}" for other in false_nodes)]
            for node in true_nodes]
    rows.append(["critical charge (fC)", "", *(charge(other) for other in false_nodes)])
    return headers, rows


def all_pairs(rows, charges, cell):
    """Rows of every node against the nodes after it, in um, with each node's
    critical charge at both corners, and the closest pair."""
    supplies = {name.upper() for name in node_spacing.SUPPLIES}
    distances = {}
    for first, second, gap in rows:
        if first.upper() not in supplies and second.upper() not in supplies:
            distances[first, second] = distances[second, first] = gap
    nodes = sorted({first for first, _ in distances}, key=node_spacing.node_key)
    for node in nodes:
        for corner in CORNERS:
            if node not in charges[corner]:
                raise ReportError(f"{cell}: the qcrit bench at {corner} has no node {node}")
    if len(nodes) < 2:
        raise ReportError(f"{cell}: fewer than two nodes to measure")
    headers = ["node", "critical charge (fC)", *nodes[1:]]
    table = [[f"`{node}`", " / ".join(charges[corner][node] for corner in CORNERS),
              *(f"{distances[node, other]:.3f}" if index > row else "" for index, other in enumerate(nodes[1:], 1))]
             for row, node in enumerate(nodes[:-1])]
    closest = min(((first, second, gap) for (first, second), gap in distances.items()
                   if node_spacing.node_key(first) < node_spacing.node_key(second)), key=lambda item: item[2])
    return headers, table, closest


def page(found, run, source="the sign-off run on the same build"):
    lines = ["# Node spacing of the dual-rail cells", "",
             "A dual-rail cell draws its true half and its false half in separate ring pairs, and HR.DRAIN (2.0 um) "
             "holds every source and drain diffusion of one half apart from every one of the other, so one particle "
             "track is unlikely to charge both rails.",
             "The tables give, for every node of the true half against every node of the false half, the least "
             "edge-to-edge distance between their diffusions in um, measured on the GDS by "
             "`benches/spacing/node_spacing.py --dual-rail`.",
             "Beside each node stands its critical charge at tt and at ss (tt / ss, in fC) from `benches/qcrit/` on "
             "the extracted netlist, the least over the held states in which a strike can upset it.",
             "VDD and VSS are left out of the tables because no strike moves them, but the least distance below "
             "counts their diffusions too.", ""]
    for cell, (result, headers, rows) in found.items():
        if cell in SINGLE_OUTPUT:
            first, second, gap = result
            lines += [f"## {cell}", "",
                      f"`{cell}` has a single output and no true and false halves, so HR.DRAIN does not apply. The "
                      "table gives the distance between every two of its nodes, for a strike that reaches two of "
                      f"them at once. The closest pair is `{first}` and `{second}`, {gap:.3f} um apart.", "",
                      node_spacing.markdown(headers, rows), ""]
            continue
        first, second, gap = result.least
        verdict = "met" if result.met else "not met"
        lines += [f"## {cell}", "",
                  f"The least distance is {gap:.3f} um, between `{first}` (true) and `{second}` (false), "
                  f"so HR.DRAIN ({result.limit:g} um) is {verdict}.", "",
                  node_spacing.markdown(headers, rows), ""]
    lines += ["## Runs", "", "This page is written by `benches/spacing/report.py`.", "",
              f"- Distances: `build/gds/CELL.gds` against `build/netlist/CELL.spice`, at {run}.",
              f"- Critical charges: the `qcrit_*` bench of each cell in {source}, at tt and ss.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the node-spacing report of the dual-rail cells.")
    parser.add_argument("--out", default=ROOT / "doc" / "reports" / "node_spacing.md")
    parser.add_argument("--runs", default=SPEC_RUNS, help="signoff's spec folder, with the qcrit bench runs")
    parser.add_argument("--source", default="the sign-off run on the same build", help="the run named as the source")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    try:
        found = {}
        for cell in args.cells or CELLS:
            if cell not in BENCHES:
                raise ReportError(f"{cell}: no qcrit bench is known for it")
            gds, netlist = ROOT / "build" / "gds" / f"{cell}.gds", ROOT / "build" / "netlist" / f"{cell}.spice"
            charges = {corner: critical_charges(cell, corner, args.runs) for corner in CORNERS}
            if cell in SINGLE_OUTPUT:
                headers, rows, closest = all_pairs(node_spacing.struck_pairs(gds, netlist)[1], charges, cell)
                found[cell] = (closest, headers, rows)
            else:
                result = node_spacing.dual_rail(gds, netlist)
                found[cell] = (result, *matrix(result, charges))
    except (ReportError, node_spacing.SpacingError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(page(found, characterise.commit(), args.source))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
