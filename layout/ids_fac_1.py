import math

import klayout.db as db

from template import Diffusion, RuleError, nmos_lanes, snap

SITES = 41
SET_NMOS, HOLD_NMOS = 1.2, 0.6
RESET_PMOS, HOLD_PMOS = 2.8, 1.4
OUTPUT_NMOS, OUTPUT_PMOS = 1.0, 2.45

# HALVES
# The output of each half and its inputs on the gate columns a, b and c.
HALVES = {"CO_T": {"a": "A_T", "b": "B_T", "c": "CI_T"}, "CO_F": {"a": "A_F", "b": "B_F", "c": "CI_F"}}


def draw(cell):
    rules = cell.rules
    cont, space = rules["kit.cont_size"], rules["kit.metal1_space"]
    half_pin = rules["template.pin_width"] / 2
    nmos_row, pmos_row = rules["template.nmos_contact_row"], rules["template.pmos_contact_row"]
    endcap = rules["kit.metal1_endcap"]

    # PLACEMENT
    # Both halves hold the same rail block, the false one mirrored about the
    # centre, so a pin on a Metal2 track in the true half has its mirror on a
    # track too.
    parts = block_parts(rules)
    geometry = line_up(cell, parts)
    left, columns = place(cell, geometry)
    with cell.drawn_in("rail"):
        rail(cell, parts, geometry, columns)

    centre = snap(cell.width / 2)
    cell.frame(has_nmos=True, dividers=(snap(centre - rules["hardening.ring_width"] / 2),))
    for box in cell.psd_pmos:
        cell.box("pSD", *box)
    child = cell.layout.cell("rail")
    cell.top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(cell.um(left), 0))))
    cell.top.insert(db.CellInstArray(child.cell_index(),
                                     db.Trans(db.Trans.M90, db.Vector(cell.um(cell.width - left), 0))))
    cell.top.flatten(True)

    # PINS
    # Pins stand in the channel, clear of the gate contacts above and below.
    # The output pin has a track of its own beside the output column and
    # reaches it with a short Metal1 run.
    pin_low = snap(nmos_row + cont / 2 + endcap + space)
    pin_high = snap(pmos_row - cont / 2 - endcap - space)
    for output, inputs in HALVES.items():
        origin, sign = (left, 1) if output == "CO_T" else (snap(cell.width - left), -1)
        for name in ("a", "b", "c"):
            track = snap(origin + sign * columns[name])
            cell.pin(inputs[name], track - half_pin, pin_low, track + half_pin, pin_high)
        track, riser = snap(origin + sign * columns["co"]), snap(origin + sign * geometry["co"])
        cell.pin(output, track - half_pin, pin_low, track + half_pin, pin_high)
        cell.box("Metal1", min(track, riser - cont / 2), pin_low, max(track, riser + cont / 2), pin_high)


# DEVICES
# NMOS MN9 | MN3 MN4 MN2 MN1 MN6 | MN8 MN7 MN5 under PMOS MP9 | MP5 MP6 MP1 MP2
# MP4 | MP7 MP8 MP3, in two strips with the inverter at the outer end. The
# gate columns read zn, A, B, B, A, Z | Z, C, C, so the two B, the two Z and
# the two C gates each share one contact on a GatPoly bar.
def block_parts(rules):
    cont, space, endcap = rules["kit.cont_size"], rules["kit.metal1_space"], rules["kit.metal1_endcap"]
    over = rules["kit.activ_over_cont"]
    pmos_top = rules["template.pmos_top"]
    lanes = nmos_lanes(rules)
    vss_top, low = lanes["vss_top"], lanes["low"]
    low_top = snap(low + cont - endcap)
    above_low = snap(low + cont + space + endcap)
    short_top = snap(rules["template.nmos_bottom"] + HOLD_NMOS - over - cont)
    heights = p_lanes(rules)
    hold, reset = heights["hold"], heights["reset"]

    n_first = [Diffusion(), OUTPUT_NMOS, Diffusion(high=low_top), SET_NMOS, Diffusion(high=low_top), SET_NMOS,
               Diffusion(high=vss_top), SET_NMOS, Diffusion(False), SET_NMOS, Diffusion(low=above_low), HOLD_NMOS,
               Diffusion(low=short_top)]
    n_second = [Diffusion(high=vss_top), HOLD_NMOS, Diffusion(False), HOLD_NMOS, Diffusion(low=above_low), SET_NMOS,
                Diffusion()]
    p_first = [Diffusion(), OUTPUT_PMOS, Diffusion(), HOLD_PMOS, Diffusion(), HOLD_PMOS,
               Diffusion(low=snap(hold + cont + space + endcap)), RESET_PMOS, Diffusion(False), RESET_PMOS,
               Diffusion(low=snap(reset + endcap)), HOLD_PMOS, Diffusion(high=snap(pmos_top - HOLD_PMOS + over + cont))]
    p_second = [Diffusion(low=hold, high=snap(hold + cont)), HOLD_PMOS, Diffusion(False), HOLD_PMOS,
                Diffusion(high=snap(reset - space - endcap)), RESET_PMOS, Diffusion()]
    return {"n": (n_first, n_second), "p": (p_first, p_second)}


def p_lanes(rules):
    """Heights of the Metal1 lanes in the PMOS holes: zn just above the gate
    contacts, then hold_or and reset_ab above the zn contact of the narrow end
    of the first strip."""
    cont, space, endcap = rules["kit.cont_size"], rules["kit.metal1_space"], rules["kit.metal1_endcap"]
    narrow_contact = snap(rules["template.pmos_top"] - HOLD_PMOS + rules["kit.activ_over_cont"])
    hold = snap(narrow_contact + cont + endcap + space)
    return {"zn": snap(rules["template.pmos_contact_row"] + cont / 2 + endcap + space),
            "hold": hold, "reset": snap(hold + cont + space)}


def line_up(cell, parts):
    """Gate edges and the x of the output and zn risers, from the strips as
    they will be drawn."""
    rules = cell.rules
    to_poly, cont, over = rules["kit.activ_cont_to_poly"], rules["kit.cont_size"], rules["kit.activ_over_cont"]
    length = rules["template.gate_length"]
    (n_first, n_second), (p_first, p_second) = parts["n"], parts["p"]
    first_end = cell.line_up(0, n_first, p_first)
    second = snap(first_end + rules["kit.activ_space"])
    width = cell.line_up(second, n_second, p_second)
    lefts = [n_first[2 * i].gate_at for i in range(6)] + [n_second[2 * i].gate_at for i in range(3)]
    gates = [(x, snap(x + length)) for x in lefts]
    return {"gates": gates, "second": second, "width": width, "first_end": first_end,
            "co": snap(over + cont / 2), "zn": snap(gates[8][0] - to_poly - cont / 2)}


def place(cell, geometry):
    """The left edge of the true half's block, and the x of its pin and bar
    columns, which put every pin on a Metal2 track."""
    rules = cell.rules
    cont, space = rules["kit.cont_size"], rules["kit.metal1_space"]
    pad = cont / 2 + rules["kit.poly_over_cont"]
    half_pin = rules["template.pin_width"] / 2
    site = cell.site
    gates = geometry["gates"]
    near = snap(half_pin + space + cont / 2)  # pin centre to a column of another net
    apart = snap(2 * half_pin + space)  # pin centre to pin centre

    def centre(index):
        return snap((gates[index][0] + gates[index][1]) / 2)

    def tracks(low, high):
        return [snap(k * site) for k in range(math.ceil(low / site - 1e-9), math.floor(high / site + 1e-9) + 1)]

    first = snap(rules["hardening.ring_width"] + rules["kit.activ_space"])
    last = snap(cell.width / 2 - rules["hardening.drain_spacing"] / 2 - geometry["width"])
    if last < first:
        raise RuleError(f"{cell.name}: the halves need more than {SITES} sites")
    zn_gate, zn_riser = centre(0), geometry["zn"]
    for step in range(round((last - first) / cell.grid) + 1):
        left = snap(first + step * cell.grid)
        shifted = [(snap(left + a), snap(left + b)) for a, b in gates]
        found = {}
        output = tracks(site, left + zn_gate - near)
        a = tracks(shifted[1][0] + pad, shifted[1][1] - pad)
        c = tracks(max(shifted[8][0] + pad, left + zn_riser + near), shifted[8][1] - pad)
        if not (output and a and c):
            continue
        found["co"], found["a"], found["c"] = output[-1], a[0], c[0]
        b = tracks(max(shifted[2][0] + pad, found["a"] + apart), min(shifted[3][1] - pad, left + centre(4) - near))
        if not b:
            continue
        found["b"] = b[0]
        columns = {name: snap(x - left) for name, x in found.items()}
        columns["z"] = snap((geometry["first_end"] + geometry["second"]) / 2)
        return left, columns
    raise RuleError(f"{cell.name}: no place for the rail block puts all its pins on Metal2 tracks")


# RAIL BLOCK
def rail(cell, parts, geometry, columns):
    rules = cell.rules
    cont, endcap = rules["kit.cont_size"], rules["kit.metal1_endcap"]
    poly_over = rules["kit.poly_over_cont"]
    nmos_row, pmos_row = rules["template.nmos_contact_row"], rules["template.pmos_contact_row"]
    lanes = nmos_lanes(rules)
    low, high = lanes["low"], lanes["high"]
    heights = p_lanes(rules)
    (n_first, n_second), (p_first, p_second) = parts["n"], parts["p"]
    second = geometry["second"]

    nmos = [cell.strip("nmos", 0, n_first), cell.strip("nmos", second, n_second)]
    pmos = [cell.strip("pmos", 0, p_first), cell.strip("pmos", second, p_second)]
    (mn9, mn3, mn4, mn2, mn1, mn6), (mn8, mn7, mn5) = [strip.gates for strip in nmos]
    (mp9, mp5, mp6, mp1, mp2, mp4), (mp7, mp8, mp3) = [strip.gates for strip in pmos]
    co_n, vss_a, or_left, vss_b, _, zn_n_left, or_middle, vss_c, _, zn_n_right, or_right = \
        [region[2] for strip in nmos for region in strip.regions]
    co_p, vdd_a, hold_left, vdd_b, _, reset_left, zn_p_left, hold_right, _, zn_p_right, reset_right = \
        [region[2] for strip in pmos for region in strip.regions]

    def centre(gate):
        return snap((gate.left + gate.right) / 2)

    def line(x, y_low, y_high):
        cell.box("Metal1", snap(x - cont / 2), y_low, snap(x + cont / 2), y_high)

    def drop(column, lane):
        if column[1] < lane or column[3] > snap(lane + cont):
            cell.box("Metal1", column[0], min(snap(column[1] - endcap), lane), column[2],
                     max(snap(column[3] + endcap), snap(lane + cont)))

    def run(drains, lane):
        for column in drains:
            drop(column, lane)
        cell.box("Metal1", snap(drains[0][0] - endcap), lane, snap(drains[-1][2] + endcap), snap(lane + cont))

    # RAILS
    for column in (vss_a, vss_b, vss_c):
        cell.box("Metal1", column[0], 0, column[2], snap(column[3] + endcap))
    for column in (vdd_a, vdd_b):
        cell.box("Metal1", column[0], snap(column[1] - endcap), column[2], cell.height)

    # GATE COLUMNS
    # zn and the two A gates have a contact each. The pairs of B, Z and C
    # gates are joined by GatPoly bars along both contact rows, over the
    # diffusions between them, and share one column.
    n_bar = (snap(nmos_row - cont / 2 - poly_over), snap(nmos_row + cont / 2 + poly_over))
    p_bar = (snap(pmos_row - cont / 2 - poly_over), snap(pmos_row + cont / 2 + poly_over))
    gate_columns = {"zn": (mn9, mp9, centre(mn9)), "a": (mn3, mp5, columns["a"]), "a_far": (mn1, mp2, centre(mn1))}
    spans = {}
    for name, (gate_n, gate_p, x) in gate_columns.items():
        n_low = cell.contact_gate(gate_n, nmos_row, x)[1]
        p_high = cell.contact_gate(gate_p, pmos_row, x)[3]
        spans[name] = (x, snap(n_low - endcap), snap(p_high + endcap))
    for name, n_pair, p_pair in (("b", (mn4, mn2), (mp6, mp1)), ("z", (mn6, mn8), (mp4, mp7)),
                                 ("c", (mn7, mn5), (mp8, mp3))):
        x = columns[name]
        for gate in n_pair:
            cell.box("GatPoly", gate.left, gate.top, gate.right, n_bar[1])
        for gate in p_pair:
            cell.box("GatPoly", gate.left, p_bar[0], gate.right, gate.bottom)
        cell.box("GatPoly", n_pair[0].left, n_bar[0], n_pair[1].right, n_bar[1])
        cell.box("GatPoly", p_pair[0].left, p_bar[0], p_pair[1].right, p_bar[1])
        n_low = cell.gate_contact("nmos", x)[0]
        p_high = cell.gate_contact("pmos", x)[1]
        spans[name] = (x, snap(n_low - endcap), snap(p_high + endcap))
    for x, y_low, y_high in spans.values():
        line(x, y_low, y_high)

    # OUTPUT
    # The inverter's drains face each other at the outer end and join in one
    # column through the channel.
    cell.box("Metal1", co_n[0], snap(co_n[1] - endcap), co_n[2], snap(co_p[3] + endcap))

    # ZN
    # In the NMOS hole zn runs on the high lane from the inverter's gate
    # column to the drain column beside the C bar, which rises to the PMOS
    # drains and meets the zn lane above the PMOS gate contacts.
    x, y_low, _ = spans["zn"]
    line(x, high, y_low)
    for column in (zn_n_left, zn_n_right):
        drop(column, high)
    cell.box("Metal1", snap(x - cont / 2), high, zn_n_right[2], snap(high + cont))
    cell.box("Metal1", zn_n_right[0], snap(zn_n_right[1] - endcap), zn_n_right[2], snap(zn_p_right[3] + endcap))
    lane = heights["zn"]
    cell.box("Metal1", zn_p_left[0], lane, zn_p_left[2], snap(zn_p_left[3] + endcap))
    cell.box("Metal1", zn_p_left[0], lane, zn_p_right[2], snap(lane + cont))

    # INNER NODES
    run([or_left, or_middle, or_right], low)
    run([hold_left, hold_right], heights["hold"])
    run([reset_left, reset_right], heights["reset"])

    # CHANNEL
    # The output reaches the Z bar column on the low GatPoly row, and the A
    # gates meet on the high row, both under the columns between them.
    pad = cont / 2 + poly_over
    low_run = snap(rules["template.ptap_ring_top"] + rules["kit.poly_to_activ"] + pad)
    high_run = snap(rules["template.ntap_ring_bottom"] - rules["kit.poly_to_activ"] - pad)
    cell.jumper(geometry["co"], columns["z"], low_run)
    cell.jumper(spans["a"][0], spans["a_far"][0], high_run)
