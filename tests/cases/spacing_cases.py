import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "layout"))
import ids_inv_1  # noqa: E402
from template import Cell, Rules  # noqa: E402

RULES = Rules()
LENGTH = 0.45
STRIP_LEFT = 0.8  # x of the first strip's left end
DIAGONAL_STRIP = (5.3, 2.2)  # lower-left corner of the Y strip's Activ

SERIES_NETLIST = """\
** hand-drawn case of benches/spacing
.subckt spacing_series A B C D E Q Y VSS
XMN1 Q A n1 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMN2 n1 B VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMN3 Q C n2 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMN4 n2 D VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMN5 Y E VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1 m=1
XR1 VSS VSS ptap1 R=759.7 w=0.3e-6 l=0.3e-6
.ends
"""

DUAL_NETLIST = """\
** two inverters as the halves of a dual-rail cell
.subckt {name} {a_true} {y_true} {a_false} {y_false} VDD VSS
XMP1 {y_true} {a_true} VDD VDD sg13_hv_pmos w=2.45u l=0.45u ng=1 m=1
XMN1 {y_true} {a_true} VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP2 {y_false} {a_false} VDD VDD sg13_hv_pmos w=2.45u l=0.45u ng=1 m=1
XMN2 {y_false} {a_false} VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XR2 VDD VDD ntap1 R=759.7 w=0.3e-6 l=0.3e-6
XR1 VSS VSS ptap1 R=759.7 w=0.3e-6 l=0.3e-6
.ends
"""


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def shapes(self, name):
        return self.top.shapes(self.layout.layer(*RULES.layer(name)))

    def box(self, name, left, bottom, right, top):
        self.shapes(name).insert(db.DBox(left, bottom, right, top))

    def label(self, text, x, y):
        self.shapes("Metal1_label").insert(db.DText(text, db.DTrans(x, y)))

    def contact(self, x, y):
        """A contact centred on (x, y) with a Metal1 pad over it."""
        self.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box("Metal1", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def strip(self, left, bottom, top, parts, labels):
        """NMOS in a row on one Activ. parts alternates (net, width, contacted)
        regions and gate names. A contacted VSS region is wired down to the rail,
        any other contacted region up to its label."""
        x = left
        for part in parts:
            if isinstance(part, str):
                self.box("GatPoly", x, bottom - 0.2, x + LENGTH, top + 0.6)
                self.contact(x + LENGTH / 2, top + 0.4)
                self.label(part, x + LENGTH / 2, top + 0.4)
                x += LENGTH
                continue
            net, width, contacted = part
            middle = (bottom + top) / 2
            if contacted:
                self.contact(x + width / 2, middle)
                if net == "VSS":
                    self.box("Metal1", x + width / 2 - 0.1, 0, x + width / 2 + 0.1, middle)
                elif labels:
                    self.box("Metal1", x + width / 2 - 0.1, middle, x + width / 2 + 0.1, top + 1.0)
                    self.label(net, x + width / 2, top + 0.9)
            x += width
        self.box("Activ", left, bottom, x, top)
        return x


def series(n1_width, n2_width, labels=True):
    """An NMOS-only cell in one ptap ring. The first strip holds two series pairs
    on each side of Q, with the uncontacted n1 and n2 between their gates:
    VSS | B | n1 | A | Q | C | n2 | D | VSS. The second strip (Y | E | VSS) lies
    up and to the right of it, diagonal to every node of the first."""
    drawing = Drawing("spacing_series")
    width, height, wall = 7.2, 4.4, 0.3

    # RING AND RAIL
    outer = db.Region(db.Box(0, 0, round(width * 1000), round(height * 1000)))
    hole = db.Region(db.Box(300, 300, round((width - wall) * 1000), round((height - wall) * 1000)))
    drawing.shapes("Activ").insert(outer - hole)
    drawing.shapes("pSD").insert(outer.sized(30) - hole.sized(-30))
    for k in range(7):
        drawing.box("Cont", 0.52 + k, 0.07, 0.68 + k, 0.23)
    drawing.box("Metal1", 0, 0, width, wall)
    drawing.label("VSS", width / 2, wall / 2)

    # STRIPS
    drawing.strip(STRIP_LEFT, 0.8, 1.8, [("VSS", 0.5, True), "B", ("n1", n1_width, False), "A", ("Q", 0.5, True),
                                         "C", ("n2", n2_width, False), "D", ("VSS", 0.5, True)], labels)
    left, bottom = DIAGONAL_STRIP
    drawing.strip(left, bottom, bottom + 0.8, [("Y", 0.5, True), "E", ("VSS", 0.5, True)], labels)
    return drawing


def symmetric():
    """The series case with A and B on both pairs, so n1 and n2 can swap."""
    drawing = series(0.45, 0.45)
    texts = drawing.shapes("Metal1_label")
    for shape in list(texts.each()):
        if shape.text_string in ("C", "D"):
            shape.text = db.Text({"C": "A", "D": "B"}[shape.text_string], shape.text_trans)

    # A to C on poly above the strip, B to D on Metal1 above Q's wire
    drawing.box("GatPoly", 2.2, 2.3, 3.6, 2.4)
    for x in (1.525, 4.275):
        drawing.box("Metal1", x - 0.1, 2.1, x + 0.1, 3.1)
    drawing.box("Metal1", 1.425, 2.9, 4.375, 3.1)
    netlist = SERIES_NETLIST.replace("Q C n2", "Q A n2").replace("n2 D VSS", "n2 B VSS").replace(" C D E", " E")
    return drawing, netlist


def inverter(suffix):
    """ids_inv_1 from its generator, its A and Y labels given a rail suffix (or none)."""
    cell = Cell("inverter", ids_inv_1.SITES, RULES)
    ids_inv_1.draw(cell)
    texts = cell.top.shapes(cell.layout.layer(*RULES.layer("Metal1_label")))
    for shape in list(texts.each()):
        if shape.text_string in ("A", "Y") and suffix:
            shape.text = db.Text(f"{shape.text_string}_{suffix}", shape.text_trans)
    return cell


def strip_width():
    """Length of the inverter's Activ strips: a contacted region on each side
    of the gate (Cnt.c + Cnt.a + Cnt.f) and the gate."""
    region = RULES["kit.activ_over_cont"] + RULES["kit.cont_size"] + RULES["kit.activ_cont_to_poly"]
    return round(2 * region + RULES["template.gate_length"], 3)


def dual(distance, true_left=True, second_suffix=None):
    """Two inverters as the true and false halves, side by side, their nearest
    drains `distance` apart. Both strips of an inverter span the same x."""
    first, second = ("T", "F") if true_left else ("F", "T")
    second = second_suffix if second_suffix is not None else second
    drawing = Drawing("spacing_dual")
    offset = round(strip_width() + distance, 3)
    for index, (x, suffix) in enumerate(((0, first), (offset, second))):
        source = inverter(suffix)
        column = drawing.layout.create_cell(f"column_{index}")
        column.copy_tree(source.top)
        drawing.top.insert(db.CellInstArray(column.cell_index(), db.Trans(round(x * 1000), 0)))
    drawing.top.flatten(True)
    return drawing


def dual_netlist(suffixes=("T", "F")):
    names = {}
    for side, suffix in zip(("true", "false"), suffixes):
        for net in ("a", "y"):
            names[f"{net}_{side}"] = f"{net.upper()}_{suffix}" if suffix else net.upper()
    return DUAL_NETLIST.format(name="spacing_dual", **names)


def write(drawing, netlist, folder, name):
    """Write folder/NAME.gds and folder/NAME.spice, and return both paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    gds, spice = folder / f"{name}.gds", folder / f"{name}.spice"
    drawing.layout.write(str(gds))
    spice.write_text(netlist)
    return gds, spice
