from template import Diffusion, snap

SITES = 16
PAIR1_NMOS, PAIR1_PMOS = 1.2, 2.8
PAIR2_NMOS, PAIR2_PMOS = 0.6, 1.4
BRIDGE_NMOS, BRIDGE_PMOS = 0.6, 1.4
OUTPUT_NMOS, OUTPUT_PMOS = 1.0, 2.45
LEFT = 0.6  # puts the A, Q and B gate contacts on tracks 5, 7 and 9


def draw(cell):
    rules = cell.rules
    cell.frame(has_nmos=True)
    cont, cont_space = rules["kit.cont_size"], rules["kit.cont_space"]
    activ_over, poly_over = rules["kit.activ_over_cont"], rules["kit.poly_over_cont"]
    endcap, space = rules["kit.metal1_endcap"], rules["kit.metal1_space"]
    half_pin = rules["template.pin_width"] / 2
    nmos_bottom = rules["template.nmos_bottom"]
    nmos_row, pmos_row = rules["template.nmos_contact_row"], rules["template.pmos_contact_row"]
    track_a, track_q, track_b = 5 * cell.site, 7 * cell.site, 9 * cell.site

    # LANES
    # Inner nets run in Metal1 lanes between the devices and the gate contact
    # rows. A source or drain under a lane keeps its contacts on the far side of
    # it, which leaves one or two contacts on some of them.
    vss_top = snap(nmos_bottom + activ_over + cont)
    low_lane = snap(vss_top + endcap + space)
    high_lane = snap(low_lane + cont + space)
    short_top = snap(nmos_bottom + PAIR2_NMOS - activ_over - cont)
    qn_lane = snap(pmos_row + cont / 2 + endcap + space)
    q_lane = snap(qn_lane + cont + space)
    above_qn = snap(q_lane + endcap)
    above_q = snap(q_lane + cont + space + endcap)
    output_top = snap(q_lane + 2 * cont + cont_space)
    p2_lane = snap(output_top + endcap + space)
    above_p2 = snap(p2_lane + cont + space + endcap)

    # DEVICES
    # NMOS MN3 | MN4 MN5 MN2 MN6 | MN1 under PMOS MP1 | MP2 MP5 MP4 MP6 | MP3.
    # The device of each series pair next to qn stands apart, so qn lies at both
    # outer ends and every inner node reaches its partner without a crossing.
    n_first = [Diffusion(), PAIR2_NMOS, Diffusion(low=short_top)]
    n_middle = [Diffusion(high=vss_top), PAIR2_NMOS, Diffusion(low=short_top), BRIDGE_NMOS,
                Diffusion(low=high_lane, high=snap(high_lane + cont)), PAIR1_NMOS, Diffusion(high=vss_top),
                OUTPUT_NMOS, Diffusion(high=snap(low_lane + cont - endcap))]
    n_last = [Diffusion(), PAIR1_NMOS, Diffusion()]
    p_first = [Diffusion(), PAIR1_PMOS, Diffusion(low=above_qn)]
    p_middle = [Diffusion(low=above_q), PAIR1_PMOS, Diffusion(low=above_qn), BRIDGE_PMOS, Diffusion(low=above_p2),
                PAIR2_PMOS, Diffusion(low=above_p2), OUTPUT_PMOS, Diffusion(low=q_lane, high=output_top)]
    p_last = [Diffusion(low=above_p2), PAIR2_PMOS, Diffusion()]

    gap = rules["kit.activ_space"]
    middle_left = snap(LEFT + cell.strip_length(n_first) + gap)
    last_left = snap(cell.line_up(middle_left, n_middle, p_middle) + gap)
    lefts = (LEFT, middle_left, last_left)
    nmos = [cell.strip("nmos", x, parts) for x, parts in zip(lefts, (n_first, n_middle, n_last))]
    pmos = [cell.strip("pmos", x, parts) for x, parts in zip(lefts, (p_first, p_middle, p_last))]
    (mn3,), (mn4, mn5, mn2, mn6), (mn1,) = [strip.gates for strip in nmos]
    (mp1,), (mp2, mp5, mp4, mp6), (mp3,) = [strip.gates for strip in pmos]
    qn_nl, n2_first, vss_a, n2_middle, n1_middle, vss_b, q_n, n1_last, qn_nr = \
        [region[2] for strip in nmos for region in strip.regions]
    qn_pl, p1_first, vdd_a, p1_middle, p2_middle, vdd_b, q_p, p2_last, qn_pr = \
        [region[2] for strip in pmos for region in strip.regions]

    # RAILS
    for column in (vss_a, vss_b):
        cell.box("Metal1", column[0], 0, column[2], column[3] + endcap)
    for column in (vdd_a, vdd_b):
        cell.box("Metal1", column[0], column[1] - endcap, column[2], cell.height)

    # GATE COLUMNS
    def column_x(gate, track=None):
        middle = snap((gate.left + gate.right) / 2)
        if track is None:
            return middle
        return min(max(track, snap(gate.left + poly_over + cont / 2)), snap(gate.right - poly_over - cont / 2))

    columns = {}
    for name, gate_n, gate_p, track in (("b_first", mn3, mp1, None), ("a_middle", mn4, mp2, track_a),
                                        ("q", mn5, mp5, track_q), ("b_middle", mn2, mp4, track_b),
                                        ("qn", mn6, mp6, None), ("a_last", mn1, mp3, None)):
        x = column_x(gate_n, track)
        low = cell.contact_gate(gate_n, nmos_row, x)[1]
        high = cell.contact_gate(gate_p, pmos_row, x)[3]
        columns[name] = (x, snap(low - endcap), snap(high + endcap))

    # INPUTS
    # The outer gate columns of A and B reach the middle ones on poly runs in
    # the channel, A near the PMOS ring and B near the NMOS ring.
    low_run = snap(rules["template.ptap_ring_top"] + rules["kit.poly_to_activ"] + cont / 2 + poly_over)
    high_run = snap(rules["template.ntap_ring_bottom"] - rules["kit.poly_to_activ"] - cont / 2 - poly_over)
    cell.jumper(columns["b_first"][0], columns["b_middle"][0], low_run)
    cell.jumper(columns["a_middle"][0], columns["a_last"][0], high_run)
    for name in ("b_first", "a_last", "a_middle", "b_middle"):
        x, low, high = columns[name]
        cell.box("Metal1", x - cont / 2, low, x + cont / 2, high)
    for net, name, track in (("A", "a_middle", track_a), ("B", "b_middle", track_b)):
        _, low, high = columns[name]
        cell.pin(net, track - half_pin, low, track + half_pin, high)

    # INNER NODES
    def drop(column, lane):
        if column[1] < lane or column[3] > snap(lane + cont):
            cell.box("Metal1", column[0], min(column[1] - endcap, lane), column[2], max(column[3] + endcap, lane))

    for first, last, lane in ((n2_first, n2_middle, low_lane), (n1_middle, n1_last, high_lane),
                              (p1_first, p1_middle, q_lane), (p2_middle, p2_last, p2_lane)):
        drop(first, lane)
        drop(last, lane)
        cell.box("Metal1", first[0] - endcap, lane, last[2] + endcap, snap(lane + cont))

    # QN
    for n_column, p_column in ((qn_nl, qn_pl), (qn_nr, qn_pr)):
        cell.box("Metal1", n_column[0], n_column[1] - endcap, n_column[2], p_column[3] + endcap)
    x, low, _ = columns["qn"]
    cell.box("Metal1", x - cont / 2, low, x + cont / 2, snap(qn_lane + cont))
    cell.box("Metal1", qn_pl[0], qn_lane, qn_pr[2], snap(qn_lane + cont))

    # OUTPUT
    # MP5's gate poly carries Q from its contact row up past the qn lane to a
    # second contact in the PMOS lane, which reaches MP6's drain.
    x, low, high = columns["q"]
    cell.box("Metal1", x - cont / 2, low_lane, x + cont / 2, high)
    cell.box("Metal1", x - cont / 2, low_lane, q_n[2], snap(low_lane + cont))
    drop(q_n, low_lane)
    cell.contact_gate(mp5, snap(q_lane + cont / 2), x)
    cell.box("Metal1", x - cont / 2 - endcap, q_lane, q_p[2] + endcap, snap(q_lane + cont))
    cell.box("Metal1", q_p[0] - endcap, q_lane, q_p[2] + endcap, q_p[3] + endcap)
    cell.pin("Q", track_q - half_pin, low, track_q + half_pin, high)
