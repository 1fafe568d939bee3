import klayout.db as db

from ids_xor2_1 import c_element
from template import Diffusion, RuleError, nmos_lanes, snap

SITES = 31
NOR_NMOS, NOR_PMOS = 0.6, 2.8
INVERTER_NMOS, INVERTER_PMOS = 1.0, 2.45
INPUT_PITCH = 0.96  # the two input gate columns of an OR2 stand two tracks apart

# OR2 BLOCKS
# Each OR2 is a NOR2 and an inverter. Its inputs stand on the gate columns t
# and f, in that order from the left.
INPUTS = {"or_b": ("B_T", "B_F"), "or_a": ("A_T", "A_F")}


def draw(cell):
    rules = cell.rules
    cont, endcap, space = rules["kit.cont_size"], rules["kit.metal1_endcap"], rules["kit.metal1_space"]
    activ_space, half_pin = rules["kit.activ_space"], rules["template.pin_width"] / 2
    nmos_row, pmos_row = rules["template.nmos_contact_row"], rules["template.pmos_contact_row"]
    pad = cont / 2 + rules["kit.poly_over_cont"]
    margin = snap(rules["hardening.ring_width"] + activ_space)

    with cell.drawn_in("or2"):
        or_width, or_columns = or2(cell)
    with cell.drawn_in("c_element"):
        c_width, c_columns = c_element(cell)

    # PLACEMENT
    # OR2 of B, OR2 of A, then the C-element mirrored so that its A input
    # faces the OR2 of A. Each block moves right until its pin columns meet
    # Metal2 tracks.
    def off_track(x):
        return abs(x - round(x / cell.site) * cell.site)

    places = {}

    def place(name, left, width, columns, pins, mirrored):
        def at(x, shift=0):
            return snap(left + shift + width - x) if mirrored else snap(left + shift + x)
        steps = range(round(cell.site / cell.grid))
        shift = next((snap(step * cell.grid) for step in steps
                      if all(off_track(at(columns[column], step * cell.grid)) < 1e-9 for column in pins)), None)
        if shift is None:
            raise RuleError(f"{cell.name}: no place for {name} puts all its pins on Metal2 tracks")
        left = snap(left + shift)
        places[name] = {column: at(x) for column, x in columns.items()} | {
            "left": left, "right": snap(left + width), "mirrored": mirrored}

    place("or_b", margin, or_width, or_columns, ("t", "f"), False)
    place("or_a", snap(places["or_b"]["right"] + activ_space), or_width, or_columns, ("t", "f"), False)
    place("c", snap(places["or_a"]["right"] + activ_space), c_width, c_columns, ("q",), True)
    needed = snap(places["c"]["right"] + margin)
    if needed > cell.width:
        raise RuleError(f"{cell.name}: the blocks need {needed:.2f} um, more than {SITES} sites")

    cell.frame(has_nmos=True)
    for box in cell.psd_pmos:
        cell.box("pSD", *box)
    for name, source in (("or_b", "or2"), ("or_a", "or2"), ("c", "c_element")):
        where = places[name]
        child = cell.layout.cell(source)
        width = or_width if source == "or2" else c_width
        shift = cell.um(where["left"] + width if where["mirrored"] else where["left"])
        trans = db.Trans(db.Trans.M90 if where["mirrored"] else db.Trans.R0, db.Vector(shift, 0))
        cell.top.insert(db.CellInstArray(child.cell_index(), trans))
    cell.top.flatten(True)

    # OR2 OUTPUTS
    # The OR2 of A meets the A column next to it on Metal1 across the
    # channel. The OR2 of B passes under the OR2 of A on a GatPoly run of the
    # channel's low row to the B column.
    channel = snap((rules["template.ptap_ring_top"] + rules["template.ntap_ring_bottom"]) / 2)
    cell.box("Metal1", places["or_a"]["y"] - cont / 2, channel - cont / 2, places["c"]["a2"] + cont / 2,
             channel + cont / 2)
    low_run = snap(rules["template.ptap_ring_top"] + rules["kit.poly_to_activ"] + pad)
    cell.jumper(places["or_b"]["y"], places["c"]["b"], low_run)

    # PINS
    pin_low = snap(nmos_row + cont / 2 + endcap + space)
    pin_high = snap(pmos_row - cont / 2 - endcap - space)
    pins = [(net, places[block][column]) for block, nets in INPUTS.items() for net, column in zip(nets, ("t", "f"))]
    pins.append(("CD", places["c"]["q"]))
    for net, x in pins:
        cell.pin(net, x - half_pin, pin_low, x + half_pin, pin_high)


def or2(cell):
    """A NOR2 of the inputs t and f and its inverter, with the inputs towards
    the left and the output column y at the right. Returns the width and the x
    of each column."""
    rules = cell.rules
    cont, space, endcap = rules["kit.cont_size"], rules["kit.metal1_space"], rules["kit.metal1_endcap"]
    length = rules["template.gate_length"]
    nmos_row, pmos_row = rules["template.nmos_contact_row"], rules["template.pmos_contact_row"]
    lanes = nmos_lanes(rules)
    vss_top, low = lanes["vss_top"], lanes["low"]

    # DEVICES
    # NMOS MN1 MN2 MN3 under PMOS MP2 MP1 MP3. The NOR2 output lies between
    # the NMOS pair and at the left end of the PMOS stack, and reaches the
    # inverter's gate on the low NMOS lane.
    n_parts = [Diffusion(high=vss_top), NOR_NMOS, Diffusion(), NOR_NMOS, Diffusion(high=vss_top), INVERTER_NMOS,
               Diffusion()]
    p_parts = [Diffusion(), NOR_PMOS, Diffusion(False), NOR_PMOS, Diffusion(), INVERTER_PMOS, Diffusion()]
    cell.line_up(0, n_parts, p_parts)
    first = n_parts[0].gate_at
    shift = snap(first + INPUT_PITCH - n_parts[2].gate_at)
    if shift < 0:
        raise RuleError(f"{cell.name}: the NOR2 gates need more than {INPUT_PITCH} um between their columns")
    for parts in (n_parts, p_parts):
        parts[2].gate_at = snap(first + INPUT_PITCH)
        parts[4].gate_at = snap(parts[4].gate_at + shift)
    nmos = cell.strip("nmos", 0, n_parts)
    pmos = cell.strip("pmos", 0, p_parts)
    width = snap(max(nmos.right, pmos.right))
    gate_t, gate_f, gate_inverter = nmos.gates
    vss_a, nor_n, vss_b, y_n = [region[2] for region in nmos.regions]
    nor_p, _, vdd, y_p = [region[2] for region in pmos.regions]

    def centre(gate):
        return snap((gate.left + gate.right) / 2)

    def line(x, y_low, y_high):
        cell.box("Metal1", x - cont / 2, y_low, x + cont / 2, y_high)

    # RAILS
    for column in (vss_a, vss_b):
        cell.box("Metal1", column[0], 0, column[2], column[3] + endcap)
    cell.box("Metal1", vdd[0], vdd[1] - endcap, vdd[2], cell.height)

    # GATE COLUMNS
    columns = {}
    for name, gate_n, gate_p in zip(("t", "f", "inverter"), nmos.gates, pmos.gates):
        x = centre(gate_n)
        n_low = cell.contact_gate(gate_n, nmos_row, x)[1]
        p_high = cell.contact_gate(gate_p, pmos_row, x)[3]
        line(x, snap(n_low - endcap), snap(p_high + endcap))
        columns[name] = x

    # NOR2 OUTPUT
    # The PMOS drain comes down the left end, over the first VSS column, to
    # the low lane, which takes in the NMOS drain and rises to the inverter's
    # gate column.
    nor_x = snap((nor_p[0] + nor_p[2]) / 2)
    line(nor_x, low, nor_p[3] + endcap)
    cell.box("Metal1", nor_n[0], nor_n[1] - endcap, nor_n[2], snap(low + cont))
    cell.box("Metal1", nor_x - cont / 2, low, columns["inverter"] + cont / 2, snap(low + cont))
    line(columns["inverter"], low, nmos_row)
    if snap(vss_a[3] + endcap + space) > low:
        raise RuleError(f"{cell.name}: the low lane comes too close to the VSS column")

    # OUTPUT
    y = snap((y_p[0] + y_p[2]) / 2)
    cell.box("Metal1", y_n[0], y_n[1] - endcap, y_n[2], y_n[3] + endcap)
    line(y, y_n[1] - endcap, y_p[3] + endcap)
    cell.box("Metal1", y_p[0], y_p[1] - endcap, y_p[2], y_p[3] + endcap)
    columns["y"] = y
    columns["nor"] = nor_x
    if abs(gate_f.left - gate_t.left - INPUT_PITCH) > 1e-6 or gate_inverter.left < gate_f.right:
        raise RuleError(f"{cell.name}: the OR2 gates are out of order")
    return width, columns
