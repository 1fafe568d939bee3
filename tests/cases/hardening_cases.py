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


def bridged_half(name):
    """Two abutted inverter columns whose ntap rings share one hole, the
    labels in the first only. The shared hole comes after both ptap holes and
    makes one half of the three."""
    width = RULES["template.site_width"] * ids_inv_1.SITES
    wall = RULES["hardening.ring_width"]
    layout, top = place(name, [(0, half("T")), (width, half(None))])
    activ = top.shapes(layer(layout, "Activ"))
    walls = db.Box(round((width - wall) * NM), round((RULES["template.ntap_ring_bottom"] + wall) * NM),
                   round((width + wall) * NM), round((RULES["template.height"] - wall / 2) * NM))
    kept = db.Region(activ) - db.Region(walls)
    activ.clear()
    activ.insert(kept)
    return layout, top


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
    "half_bridged_by_a_hole": (bridged_half, {}),
}


# BLOCKS
# A copy A cell, the two joins of one rail pair and a copy B cell, each an
# inverter column named by GDS property 1 as a placed block's cells are.
INSTANCE_NAME = 1
GROUP_LIST = """row copy_a a_cell
row joins join_t join_f
row copy_b b_cell
pair join_t join_f
"""


def activ_box(cell):
    return region(cell, "Activ").bbox()


def block(name, pair_distance, true_left, group_distance):
    """The four cells with their nearest pair drains `pair_distance` apart and
    the Activ of copy A and the joins `group_distance` apart, in um. Copy B
    stands far above."""
    column = half(None)
    box = activ_box(column)
    height = (box.top - box.bottom) / NM
    joins_y = round(height + group_distance, 3)
    pair_x = drain_gap(pair_distance)
    places = {"a_cell": (0, 0), "join_t": (0, joins_y), "join_f": (pair_x, joins_y),
              "b_cell": (0, round(joins_y + 3 * height, 3))}
    if not true_left:
        places["join_t"], places["join_f"] = places["join_f"], places["join_t"]
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    child = layout.create_cell("column")
    child.copy_tree(column.top)
    for instance, (x, y) in places.items():
        placed = top.insert(db.CellInstArray(child.cell_index(), db.Trans(round(x * NM), round(y * NM))))
        placed.set_property(INSTANCE_NAME, instance)
    return layout, top


# Each block case: its builder and the markers by rule. A pair at 1.99 um is
# found between the NMOS and between the PMOS drains. Groups at 9.99 um are
# found between copy A and the join straight above it, because the other
# join lies further off on the diagonal.
BLOCK_CASES = {
    "pair_2p00_true_left": (lambda name: block(name, 2.00, True, 10.0), {}),
    "pair_1p99_true_left": (lambda name: block(name, 1.99, True, 10.0), {"HR.DRAIN": 2}),
    "pair_2p00_true_right": (lambda name: block(name, 2.00, False, 10.0), {}),
    "pair_1p99_true_right": (lambda name: block(name, 1.99, False, 10.0), {"HR.DRAIN": 2}),
    "groups_10p00": (lambda name: block(name, 2.00, True, 10.0), {}),
    "groups_9p99": (lambda name: block(name, 2.00, True, 9.99), {"HR.COPY": 1}),
}


def write_blocks(folder):
    """Write every block case as folder/NAME.gds with the group list
    folder/groups.txt, and return {name: expected markers}."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "groups.txt").write_text(GROUP_LIST)
    expected = {}
    for name, (builder, markers) in BLOCK_CASES.items():
        layout, top = builder(name)
        layout.write(str(Path(folder) / f"{name}.gds"))
        expected[name] = markers
    return expected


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
