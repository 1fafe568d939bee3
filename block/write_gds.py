import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
ACTIV = (1, 0)
LABEL = 25
INSTANCE_NAME = 1  # GDS property that holds each placed cell's instance name


class MergeError(Exception):
    pass


def def_masters(text):
    body = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not body:
        raise MergeError("the DEF has no COMPONENTS section")
    return sorted({master for master in re.findall(r"^\s*-\s+\S+\s+(\S+)", body[1], re.M)})


def cell_layouts(masters, gds_folder):
    layouts = []
    for master in masters:
        path = gds_folder / f"{master}.gds"
        if not path.is_file():
            raise MergeError(f"{master} has no GDS at {path}")
        layout = db.Layout()
        layout.read(str(path))
        if layout.cell(master) is None:
            raise MergeError(f"{path} holds no cell named {master}")
        layouts.append(layout)
    return layouts


def read_block(def_path, lefs, layer_map, layouts):
    config = db.LEFDEFReaderConfiguration()
    config.map_file = str(layer_map)
    config.lef_files = [str(path) for path in lefs]
    config.read_lef_with_def = False
    config.macro_layouts = layouts
    config.produce_pins = True
    config.produce_labels = True
    config.instance_property_name = INSTANCE_NAME
    options = db.LoadLayoutOptions()
    options.lefdef_config = config
    layout = db.Layout()
    layout.read(str(def_path), options)
    return layout


# PIN LABELS
# The kit's layer map makes the reader draw each DEF pin on its metal and
# on the pin purpose, and write its name on the label purpose, in the top
# cell. Every pin is checked to be there.
def check_pin_labels(layout, top, text):
    body = re.search(r"^PINS \d+ ;(.*?)^END PINS", text, re.M | re.S)
    if not body:
        raise MergeError("the DEF has no PINS section")
    nets = {net for net in re.findall(r"\+ NET (\S+)", body[1])}
    if not nets:
        raise MergeError("the DEF places no pin")
    for net in sorted(nets):
        labels = [shape for index in layout.layer_indexes() if layout.get_info(index).datatype == LABEL
                  for shape in top.shapes(index).each() if shape.is_text() and shape.text_string == net]
        if not labels:
            raise MergeError(f"pin {net} has no label in the top cell")
        for label in labels:
            metal = layout.find_layer(layout.get_info(label.layer).layer, 0)
            spot = db.Box(label.text_pos, label.text_pos).enlarged(1, 1)
            if metal is None or db.Region(top.begin_shapes_rec(metal)).interacting(db.Region(spot)).is_empty():
                raise MergeError(f"the label of pin {net} lies on no metal")
    return len(nets)


def merge(def_path, out_path, lefs, gds_folder, layer_map):
    text = Path(def_path).read_text()
    design = re.search(r"^DESIGN (\S+) ;", text, re.M)
    if not design:
        raise MergeError(f"{def_path} names no DESIGN")
    masters = def_masters(text)
    layout = read_block(def_path, lefs, layer_map, cell_layouts(masters, gds_folder))
    top = layout.cell(design[1])
    if top is None:
        raise MergeError(f"the layout read from {def_path} has no cell {design[1]}")

    # Every placed cell must be the drawn cell, not its LEF abstract.
    activ = layout.find_layer(*ACTIV)
    held = {layout.cell(index).name for index in top.each_child_cell()}
    for master in masters:
        cell = layout.cell(master)
        if master not in held or cell is None:
            raise MergeError(f"the merged layout does not place {master} as a cell of its own")
        if activ is None or cell.bbox_per_layer(activ).empty():
            raise MergeError(f"{master} came in as its LEF abstract, without the drawn layers of its GDS")

    labelled = check_pin_labels(layout, top, text)
    part = Path(f"{out_path}.part")
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(part), options)
    part.replace(out_path)
    return len(masters), labelled


def main():
    parser = argparse.ArgumentParser(description="Merge the routed DEF with the cells' GDS.")
    parser.add_argument("def_path")
    parser.add_argument("out_path")
    parser.add_argument("--tech-lef", default=KIT / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")
    parser.add_argument("--lef", nargs="+", default=sorted((ROOT / "lef").glob("*.lef")))
    parser.add_argument("--gds", default=ROOT / "build/gds")
    parser.add_argument("--map", default=KIT / "libs.tech/klayout/tech/sg13g2.map")
    args = parser.parse_args()
    for path in [args.tech_lef, args.map, args.def_path, *args.lef]:
        if not Path(path).is_file():
            sys.exit(f"write_gds: {path} is missing")
    try:
        masters, pins = merge(args.def_path, args.out_path, [args.tech_lef, *args.lef], Path(args.gds), args.map)
    except MergeError as error:
        sys.exit(f"write_gds: {error}")
    print(f"write_gds: {args.out_path} with {masters} cells from their GDS and {pins} labelled pins")


if __name__ == "__main__":
    main()
