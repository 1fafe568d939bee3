import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from template import Rules, RuleError  # noqa: E402

RAILS = {"VDD": "POWER", "VSS": "GROUND"}


def directions(verilog, cell):
    text = Path(verilog).read_text()
    module = re.search(rf"module\s+{cell}\b(.*?)endmodule", text, re.S)
    if not module:
        raise RuleError(f"{verilog} has no module {cell}")
    found = {}
    for kind, names in re.findall(r"\b(input|output|inout)\b([^;]*);", module.group(1)):
        for name in re.findall(r"[A-Za-z_]\w*", re.sub(r"\b(wire|reg)\b", "", names)):
            found[name] = kind.upper()
    return found


def um(value):
    return f"{value / 1000:g}"


def rect(box):
    return f"        RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"


def reach(region, metal, contacts, poly, diffusion):
    """Poly and diffusion of the net that region belongs to. The net is followed
    through contacts, so a pin wired through a poly jumper counts every gate."""
    net_metal = region.dup()
    while True:
        touched = contacts.interacting(net_metal)
        net_poly = poly.interacting(touched)
        net_diffusion = diffusion.interacting(touched)
        touched = contacts.interacting(net_poly) + contacts.interacting(net_diffusion)
        grown = metal.merged().interacting(touched) + net_metal
        if grown.merged().area() == net_metal.merged().area():
            return net_poly, net_diffusion
        net_metal = grown.merged()


def abstract(gds, verilog, rules):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    layer = {name: layout.layer(*rules.layer(name)) for name in
             ("Metal1", "Metal1_pin", "Metal1_label", "prBoundary", "Activ", "GatPoly", "Cont")}
    boundary = db.Region(cell.shapes(layer["prBoundary"])).bbox()
    if boundary.empty():
        raise RuleError(f"{gds} has no prBoundary")

    metal = db.Region(cell.shapes(layer["Metal1"]))
    drawn = [shape.box for shape in cell.shapes(layer["Metal1"]).each() if shape.is_box()]
    if len(drawn) != cell.shapes(layer["Metal1"]).size():
        raise RuleError(f"{gds} has Metal1 that is not a box")
    nets, taken = {}, set()
    for text in cell.shapes(layer["Metal1_label"]).each():
        point = db.Point(text.text.x, text.text.y)
        region = metal.merged().interacting(db.Region(db.Box(point, point).enlarged(1)))
        if region.is_empty():
            raise RuleError(f"{gds}: label {text.text.string} is not on Metal1")
        boxes = [index for index, box in enumerate(drawn) if not (db.Region(box) & region).is_empty()]
        nets[text.text.string] = (region, [drawn[index] for index in boxes])
        taken.update(boxes)
    obstruction = [box for index, box in enumerate(drawn) if index not in taken]

    gates = db.Region(cell.shapes(layer["GatPoly"])) & db.Region(cell.shapes(layer["Activ"]))
    poly = db.Region(cell.shapes(layer["GatPoly"]))
    contacts = db.Region(cell.shapes(layer["Cont"]))
    diffusion = db.Region(cell.shapes(layer["Activ"])) - poly

    kinds = directions(verilog, cell.name)
    lines = [f"# Written by layout/write_lef.py from the GDS of {cell.name}.", "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}",
             "  CLASS CORE WELLTAP ;" if not gates.count() else "  CLASS CORE ;",
             "  ORIGIN 0 0 ;", f"  FOREIGN {cell.name} 0 0 ;",
             f"  SIZE {um(boundary.width())} BY {um(boundary.height())} ;",
             "  SYMMETRY X Y ;", "  SITE ids_hv ;"]
    for name in sorted(nets, key=lambda n: (n in RAILS, n)):
        region, boxes = nets[name]
        lines.append(f"  PIN {name}")
        if name in RAILS:
            lines += ["    DIRECTION INOUT ;", f"    USE {RAILS[name]} ;", "    SHAPE ABUTMENT ;"]
        else:
            if name not in kinds:
                raise RuleError(f"{verilog} does not declare the pin {name}")
            lines += [f"    DIRECTION {kinds[name]} ;", "    USE SIGNAL ;"]
            reached_poly, reached_diffusion = reach(region, metal, contacts, poly, diffusion)
            gate_area = gates.interacting(reached_poly).area() / 1e6
            diff_area = reached_diffusion.area() / 1e6
            if gate_area:
                lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {gate_area:.4f} LAYER Metal1 ;"]
            if diff_area:
                lines.append(f"    ANTENNADIFFAREA {diff_area:.4f} LAYER Metal1 ;")
        lines += ["    PORT", "      LAYER Metal1 ;", *map(rect, boxes), "    END", f"  END {name}"]
    if obstruction:
        lines += ["  OBS", "      LAYER Metal1 ;", *map(rect, obstruction), "  END"]
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Write a LEF abstract from a cell's GDS.")
    parser.add_argument("gds")
    parser.add_argument("verilog")
    parser.add_argument("lef")
    args = parser.parse_args()
    try:
        text = abstract(args.gds, args.verilog, Rules())
    except (RuleError, OSError) as error:
        sys.exit(f"write_lef: {error}")
    Path(args.lef).parent.mkdir(parents=True, exist_ok=True)
    Path(args.lef).write_text(text)


if __name__ == "__main__":
    main()
