import argparse
import csv
import itertools
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "rules"))
import table  # noqa: E402

MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
TAPS = ("ptap1", "ntap1")
SUPPLIES = ("VDD", "VSS")
SIDES = {"T": "true", "F": "false"}
MATCHED = (db.NetlistCrossReference.Match,)


class SpacingError(Exception):
    pass


# SCHEMATIC
class SchematicReader(db.NetlistSpiceReaderDelegate):
    """Turns the subcircuit calls of the kit's hv devices into MOS4 devices, in
    um, and drops the tap lines. Any other element stops the read."""

    def __init__(self, defined):
        self.defined = defined  # upper-case names of the file's own .subckt blocks

    def wants_subcircuit(self, name):
        return name.upper() not in self.defined

    def element(self, circuit, element, name, model, value, nets, parameters):
        model = model.lower()
        if element != "X" or model not in MODELS + TAPS:
            self.error(f"{element}{name} ({model or 'no model'}) is neither a device of {' nor '.join(MODELS)} "
                       f"nor a tap ({', '.join(TAPS)})")
        if model in TAPS:
            return True
        if len(nets) != 4 or "W" not in parameters or "L" not in parameters:
            self.error(f"{element}{name} ({model}) needs four nets, w and l")
        netlist = circuit.netlist()
        device_class = netlist.device_class_by_name(model)
        if device_class is None:
            device_class = db.DeviceClassMOS4Transistor()
            device_class.name = model
            netlist.add(device_class)
        device = circuit.create_device(device_class, name)
        for terminal, net in zip(("D", "G", "S", "B"), nets):
            device.connect_terminal(terminal, net)

        # Parallel copies (m) are one wider device, as the layout's
        # combined fingers are.
        copies = parameters.get("M", 1.0)
        device.set_parameter("W", round(parameters["W"] * 1e6 * copies, 6))
        device.set_parameter("L", round(parameters["L"] * 1e6, 6))
        return True


def read_schematic(path, cell):
    """The schematic circuit of the cell, flat, and the spelling of each net name."""
    text = path.read_text()
    spelling = {}
    for line in text.splitlines():
        if line.lstrip().startswith("*"):
            continue
        for word in re.split(r"[\s=()]+", line):
            spelling.setdefault(word.upper(), word)
    defined = {match.upper() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}

    netlist = db.Netlist()
    try:
        netlist.read(str(path), db.NetlistSpiceReader(SchematicReader(defined)))
    except RuntimeError as error:
        raise SpacingError(f"{cell}: the schematic cannot be read ({str(error).split(' in Netlist.read')[0]})")
    circuit = netlist.circuit_by_name(cell)
    if circuit is None:
        raise SpacingError(f"{cell}: {path} holds no .subckt {cell}")
    for other in list(netlist.each_circuit()):
        if other.name.upper() != cell.upper():
            netlist.flatten_circuit(other)
    netlist.simplify()
    return netlist, spelling


# LAYOUT
@dataclass
class Extraction:
    cell: str
    gds: Path
    netlist: Path
    layout: db.Layout
    top: db.Cell
    layers: dict  # layer name: (number, datatype)
    nets: dict  # schematic net name (as written): Region of its source and drain diffusion
    schematic: set  # every net name of the schematic, upper case

    def region(self, name):
        return db.Region(self.top.begin_shapes_rec(self.layout.layer(*self.layers[name])))

    def um(self, value):
        return value * self.layout.dbu


def read_layers(rules):
    try:
        layers = table.read(rules).get("layers", {})
    except table.TableError as error:
        raise SpacingError(str(error))
    needed = ("Activ", "GatPoly", "Cont", "Metal1", "Metal1_label", "pSD", "NWell")
    missing = [name for name in needed if name not in layers]
    if missing:
        raise SpacingError(f"{rules}: no layer {', '.join(missing)} in [layers]")
    return {name: tuple(layers[name]) for name in needed}


def read_layout(gds, name):
    if not Path(gds).is_file():
        raise SpacingError(f"{name}: the GDS {gds} is missing")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise SpacingError(f"{name}: the GDS {gds} cannot be read ({error})")
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise SpacingError(f"{name}: the GDS {gds} has {len(tops)} top cells, not one")
    top = layout.cell(tops[0])
    top.flatten(True)
    return layout, top


def labels(layout, top, layer):
    found = []
    for shape in top.shapes(layout.layer(*layer)).each():
        if shape.is_text():
            found.append((shape.text_string, shape.text_pos))
    return found


def mismatch(lvs, spelling):
    """The comparer's verdict as one line: every pair that did not match."""
    xref = lvs.xref()
    found = []

    def name_of(item):
        if item is None:
            return "none"
        if hasattr(item, "expanded_name"):
            return item.expanded_name()
        return item.name() if callable(item.name) else item.name

    def named(layout, schematic):
        text = f"{spelling.get(name_of(schematic), name_of(schematic))} (layout {name_of(layout)}"
        if isinstance(layout, db.Device):
            text += f", {layout.device_class().name} W={layout.parameter('W'):g} L={layout.parameter('L'):g}"
        return text + ")"

    for circuits in xref.each_circuit_pair():
        if circuits.status() not in MATCHED:
            found.append(f"circuit {named(circuits.first(), circuits.second())}: {circuits.status()}")
        for kind, pairs in (("pin", xref.each_pin_pair), ("net", xref.each_net_pair),
                            ("device", xref.each_device_pair)):
            for pair in pairs(circuits):
                if pair.status() not in MATCHED:
                    found.append(f"{kind} {named(pair.first(), pair.second())}: {pair.status()}")
    return "; ".join(found) or "no matching circuit"


def extract(gds, netlist, rules=table.TABLE):
    """Extract the cell's devices and nets from its GDS, compare them with the
    schematic and name every net with a diffusion by its schematic net."""
    gds, netlist = Path(gds), Path(netlist)
    name = gds.stem
    layers = read_layers(rules)
    layout, top = read_layout(gds, name)
    name = top.name
    if not netlist.is_file():
        raise SpacingError(f"{name}: the schematic netlist {netlist} is missing")
    reference, spelling = read_schematic(netlist, name)
    circuit = reference.circuit_by_name(name)
    schematic = {net.name.upper() for net in circuit.each_net()}

    # PIN LABELS
    ports = [pin.name() for pin in circuit.each_pin()]
    found = {text.upper() for text, _ in labels(layout, top, layers["Metal1_label"])}
    missing = [spelling.get(port, port) for port in ports if port.upper() not in found]
    if missing:
        raise SpacingError(f"{name}: the GDS {gds} has no pin label for {', '.join(missing)} "
                           f"(Metal1 text on {layers['Metal1_label'][0]}/{layers['Metal1_label'][1]})")

    # LAYERS
    lvs = db.LayoutVsSchematic(db.RecursiveShapeIterator(layout, top, []))

    def original(layer_name):
        return lvs.make_polygon_layer(layout.layer(*layers[layer_name]), layer_name)

    activ, poly, cont = original("Activ"), original("GatPoly"), original("Cont")
    metal1, psd, nwell = original("Metal1"), original("pSD"), original("NWell")
    texts = lvs.make_text_layer(layout.layer(*layers["Metal1_label"]), "Metal1_label")
    substrate = lvs.make_polygon_layer(layout.layer(), "substrate")
    nactiv = activ - nwell - psd
    pactiv = activ & nwell & psd
    derived = {
        "ndiff": nactiv - poly,
        "pdiff": pactiv - poly,
        "ngate": nactiv & poly,
        "pgate": pactiv & poly,
        "ptap": (activ - nwell) & psd,
        "ntap": (activ & nwell) - psd,
    }
    for layer_name, region in derived.items():
        lvs.register(region, layer_name)
    ndiff, pdiff, ptap, ntap = derived["ndiff"], derived["pdiff"], derived["ptap"], derived["ntap"]

    # DEVICES
    lvs.extract_devices(db.DeviceExtractorMOS4Transistor(MODELS[0]),
                        {"SD": ndiff, "G": derived["ngate"], "P": poly, "W": substrate})
    lvs.extract_devices(db.DeviceExtractorMOS4Transistor(MODELS[1]),
                        {"SD": pdiff, "G": derived["pgate"], "P": poly, "W": nwell})

    # CONNECTIVITY
    # Every ptap reaches the one substrate net. The supplies are also joined by
    # name, as abutment would join the rails of separate columns.
    for layer in (ndiff, pdiff, ptap, ntap, poly, cont, metal1, nwell):
        lvs.connect(layer)
    for layer in (ndiff, pdiff, ptap, ntap, poly, metal1):
        lvs.connect(layer, cont)
    lvs.connect(metal1, texts)
    lvs.connect(nwell, ntap)
    lvs.connect_global(substrate, "substrate")
    lvs.connect_global(ptap, "substrate")
    for supply in SUPPLIES:
        lvs.join_net_names(supply)
    lvs.extract_netlist()
    errors = [entry.message for entry in lvs.each_log_entry()]
    if errors:
        raise SpacingError(f"{name}: the extraction reports {'; '.join(errors)}")

    # COMPARISON
    # The LVS object takes the reference over and deletes it with itself.
    extracted = lvs.netlist()
    extracted.make_top_level_pins()
    extracted.purge()
    extracted.simplify()
    lvs.reference = reference
    if not lvs.compare(db.NetlistComparer()):
        raise SpacingError(f"{name}: the layout does not match the schematic {netlist}: {mismatch(lvs, spelling)}")

    # NAMES
    # A net that the comparer paired only by a guess among symmetric nets
    # stops the run, because its distances would go to the wrong name.
    nets = {}
    for circuits in lvs.xref().each_circuit_pair():
        for pair in lvs.xref().each_net_pair(circuits):
            layout_net, schematic_net = pair.first(), pair.second()
            if layout_net is None or schematic_net is None:
                continue
            if pair.status() not in MATCHED:
                raise SpacingError(f"{name}: net {spelling.get(schematic_net.name, schematic_net.name)} "
                                   f"is matched with a warning ({pair.status()}), so its name is not certain")
            diffusion = (lvs.shapes_of_net(layout_net, ndiff) + lvs.shapes_of_net(layout_net, pdiff)).merged()
            if not diffusion.is_empty():
                nets[spelling.get(schematic_net.name, schematic_net.name)] = diffusion
    return Extraction(name, gds, netlist, layout, top, layers, nets, schematic)


# DISTANCE
def separation(first, second):
    """Least edge-to-edge distance of two regions, in database units."""
    if first.is_empty() or second.is_empty():
        raise SpacingError("no diffusion to measure")
    if not first.interacting(second).is_empty():
        return 0
    reach = first.bbox() + second.bbox()
    limit = reach.width() + reach.height() + 1
    pairs = first.separation_check(second, limit, False, db.Metrics.Euclidian, None, None, None, False)
    if pairs.is_empty():
        raise SpacingError("the separation check found no edge pair")
    return min(pair.distance() for pair in pairs.each())


def node_key(name):
    return (name.upper() in SUPPLIES, name.lower())


def node_pairs(extraction, nodes):
    """Rows (node, node, um) for every pair of the given nodes."""
    by_key = {name.upper(): name for name in extraction.nets}
    chosen = []
    for node in nodes:
        if node.upper() not in by_key:
            if node.upper() not in extraction.schematic:
                raise SpacingError(f"{extraction.cell}: node {node} is not in the schematic {extraction.netlist}")
            raise SpacingError(f"{extraction.cell}: node {node} has no source or drain diffusion")
        if by_key[node.upper()] not in chosen:
            chosen.append(by_key[node.upper()])
    if len(chosen) < 2:
        raise SpacingError(f"{extraction.cell}: fewer than two nodes with a diffusion, so no pair to measure")
    chosen.sort(key=node_key)
    rows = []
    for first, second in itertools.combinations(chosen, 2):
        gap = separation(extraction.nets[first], extraction.nets[second])
        rows.append((first, second, round(extraction.um(gap), 4)))
    return rows


def struck_nodes(extraction):
    return sorted((name for name in extraction.nets if name.upper() not in SUPPLIES), key=node_key)


def struck_pairs(gds, netlist, rules=table.TABLE):
    """Every pair of nets with a transistor diffusion except the supplies."""
    extraction = extract(gds, netlist, rules)
    return extraction, node_pairs(extraction, struck_nodes(extraction))


# DUAL RAIL
@dataclass
class DualRail:
    extraction: object
    rows: list  # (true node, false node, um)
    least: tuple  # the row with the least distance
    limit: float  # HR.DRAIN, um

    @property
    def met(self):
        return self.least[2] >= self.limit - 1e-9


def halves(extraction):
    """Regions of the true and false halves. A half is a column of ring holes
    that overlap in x, and its side is the suffix of the output labels in it,
    as in rules/hardening.lydrc."""
    activ, psd, nwell = extraction.region("Activ"), extraction.region("pSD"), extraction.region("NWell")
    cont, poly, metal1 = extraction.region("Cont"), extraction.region("GatPoly"), extraction.region("Metal1")
    ptap = (activ - nwell) & psd
    ntap = (activ & nwell) - psd
    drain = ((activ - nwell - psd) + (activ & nwell & psd)) - poly
    holes = list(ptap.interacting(cont).holes().each()) + list(ntap.interacting(cont).holes().each())

    columns = []
    for hole in holes:
        box = hole.bbox()
        column = next((c for c in columns if c["box"].left < box.right and c["box"].right > box.left), None)
        if column:
            column["box"] += box
            column["holes"].append(hole)
        else:
            columns.append({"box": box, "holes": [hole], "sides": set()})

    outputs = list(metal1.interacting(cont & drain).each())
    for text, point in labels(extraction.layout, extraction.top, extraction.layers["Metal1_label"]):
        suffix = re.search(r"_([TF])$", text)
        if not suffix or not any(shape.inside(point) for shape in outputs):
            continue
        for column in columns:
            if column["box"].contains(point):
                column["sides"].add(suffix.group(1))

    cell = extraction.cell
    if not any(column["sides"] for column in columns):
        raise SpacingError(f"{cell}: no half carries an output label (*_T or *_F on Metal1 over a drain), "
                           f"so the halves of this dual-rail cell are unknown")
    found = {"T": db.Region(), "F": db.Region()}
    for column in columns:
        box = column["box"]
        where = f"x = {extraction.um(box.left):.3f} to {extraction.um(box.right):.3f} um"
        if len(column["sides"]) != 1:
            state = "no output label" if not column["sides"] else "both *_T and *_F output labels"
            raise SpacingError(f"{cell}: the half at {where} carries {state}")
        for hole in column["holes"]:
            found[next(iter(column["sides"]))].insert(hole)
    for side, region in found.items():
        if region.is_empty():
            raise SpacingError(f"{cell}: no {SIDES[side]} half (no *_{side} output label)")
    return found["T"], found["F"]


def dual_rail(gds, netlist, rules=table.TABLE):
    """Every drain of the true half against every drain of the false half."""
    extraction = extract(gds, netlist, rules)
    try:
        limit = table.read(rules)["hardening"]["drain_spacing"]["value"]
    except (KeyError, TypeError):
        limit = None
    if not isinstance(limit, (int, float)):
        raise SpacingError(f"{rules}: no numeric hardening.drain_spacing value (HR.DRAIN)")
    true_half, false_half = halves(extraction)
    outside = [name for name, diffusion in extraction.nets.items()
               if not (diffusion - true_half - false_half).is_empty()]
    if outside:
        raise SpacingError(f"{extraction.cell}: diffusion of {', '.join(sorted(outside, key=node_key))} "
                           f"lies outside every half")
    sides = {"T": {}, "F": {}}
    for name, diffusion in extraction.nets.items():
        for side, half in (("T", true_half), ("F", false_half)):
            inside = diffusion & half
            if not inside.is_empty():
                sides[side][name] = inside
    rows = []
    for first in sorted(sides["T"], key=node_key):
        for second in sorted(sides["F"], key=node_key):
            gap = separation(sides["T"][first], sides["F"][second])
            rows.append((first, second, round(extraction.um(gap), 4)))
    if not rows:
        raise SpacingError(f"{extraction.cell}: a half holds no drain")
    least = min(rows, key=lambda row: row[2])
    return DualRail(extraction, rows, least, limit)


# REPORT
def markdown(headers, rows):
    lines = ["| " + " | ".join(headers) + " |", "|" + "---|" * len(headers)]
    for row in rows:
        lines.append("| " + " | ".join(f"{value:.3f}" if isinstance(value, float) else str(value)
                                         for value in row) + " |")
    return "\n".join(lines)


def write_csv(path, headers, rows, cell):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", *headers])
        for row in rows:
            writer.writerow([cell, *row])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the layout distance between the diffusions of a cell's nodes.")
    parser.add_argument("gds")
    parser.add_argument("netlist", help="the schematic netlist (the LVS reference)")
    parser.add_argument("--node", action="append", help="measure between these nodes only (repeatable)")
    parser.add_argument("--dual-rail", action="store_true", help="true-half drains against false-half drains")
    parser.add_argument("--csv", help="also write the table to this CSV file")
    parser.add_argument("--rules", default=table.TABLE)
    args = parser.parse_args(argv)
    try:
        if args.dual_rail:
            if args.node:
                raise SpacingError(f"{Path(args.gds).stem}: --node does not apply to --dual-rail")
            result = dual_rail(args.gds, args.netlist, args.rules)
            cell, rows = result.extraction.cell, result.rows
        elif args.node:
            extraction = extract(args.gds, args.netlist, args.rules)
            cell, rows = extraction.cell, node_pairs(extraction, args.node)
        else:
            extraction, rows = struck_pairs(args.gds, args.netlist, args.rules)
            cell = extraction.cell
    except SpacingError as error:
        print(f"node_spacing: {error}", file=sys.stderr)
        return 1

    nodes = ["true node", "false node"] if args.dual_rail else ["node", "node"]
    print(markdown([*nodes, "distance (um)"], rows))
    if args.dual_rail:
        first, second, gap = result.least
        verdict = "met" if result.met else "not met"
        print(f"\n{cell}: least distance {gap:.3f} um, between {first} (true) and {second} (false); "
              f"HR.DRAIN {result.limit:g} um {verdict}")
    if args.csv:
        nodes = ["true_node", "false_node"] if args.dual_rail else ["first_node", "second_node"]
        write_csv(args.csv, [*nodes, "distance_um"], rows, cell)
    return 0


if __name__ == "__main__":
    sys.exit(main())
