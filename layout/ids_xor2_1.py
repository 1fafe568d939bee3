from ids_c2s_1 import CElement
from template import Diffusion, RuleError, snap

SITES = 70
ELEMENTS = {"tf": ("A_T", "B_F"), "ft": ("A_F", "B_T"), "tt": ("A_T", "B_T"), "ff": ("A_F", "B_F")}  # (A, B) nets
HALVES = (("Y_T", "tf", "ft"), ("Y_F", "tt", "ff"))  # output, C-element on MN7/MP7, C-element on MN8/MP8
INPUTS = ("A_T", "A_F", "B_T", "B_F")
RUNS = (4, 5, 6, 7)  # Metal2 tracks of the input runs, y = 0.48k
NAND_NMOS, NAND_PMOS = 1.2, 2.45

# Extra space before each C-element, which puts a pin column of every input on
# a track in the least whole number of sites.
SHIFTS = {"tf": 0.065, "ft": 0.19, "tt": 0.0, "ff": 0.0}


def place(cell):
    """Lefts of the C-elements and the NAND2 strips of each half, and the left
    edge of the ring wall between the halves."""
    rules = cell.rules
    wall, gap = rules["hardening.ring_width"], rules["kit.activ_space"]
    margin = max(gap, rules["kit.psd_to_nactiv_pwell"] + rules["kit.psd_over_pactiv_pwell"],
                 rules["kit.psd_over_pactiv_nwell"] + rules["kit.psd_to_nactiv_nwell"])
    cont, over, to_poly = rules["kit.cont_size"], rules["kit.activ_over_cont"], rules["kit.activ_cont_to_poly"]

    # MN7's gate reaches the qn column of the C-element on its left on a poly
    # run in the NMOS contact row. Its contact sits past that C-element's last
    # gate, and the NAND2's own drain column keeps Metal1 space from it.
    poly_contact = rules["kit.poly_space"] + rules["kit.poly_over_cont"] + cont
    clearance = max(gap, poly_contact + rules["kit.metal1_space"] - over - (over + cont + to_poly))

    vss_top = snap(rules["template.nmos_bottom"] + over + cont)
    elements, nands, walls = {}, {}, []
    x = snap(wall + margin)
    for index, (output, first, second) in enumerate(HALVES):
        left = snap(x + SHIFTS[first])
        if index:
            left = snap(left + rules["hardening.drain_spacing"])
            walls.append(snap((x + left - wall) / 2))
        elements[first] = CElement(cell, left)
        nand_left = snap(elements[first].right + clearance)
        n_parts = [Diffusion(), NAND_NMOS, Diffusion(False), NAND_NMOS, Diffusion(high=vss_top)]
        p_parts = [Diffusion(), NAND_PMOS, Diffusion(), NAND_PMOS, Diffusion()]
        right = cell.line_up(nand_left, n_parts, p_parts)
        nands[output] = (nand_left, n_parts, p_parts)
        elements[second] = CElement(cell, snap(right + gap + SHIFTS[second]))
        x = elements[second].right
    if snap(x + margin + wall) > cell.width:
        raise RuleError(f"{cell.name}: the devices end at x = {x:g}, past the ring of a {cell.width:g} um cell")
    return elements, nands, walls


def pin_track(cell, gate):
    """The track nearest a gate's middle, if a pin on it covers a contact on the
    gate, with its room to spare; else None."""
    rules = cell.rules
    cont, poly_over = rules["kit.cont_size"], rules["kit.poly_over_cont"]
    reach = rules["template.pin_width"] / 2 - cont / 2
    low = gate.left + poly_over + cont / 2 - reach
    high = gate.right - poly_over - cont / 2 + reach
    track = snap(round((gate.left + gate.right) / 2 / cell.site) * cell.site)
    if low - 1e-9 <= track <= high + 1e-9:
        return track, min(track - low, high - track)
    return None


def draw(cell):
    rules = cell.rules
    cont, endcap = rules["kit.cont_size"], rules["kit.metal1_endcap"]
    poly_over, space = rules["kit.poly_over_cont"], rules["kit.metal1_space"]
    half_pin = rules["template.pin_width"] / 2
    nmos_row, pmos_row = rules["template.nmos_contact_row"], rules["template.pmos_contact_row"]
    elements, nands, walls = place(cell)
    cell.frame(has_nmos=True, walls=walls)

    # DEVICES
    strips = {}
    for output, first, second in HALVES:
        elements[first].devices()
        nand_left, n_parts, p_parts = nands[output]
        strips[output] = (cell.strip("nmos", nand_left, n_parts), cell.strip("pmos", nand_left, p_parts))
        elements[second].devices()

    # PINS OF THE INPUTS
    # Each input takes its pin on the middle gate column of whichever of its
    # C-elements has that gate under a track.
    columns = {net: [] for net in INPUTS}
    for name, (a, b) in ELEMENTS.items():
        columns[a] += [(name, "a_middle"), (name, "a_last")]
        columns[b] += [(name, "b_first"), (name, "b_middle")]
    pins, tracks = {}, {name: {} for name in ELEMENTS}
    for net in INPUTS:
        found = [(fit[1], fit[0], name, column) for name, column in columns[net] if column.endswith("middle")
                 and (fit := pin_track(cell, elements[name].gates[column]))]
        if not found:
            raise RuleError(f"{cell.name}: no middle gate column of {net} lies under a track")
        _, track, name, column = max(found)
        pins[net] = (name, column, track)
        tracks[name][column] = track

    for name, element in elements.items():
        element.gate_columns(tracks[name])
        element.input_columns()
        element.nodes()

    # NAND2
    # MN7 takes qn from the C-element on its left on a poly run in the NMOS
    # contact row, under the Y column. The other gates reach their qn columns on
    # Metal1 in the contact rows.
    channel = (rules["template.ptap_ring_top"] + rules["template.ntap_ring_bottom"]) / 2
    jog = (snap(channel - cont / 2), snap(channel + cont / 2))
    for output, first, second in HALVES:
        left, right = elements[first], elements[second]
        nmos, pmos = strips[output]
        (mn7, mn8), (mp7, mp8) = nmos.gates, pmos.gates
        y_n, _, vss = [region[2] for region in nmos.regions]
        vdd_left, y_p, vdd_right = [region[2] for region in pmos.regions]
        cell.box("Metal1", vss[0], 0, vss[2], vss[3] + endcap)
        for column in (vdd_left, vdd_right):
            cell.box("Metal1", column[0], column[1] - endcap, column[2], cell.height)

        pad = snap(left.gates["a_last"].right + rules["kit.poly_space"])
        contact = snap(pad + poly_over)
        cell.box("GatPoly", pad, snap(nmos_row - cont / 2 - poly_over), mn7.right, snap(nmos_row + cont / 2 + poly_over))
        cell.box("Cont", contact, snap(nmos_row - cont / 2), snap(contact + cont), snap(nmos_row + cont / 2))
        cell.box("Metal1", left.qn_nr[0], snap(nmos_row - cont / 2 - endcap), snap(contact + cont),
                 snap(nmos_row + cont / 2 + endcap))
        x0, low, x1, high = cell.contact_gate(mn8, nmos_row)
        cell.box("Metal1", snap(x0 - endcap), low, right.qn_nl[2], high)
        x0, low, x1, high = cell.contact_gate(mp7, pmos_row)
        cell.box("Metal1", left.qn_pr[0], low, snap(x1 + endcap), high)
        x0, low, x1, high = cell.contact_gate(mp8, pmos_row)
        cell.box("Metal1", snap(x0 - endcap), low, right.qn_pl[2], high)

        # Y leaves the NMOS at the strip's end and the PMOS between its gates,
        # and its pin lies over the PMOS drain, clear of the Metal2 runs.
        cell.box("Metal1", y_n[0], snap(y_n[1] - endcap), y_n[2], jog[1])
        cell.box("Metal1", y_n[0], jog[0], y_p[2], jog[1])
        cell.box("Metal1", y_p[0], jog[0], y_p[2], snap(y_p[3] + endcap))
        middle = (y_p[0] + y_p[2]) / 2
        track = snap(round(middle / cell.site) * cell.site)
        if abs(track - middle) >= half_pin + cont / 2:
            raise RuleError(f"{cell.name}: no track reaches the {output} drain column at x = {middle:g}")
        cell.pin(output, snap(track - half_pin), snap(pmos_row + cont / 2 + space), snap(track + half_pin),
                 snap(y_p[3] + endcap))

    # INPUT RUNS
    # Each input joins its four gate columns on a Metal2 run of its own. Via1
    # lands on a Metal1 pad on the column, or on the pin.
    via, via_space = rules["kit.via1_size"], rules["kit.via1_space"]
    side_1, end_1 = rules["kit.metal1_over_via1_side"], rules["kit.metal1_over_via1"]
    side_2, end_2 = rules["kit.metal2_over_via1_side"], rules["kit.metal2_over_via1"]
    run_width = max(rules["kit.metal2_width"], snap(via + 2 * side_2))
    if cell.site - run_width < rules["kit.metal2_space"]:
        raise RuleError(f"{cell.name}: Metal2 runs on neighbouring tracks break Mn.b")
    for net, track in zip(INPUTS, RUNS):
        y = snap(track * cell.site)
        xs = []
        for name, column in columns[net]:
            x, low, high = elements[name].columns[column]
            if pins[net][:2] == (name, column):
                x = pins[net][2]
                cell.pin(net, snap(x - half_pin), min(low, snap(y - via / 2 - end_1)), snap(x + half_pin), high)
            else:
                cell.box("Metal1", snap(x - via / 2 - side_1), snap(y - via / 2 - end_1), snap(x + via / 2 + side_1),
                         snap(y + via / 2 + end_1))
            cell.box("Via1", snap(x - via / 2), snap(y - via / 2), snap(x + via / 2), snap(y + via / 2))
            xs.append(x)
        xs.sort()
        if min(b - a for a, b in zip(xs, xs[1:])) < via + via_space:
            raise RuleError(f"{cell.name}: the Via1 of {net} lie closer than V1.b")
        cell.box("Metal2", snap(xs[0] - via / 2 - end_2), snap(y - run_width / 2), snap(xs[-1] + via / 2 + end_2),
                 snap(y + run_width / 2))
