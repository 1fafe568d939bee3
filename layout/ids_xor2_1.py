import klayout.db as db

from template import Diffusion, RuleError, nmos_lanes, snap

SITES = 68
PAIR1_NMOS, PAIR1_PMOS = 1.2, 2.8
PAIR2_NMOS, PAIR2_PMOS = 0.6, 1.4
BRIDGE_NMOS, BRIDGE_PMOS = 0.6, 1.4
OUTPUT_NMOS, OUTPUT_PMOS = 1.0, 2.45
NAND_NMOS, NAND_PMOS = 1.2, 2.45

# INPUT NETS
# The (A, B) nets of each C-element, and the (outer, inner) C-elements of each
# half. The outer one shares its block with the NAND2, the inner one stands
# next to the divider.
INPUTS = {"tf": ("A_T", "B_F"), "ft": ("A_F", "B_T"), "tt": ("A_T", "B_T"), "ff": ("A_F", "B_F")}
HALVES = {"Y_T": ("ft", "tf"), "Y_F": ("ff", "tt")}

# PINS
# The input pins stand on these columns of the true half, which bring the
# blocks to Metal2 tracks with the least slack.
PINS = (("ft", "a2"), ("ft", "b"), ("tf", "a2"), ("tf", "b"))
PIN_SLACK = 0.13  # a pin this far from its column still covers half of it
OUTPUT_SLACK = 0.1  # room left by the NAND2 gate contacts at the outer ends of their gates


def draw(cell):
    rules = cell.rules
    cont, endcap, space = rules["kit.cont_size"], rules["kit.metal1_endcap"], rules["kit.metal1_space"]
    activ_space, half_pin = rules["kit.activ_space"], rules["template.pin_width"] / 2
    nmos_row, pmos_row = rules["template.nmos_contact_row"], rules["template.pmos_contact_row"]
    pad = cont / 2 + rules["kit.poly_over_cont"]
    margin = snap(rules["hardening.ring_width"] + activ_space)
    outer_t, inner_t = HALVES["Y_T"]
    outer_f, inner_f = HALVES["Y_F"]
    check_inputs()

    # PLACEMENT
    # The true half is the outer C-element with the NAND2 (mirrored), then the
    # inner C-element. The false half mirrors it about the divider. Each block
    # moves right until its pin columns meet Metal2 tracks.
    with cell.drawn_in("c_element"):
        plain, plain_columns = c_element(cell)
    with cell.drawn_in("c_nand"):
        combined, combined_columns = c_element(cell, nand=True)
    places = {}

    def off_track(x):
        return abs(x - round(x / cell.site) * cell.site)

    def place(name, left, mirrored):
        source, width, columns = ("c_nand", combined, combined_columns) if name in (outer_t, outer_f) \
            else ("c_element", plain, plain_columns)
        pins = [(columns[column], PIN_SLACK) for block, column in PINS if block == name]
        if source == "c_nand":
            pins.append((columns["y"], OUTPUT_SLACK))

        def at(x, shift=0):
            return snap(left + shift + width - x) if mirrored else snap(left + shift + x)
        steps = range(round(cell.site / cell.grid))
        shift = next((snap(step * cell.grid) for step in steps
                      if all(off_track(at(x, step * cell.grid)) <= slack + 1e-9 for x, slack in pins)), None)
        if shift is None:
            raise RuleError(f"{cell.name}: no place for {name} puts all its pins on Metal2 tracks")
        left = snap(left + shift)
        places[name] = {column: at(x) for column, x in columns.items()} | {
            "source": source, "left": left, "width": width, "right": snap(left + width), "mirrored": mirrored}

    place(outer_t, margin, True)
    place(inner_t, snap(places[outer_t]["right"] + activ_space), False)
    gap = gap_geometry(cell, places[inner_t])
    place(inner_f, gap["right_edge"], True)
    place(outer_f, snap(places[inner_f]["right"] + activ_space), False)
    needed = snap(places[outer_f]["right"] + margin)
    if needed > cell.width:
        raise RuleError(f"{cell.name}: the blocks need {needed:.2f} um, more than {SITES} sites")

    cell.frame(has_nmos=True, dividers=(gap["divider"],))
    for box in cell.psd_pmos:
        cell.box("pSD", *box)
    for where in places.values():
        child = cell.layout.cell(where["source"])
        shift = cell.um(where["left"] + where["width"] if where["mirrored"] else where["left"])
        trans = db.Trans(db.Trans.M90 if where["mirrored"] else db.Trans.R0, db.Vector(shift, 0))
        cell.top.insert(db.CellInstArray(child.cell_index(), trans))
    cell.top.flatten(True)

    # OUTPUTS
    # The inner C-element's qn column meets the NAND2 gate column beside it
    # on Metal1 in the channel.
    channel = snap((rules["template.ptap_ring_top"] + rules["template.ntap_ring_bottom"]) / 2)
    for inner, outer in ((inner_t, outer_t), (inner_f, outer_f)):
        ends = sorted((places[inner]["qn"], places[outer]["far"]))
        cell.box("Metal1", ends[0] - cont / 2, channel - cont / 2, ends[1] + cont / 2, channel + cont / 2)

    # INPUT ROWS
    # The inputs that pass a C-element run on the two GatPoly rows of the
    # channel: the outer A input on the high row, the B inputs on the low one.
    low_run = snap(rules["template.ptap_ring_top"] + rules["kit.poly_to_activ"] + pad)
    high_run = snap(rules["template.ntap_ring_bottom"] - rules["kit.poly_to_activ"] - pad)
    cell.jumper(places[outer_t]["a1"], places[outer_f]["a1"], high_run)
    cell.jumper(places[outer_t]["b"], gap["descent"], low_run)
    cell.jumper(gap["rise"], places[outer_f]["b"], low_run)

    # GAP
    # The inner C-elements share their A input over the divider. Their B
    # inputs leave on the high NMOS lane, under the gate contacts, and cross
    # each other on a GatPoly jumper beside the divider.
    lanes = nmos_lanes(rules)
    low, high = lanes["low"], lanes["high"]
    row_top = snap(low_run + cont / 2 + endcap)
    a_row = snap(row_top + space)
    cell.box("Metal1", places[inner_t]["a2"] - cont / 2, a_row, places[inner_f]["a2"] + cont / 2, snap(a_row + cont))

    b_inner, b_mirror = places[inner_t]["b"], places[inner_f]["b"]
    first, rise, descent, turn = gap["first"], gap["rise"], gap["descent"], gap["turn"]
    cell.box("Metal1", b_inner - cont / 2, high, b_inner + cont / 2, nmos_row)
    cell.box("Metal1", b_inner - cont / 2, high, first + cont / 2 + endcap, snap(high + cont))
    cell.jumper(first, rise, snap(high + cont / 2))
    cell.box("Metal1", rise - cont / 2 - endcap, high, rise + cont / 2 + endcap, snap(high + cont))
    cell.box("Metal1", rise - cont / 2, high, rise + cont / 2, row_top)

    cell.box("Metal1", descent - cont / 2, low, descent + cont / 2, row_top)
    cell.box("Metal1", descent - cont / 2, low, turn + cont / 2, snap(low + cont))
    cell.box("Metal1", turn - cont / 2, low, turn + cont / 2, snap(high + cont))
    cell.box("Metal1", turn - cont / 2, high, b_mirror + cont / 2, snap(high + cont))
    cell.box("Metal1", b_mirror - cont / 2, high, b_mirror + cont / 2, nmos_row)

    # PINS
    # Pins stand in the channel, clear of the diffusion contacts above and
    # below the gate columns.
    pin_low = snap(nmos_row + cont / 2 + endcap + space)
    pin_high = snap(pmos_row - cont / 2 - endcap - space)
    pins = [(INPUTS[block][1 if column == "b" else 0], places[block][column]) for block, column in PINS]
    pins += [(output, places[HALVES[output][0]]["y"]) for output in HALVES]
    for net, x in pins:
        track = snap(round(x / cell.site) * cell.site)
        cell.pin(net, track - half_pin, pin_low, track + half_pin, pin_high)


def check_inputs():
    """The routing shares each input between the two halves along fixed paths:
    the A input of both inner C-elements over the divider, the A input of both
    outer ones on the high row, and each inner B input with the outer
    C-element of the other half."""
    outer_t, inner_t = HALVES["Y_T"]
    outer_f, inner_f = HALVES["Y_F"]
    if INPUTS[inner_t][0] != INPUTS[inner_f][0] or INPUTS[outer_t][0] != INPUTS[outer_f][0] \
            or INPUTS[inner_t][1] != INPUTS[outer_f][1] or INPUTS[inner_f][1] != INPUTS[outer_t][1]:
        raise RuleError("ids_xor2_1: the inputs of INPUTS do not fit the routing between the halves")


# BLOCKS
def c_element(cell, nand=False):
    """One symmetric C-element, qn towards the left and the inputs towards the
    right, with columns qn, q, A, B and A through the channel. With nand, the
    output NAND2 stands on its left and shares VSS and VDD with the
    C-element's inverter. Returns the width and the x of each column."""
    rules = cell.rules
    cont, space, endcap = rules["kit.cont_size"], rules["kit.metal1_space"], rules["kit.metal1_endcap"]
    over, poly_over = rules["kit.activ_over_cont"], rules["kit.poly_over_cont"]
    nmos_row, pmos_row = rules["template.nmos_contact_row"], rules["template.pmos_contact_row"]
    nmos_bottom, pmos_top = rules["template.nmos_bottom"], rules["template.pmos_top"]
    lanes = nmos_lanes(rules)
    vss_top, bottom, low, high, top = (lanes[k] for k in ("vss_top", "bottom", "low", "high", "top"))

    # LANES
    # NMOS: qn on a bottom lane below the diffusion contacts, q and n2 on the
    # low lane, n1 along the gate contact row where no gate has its contact.
    # PMOS: the A link just above the gate contacts, then p1, q (to MP5's
    # gate, contacted below its Activ), p2 and qn.
    above_bottom = snap(bottom + cont + space + endcap)
    on_low = snap(nmos_bottom + BRIDGE_NMOS - over - cont)
    above_low = snap(low + cont + space + endcap)
    bridge_row = snap(nmos_bottom + BRIDGE_NMOS + rules["kit.poly_cont_to_activ"] + cont / 2)
    link = snap(pmos_row + cont / 2 + endcap + space)
    p1_lane = snap(link + cont + space)
    bridge_bottom = snap(pmos_top - BRIDGE_PMOS)
    q_lane = snap(bridge_bottom - rules["kit.poly_cont_to_activ"] - cont)
    p2_lane = snap(bridge_bottom + over)
    qn_lane = snap(p2_lane + cont + space)
    if snap(q_lane + cont + space) > p2_lane:
        raise RuleError(f"{cell.name}: no room between the q and p2 lanes")

    def one(y):
        return Diffusion(low=y, high=snap(y + cont))

    # DEVICES
    # NMOS MN6 | MN1 MN5 MN3 | MN2 MN4 under PMOS MP6 | MP3 MP5 MP1 | MP4 MP2.
    n_parts = [[Diffusion(high=vss_top), OUTPUT_NMOS, Diffusion(low=above_bottom)],
               [Diffusion(high=vss_top), PAIR1_NMOS, one(above_low), BRIDGE_NMOS, one(on_low), PAIR2_NMOS,
                Diffusion(high=vss_top)],
               [one(above_low), PAIR1_NMOS, Diffusion(high=vss_top), PAIR2_NMOS, one(on_low)]]
    p_parts = [[Diffusion(), OUTPUT_PMOS, one(q_lane)],
               [one(qn_lane), PAIR2_PMOS, one(p2_lane), BRIDGE_PMOS,
                Diffusion(low=p1_lane, high=snap(p1_lane + 2 * cont + space)), PAIR1_PMOS, one(qn_lane)],
               [one(p2_lane), PAIR2_PMOS, Diffusion(low=snap(p1_lane + cont + space + endcap)), PAIR1_PMOS,
                Diffusion(low=p1_lane)]]
    if nand:
        n_parts[0][:1] = [Diffusion(), NAND_NMOS, Diffusion(False), NAND_NMOS, Diffusion(high=vss_top)]
        p_parts[0][:1] = [Diffusion(), NAND_PMOS, Diffusion(), NAND_PMOS, Diffusion()]
    left = 0
    nmos, pmos = [], []
    for n, p in zip(n_parts, p_parts):
        right = cell.line_up(left, n, p)
        nmos.append(cell.strip("nmos", left, n))
        pmos.append(cell.strip("pmos", left, p))
        left = snap(right + rules["kit.activ_space"])
    width = snap(right)
    columns = {}
    if nand:
        columns = nand2(cell, nmos[0], pmos[0])
        for strip in (nmos[0], pmos[0]):
            strip.gates[:2], strip.regions[:2] = [], []
    (mn6,), (mn1, mn5, mn3), (mn2, mn4) = [strip.gates for strip in nmos]
    (mp6,), (mp3, mp5, mp1), (mp4, mp2) = [strip.gates for strip in pmos]
    vss_a, q_n, qn_na, n1_a, n2_a, qn_nb, n1_b, vss_b, n2_b = \
        [region[2] for strip in nmos for region in strip.regions]
    vdd_a, q_p, qn_pa, p2_a, p1_a, qn_pb, p2_b, vdd_b, p1_b = \
        [region[2] for strip in pmos for region in strip.regions]

    def centre(gate):
        return snap((gate.left + gate.right) / 2)

    def line(x, y_low, y_high):
        cell.box("Metal1", x - cont / 2, y_low, x + cont / 2, y_high)

    def run(x_left, x_right, y):
        cell.box("Metal1", x_left, y, x_right, snap(y + cont))

    # RAILS
    for column in (vss_a, vss_b):
        cell.box("Metal1", column[0], 0, column[2], column[3] + endcap)
    for column in (vdd_a, vdd_b):
        cell.box("Metal1", column[0], column[1] - endcap, column[2], cell.height)

    # GATE COLUMNS
    for name, gate_n, gate_p in (("qn", mn6, mp6), ("a1", mn1, mp3), ("b", mn2, mp4), ("a2", mn4, mp2)):
        x = centre(gate_n)
        n_low = cell.contact_gate(gate_n, nmos_row, x)[1]
        p_high = cell.contact_gate(gate_p, pmos_row, x)[3]
        line(x, snap(n_low - endcap), snap(p_high + endcap))
        columns[name] = x

    # B BARS
    # Both B gates of each type share one contact: GatPoly joins them along the
    # gate contact row, over the diffusions between them.
    n_bar = (snap(nmos_row - cont / 2 - poly_over), snap(nmos_row + cont / 2 + poly_over))
    p_bar = (snap(pmos_row - cont / 2 - poly_over), snap(pmos_row + cont / 2 + poly_over))
    cell.box("GatPoly", mn3.left, mn3.top, mn3.right, n_bar[1])
    cell.box("GatPoly", mn3.left, n_bar[0], mn2.right, n_bar[1])
    cell.box("GatPoly", mp1.left, p_bar[0], mp1.right, mp1.bottom)
    cell.box("GatPoly", mp1.left, p_bar[0], mp4.right, p_bar[1])

    # QN
    line(columns["qn"], bottom, nmos_row)
    cell.box("Metal1", columns["qn"] - cont / 2, bottom, qn_nb[2], snap(bottom + cont))
    for column in (qn_na, qn_nb):
        cell.box("Metal1", column[0], bottom, column[2], column[3] + endcap)
    line(columns["qn"], pmos_row, snap(qn_lane + cont))
    run(columns["qn"] - cont / 2, qn_pb[2] + endcap, qn_lane)

    # Q
    # The drain column of MN6 and MP6 carries q through the channel. MN5 and
    # MP5 take it on lanes to gate contacts next to their Activ.
    q_x = snap((q_n[0] + q_n[2]) / 2)
    line(q_x, snap(q_n[1] - endcap), snap(q_lane + cont))
    bridge = centre(mn5)
    cell.contact_gate(mn5, bridge_row, bridge)
    run(q_x - cont / 2, bridge + cont / 2, low)
    line(bridge, low, snap(bridge_row + cont / 2 + endcap))
    cell.contact_gate(mp5, snap(q_lane + cont / 2), centre(mp5))
    run(q_x - cont / 2 - endcap, centre(mp5) + cont / 2 + endcap, q_lane)

    # INNER NODES
    for column in (n2_a, n2_b):
        cell.box("Metal1", column[0], column[1] - endcap, column[2], snap(low + cont))
    run(n2_a[0], n2_b[2], low)
    for column in (n1_a, n1_b):
        cell.box("Metal1", column[0], column[1] - endcap, column[2], snap(top + cont))
    run(n1_a[0], n1_b[2], top)
    cell.box("Metal1", p1_a[0] - endcap, p1_a[1], p1_a[2] + endcap, p1_a[3])
    cell.box("Metal1", p1_b[0] - endcap, p1_b[1], p1_b[2] + endcap, p1_b[3] + endcap)
    run(p1_a[0] - endcap, p1_b[2] + endcap, p1_lane)
    run(p2_a[0] - endcap, p2_b[2] + endcap, p2_lane)

    # A LINK
    for name in ("a1", "a2"):
        line(columns[name], pmos_row, snap(link + cont))
    run(columns["a1"] - cont / 2, columns["a2"] + cont / 2, link)

    columns["q"] = q_x
    if nand:
        channel = snap((rules["template.ptap_ring_top"] + rules["template.ntap_ring_bottom"]) / 2)
        cell.box("Metal1", columns["near"] - cont / 2, channel - cont / 2, columns["qn"] + cont / 2, channel + cont / 2)
    return width, columns


def nand2(cell, nmos, pmos):
    """Columns and wiring of the NAND2 at the left of the first strips: its
    output diffusion at the NMOS end, its VSS and VDD shared on the right."""
    rules = cell.rules
    cont, endcap = rules["kit.cont_size"], rules["kit.metal1_endcap"]
    nmos_row, pmos_row = rules["template.nmos_contact_row"], rules["template.pmos_contact_row"]
    low = nmos_lanes(rules)["low"]
    y_n = nmos.regions[0][2]
    vdd, y_p = [region[2] for region in pmos.regions[:2]]

    cell.box("Metal1", vdd[0], vdd[1] - endcap, vdd[2], cell.height)

    # GATE COLUMNS
    # The gate contacts sit at the outer ends of their gates, which leaves the
    # output pin room to move to a Metal2 track.
    columns = {}
    offset = snap(rules["template.gate_length"] / 2 - cont / 2 - rules["kit.poly_over_cont"])
    for name, gate_n, gate_p, side in zip(("far", "near"), nmos.gates, pmos.gates, (-1, 1)):
        x = snap((gate_n.left + gate_n.right) / 2 + side * offset)
        n_low = cell.contact_gate(gate_n, nmos_row, x)[1]
        p_high = cell.contact_gate(gate_p, pmos_row, x)[3]
        cell.box("Metal1", x - cont / 2, n_low - endcap, x + cont / 2, p_high + endcap)
        columns[name] = x

    # OUTPUT
    # The NMOS output drain lies at the left end. A low lane under the gate
    # contact brings it to the middle, where the output column rises between
    # the gate columns to the PMOS drain.
    y = snap((y_p[0] + y_p[2]) / 2)
    cell.box("Metal1", y_n[0], y_n[1] - endcap, y_n[2], y_n[3] + endcap)
    cell.box("Metal1", y_n[0], low, y + cont / 2, snap(low + cont))
    cell.box("Metal1", y - cont / 2, low, y + cont / 2, y_p[3] + endcap)
    columns["y"] = y
    return columns


def gap_geometry(cell, inner):
    """x positions of the crossing beside the divider: the jumper's ends
    (first and rise), where the other B input comes down from the low row
    (descent) and turns up to the high lane (turn), the divider and the left
    edge of the mirrored C-element."""
    rules = cell.rules
    cont, endcap, space = rules["kit.cont_size"], rules["kit.metal1_endcap"], rules["kit.metal1_space"]
    pad = cont / 2 + rules["kit.poly_over_cont"]
    edge = inner["right"]
    a_gate_right = snap(inner["a2"] + rules["template.gate_length"] / 2)
    first = snap(max(a_gate_right + rules["kit.poly_space"] + pad, edge))
    metal = snap(cont + endcap + space)
    descent = snap(first + metal)
    rise = snap(descent + max(2 * pad + rules["kit.poly_space"], metal))
    divider = snap(rise + max(pad + rules["kit.poly_to_activ"], cont / 2 + rules["kit.poly_cont_to_activ"]))
    turn = snap(rise + metal)
    right_edge = snap(max(edge + rules["hardening.drain_spacing"],
                          divider + rules["hardening.ring_width"] + rules["kit.activ_space"],
                          turn + cont / 2 + space - rules["kit.activ_over_cont"]))
    return {"first": first, "descent": descent, "rise": rise, "turn": turn, "divider": divider,
            "right_edge": right_edge}
