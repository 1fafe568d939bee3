import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "layout"))
import ids_inv_1  # noqa: E402
from template import Cell, Rules  # noqa: E402

RULES = Rules()
NM = 1000


def layer(layout, name):
    return layout.layer(*RULES.layer(name))


def half(output):
    """An inverter column whose labels carry a rail suffix, or none."""
    cell = Cell("half", ids_inv_1.SITES, RULES)
    ids_inv_1.draw(cell)
    labels = cell.top.shapes(layer(cell.layout, "Metal1_label"))
    for shape in list(labels.each()):
        name = shape.text_string
        if name in ("A", "Y"):
            new = f"{name}_{output}" if output else name
            shape.text = db.Text(new, shape.text_trans)
    return cell


def place(name, columns):
    """Flatten (x offset in um, Cell) columns into one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for index, (x, cell) in enumerate(columns):
        child = layout.create_cell(f"{name}_{index}")
        child.copy_tree(cell.top)
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(round(x * NM), 0)))
    top.flatten(True)
    return layout, top


def region(cell, name):
    return db.Region(cell.top.shapes(layer(cell.layout, name)))


def drain_gap(distance):
    """Offset of a second column that puts the nearest drains of the two `distance` apart."""
    cell = half("T")
    nmos = (region(cell, "Activ") - region(cell, "pSD") - region(cell, "NWell")).bbox()
    return round((nmos.right - nmos.left) / NM + distance, 3)


def drains(name, distance, true_left):
    first, second = ("T", "F") if true_left else ("F", "T")
    return place(name, [(0, half(first)), (drain_gap(distance), half(second))])


def ring_cut(name, tap, x, width):
    """The inverter with `width` um of its ptap or ntap ring removed at x."""
    cell = half(None)
    activ = layer(cell.layout, "Activ")
    wall = RULES["hardening.ring_width"]
    top = RULES["template.ptap_ring_top"] if tap == "ptap" else RULES["template.ntap_ring_bottom"] + wall
    cut = db.Box(round(x * NM), round((top - wall) * NM), round((x + width) * NM), round(top * NM))
    region = db.Region(cell.top.shapes(activ)) - db.Region(cut)
    cell.top.shapes(activ).clear()
    cell.top.shapes(activ).insert(region)
    return place(name, [(0, cell)])


def uncontacted(name):
    """The inverter with no contact on its ptap ring."""
    cell = half(None)
    contacts = cell.top.shapes(layer(cell.layout, "Cont"))
    wall = RULES["hardening.ring_width"]
    for shape in list(contacts.each()):
        if shape.bbox().top <= wall / 2 * NM:
            contacts.erase(shape)
    return place(name, [(0, cell)])


def gate_on_ring(name):
    """The inverter with its ptap ring grown up to the NMOS gate's lower edge."""
    cell = half(None)
    gates = region(cell, "GatPoly") & region(cell, "Activ") - region(cell, "NWell")
    nmos = gates.bbox()
    wall = RULES["hardening.ring_width"]
    reach = db.Box(nmos.left, round(wall / 2 * NM), nmos.right, nmos.bottom)
    cell.top.shapes(layer(cell.layout, "Activ")).insert(reach)
    cell.top.shapes(layer(cell.layout, "pSD")).insert(reach)
    return place(name, [(0, cell)])


def unlabelled_half(name):
    return place(name, [(0, half("T")), (drain_gap(2.0), half(None))])


# Each case: its builder and the markers by rule that the deck must report.
# A drain pair at 1.99 um is found twice, once between the NMOS and once
# between the PMOS drains.
CASES = {
    "drain_2p00_true_left": (lambda name: drains(name, 2.00, True), {}),
    "drain_1p99_true_left": (lambda name: drains(name, 1.99, True), {"HR.DRAIN": 2}),
    "drain_2p00_true_right": (lambda name: drains(name, 2.00, False), {}),
    "drain_1p99_true_right": (lambda name: drains(name, 1.99, False), {"HR.DRAIN": 2}),
    "ring_closed": (lambda name: place(name, [(0, half(None))]), {}),
    "ptap_gap_1um": (lambda name: ring_cut(name, "ptap", 0.7, 1.0), {"HR.RING.n": 1}),
    "ptap_gap_5nm": (lambda name: ring_cut(name, "ptap", 1.2, 0.005), {"HR.RING.n": 1}),
    "ntap_gap_5nm": (lambda name: ring_cut(name, "ntap", 1.2, 0.005), {"HR.RING.p": 1}),
    "ptap_uncontacted": (uncontacted, {"HR.RING.n": 1}),
    "gate_touches_ring": (gate_on_ring, {"HR.RING.n": 1}),
    "half_without_label": (unlabelled_half, {"HR.DRAIN.half": 1}),
}


def write(folder):
    """Write every case as folder/NAME.gds and return {name: expected markers}."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    expected = {}
    for name, (builder, markers) in CASES.items():
        layout, top = builder(name)
        layout.write(str(Path(folder) / f"{name}.gds"))
        expected[name] = markers
    return expected


if __name__ == "__main__":
    for name in write(sys.argv[1]):
        print(name)
