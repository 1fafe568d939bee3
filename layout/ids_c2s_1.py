from template import Diffusion, snap

SITES = 16
PAIR1_NMOS, PAIR1_PMOS = 1.2, 2.8
PAIR2_NMOS, PAIR2_PMOS = 0.6, 1.4
BRIDGE_NMOS, BRIDGE_PMOS = 0.6, 1.4
OUTPUT_NMOS, OUTPUT_PMOS = 1.0, 2.45
LEFT = 0.6  # puts the A, Q and B gate contacts on tracks 5, 7 and 9
INPUTS = ("b_first", "a_last", "a_middle", "b_middle")


class CElement:
    """One symmetric C-element, its strips starting at x = left. The cell draws
    it step by step: devices(), gate_columns(), input_columns() and nodes(). It
    joins each pair of input columns itself, in between."""

    def __init__(self, cell, left):
        self.cell = cell
        rules = cell.rules
        cont, cont_space = rules["kit.cont_size"], rules["kit.cont_space"]
        activ_over = rules["kit.activ_over_cont"]
        endcap, space = rules["kit.metal1_endcap"], rules["kit.metal1_space"]
        nmos_bottom, pmos_row = rules["template.nmos_bottom"], rules["template.pmos_contact_row"]

        # LANES
        # Inner nets run in Metal1 lanes between the devices and the gate contact
        # rows. A source or drain under a lane keeps its contacts on the far side of
        # it, which leaves one or two contacts on some of them.
        vss_top = snap(nmos_bottom + activ_over + cont)
        self.low_lane = low_lane = snap(vss_top + endcap + space)
        self.high_lane = high_lane = snap(low_lane + cont + space)
        short_top = snap(nmos_bottom + PAIR2_NMOS - activ_over - cont)
        self.qn_lane = qn_lane = snap(pmos_row + cont / 2 + endcap + space)
        self.q_lane = q_lane = snap(qn_lane + cont + space)
        above_qn = snap(q_lane + endcap)
        above_q = snap(q_lane + cont + space + endcap)
        output_top = snap(q_lane + 2 * cont + cont_space)
        self.p2_lane = p2_lane = snap(output_top + endcap + space)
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
        middle_left = snap(left + cell.strip_length(n_first) + gap)
        last_left = snap(cell.line_up(middle_left, n_middle, p_middle) + gap)
        self.lefts = (left, middle_left, last_left)
        self.parts = ((n_first, n_middle, n_last), (p_first, p_middle, p_last))
        self.right = snap(last_left + cell.strip_length(n_last))

    def devices(self):
        cell = self.cell
        endcap = cell.rules["kit.metal1_endcap"]
        n_parts, p_parts = self.parts
        nmos = [cell.strip("nmos", x, parts) for x, parts in zip(self.lefts, n_parts)]
        pmos = [cell.strip("pmos", x, parts) for x, parts in zip(self.lefts, p_parts)]
        (mn3,), (mn4, mn5, mn2, mn6), (mn1,) = [strip.gates for strip in nmos]
        (mp1,), (mp2, mp5, mp4, mp6), (mp3,) = [strip.gates for strip in pmos]
        self.gates = {"b_first": mn3, "a_middle": mn4, "q": mn5, "b_middle": mn2, "qn": mn6, "a_last": mn1}
        self.pmos_gates = {"b_first": mp1, "a_middle": mp2, "q": mp5, "b_middle": mp4, "qn": mp6, "a_last": mp3}
        (self.qn_nl, self.n2_first, vss_a, self.n2_middle, self.n1_middle, vss_b, self.q_n, self.n1_last,
         self.qn_nr) = [region[2] for strip in nmos for region in strip.regions]
        (self.qn_pl, self.p1_first, vdd_a, self.p1_middle, self.p2_middle, vdd_b, self.q_p, self.p2_last,
         self.qn_pr) = [region[2] for strip in pmos for region in strip.regions]

        # RAILS
        for column in (vss_a, vss_b):
            cell.box("Metal1", column[0], 0, column[2], column[3] + endcap)
        for column in (vdd_a, vdd_b):
            cell.box("Metal1", column[0], column[1] - endcap, column[2], cell.height)

    def gate_columns(self, tracks):
        """Gate contacts in both rows, joined later on Metal1. tracks gives, by
        column name, the x that a column keeps to as far as its gate allows."""
        cell, rules = self.cell, self.cell.rules
        cont, poly_over, endcap = rules["kit.cont_size"], rules["kit.poly_over_cont"], rules["kit.metal1_endcap"]
        nmos_row, pmos_row = rules["template.nmos_contact_row"], rules["template.pmos_contact_row"]

        def column_x(gate, track=None):
            middle = snap((gate.left + gate.right) / 2)
            if track is None:
                return middle
            return min(max(track, snap(gate.left + poly_over + cont / 2)), snap(gate.right - poly_over - cont / 2))

        self.columns = {}
        for name in ("b_first", "a_middle", "q", "b_middle", "qn", "a_last"):
            gate_n, gate_p = self.gates[name], self.pmos_gates[name]
            x = column_x(gate_n, tracks.get(name))
            low = cell.contact_gate(gate_n, nmos_row, x)[1]
            high = cell.contact_gate(gate_p, pmos_row, x)[3]
            self.columns[name] = (x, snap(low - endcap), snap(high + endcap))

    def input_columns(self):
        cont = self.cell.rules["kit.cont_size"]
        for name in INPUTS:
            x, low, high = self.columns[name]
            self.cell.box("Metal1", x - cont / 2, low, x + cont / 2, high)

    def drop(self, column, lane):
        cell = self.cell
        cont, endcap = cell.rules["kit.cont_size"], cell.rules["kit.metal1_endcap"]
        if column[1] < lane or column[3] > snap(lane + cont):
            cell.box("Metal1", column[0], min(column[1] - endcap, lane), column[2], max(column[3] + endcap, lane))

    def nodes(self):
        cell = self.cell
        cont, endcap = cell.rules["kit.cont_size"], cell.rules["kit.metal1_endcap"]

        # INNER NODES
        for first, last, lane in ((self.n2_first, self.n2_middle, self.low_lane),
                                  (self.n1_middle, self.n1_last, self.high_lane),
                                  (self.p1_first, self.p1_middle, self.q_lane),
                                  (self.p2_middle, self.p2_last, self.p2_lane)):
            self.drop(first, lane)
            self.drop(last, lane)
            cell.box("Metal1", first[0] - endcap, lane, last[2] + endcap, snap(lane + cont))

        # QN
        for n_column, p_column in ((self.qn_nl, self.qn_pl), (self.qn_nr, self.qn_pr)):
            cell.box("Metal1", n_column[0], n_column[1] - endcap, n_column[2], p_column[3] + endcap)
        x, low, _ = self.columns["qn"]
        cell.box("Metal1", x - cont / 2, low, x + cont / 2, snap(self.qn_lane + cont))
        cell.box("Metal1", self.qn_pl[0], self.qn_lane, self.qn_pr[2], snap(self.qn_lane + cont))

        # OUTPUT
        # MP5's gate poly carries q from its contact row up past the qn lane to a
        # second contact in the PMOS lane, which reaches MP6's drain.
        x, low, high = self.columns["q"]
        q_n, q_p, low_lane, q_lane = self.q_n, self.q_p, self.low_lane, self.q_lane
        cell.box("Metal1", x - cont / 2, low_lane, x + cont / 2, high)
        cell.box("Metal1", x - cont / 2, low_lane, q_n[2], snap(low_lane + cont))
        self.drop(q_n, low_lane)
        cell.contact_gate(self.pmos_gates["q"], snap(q_lane + cont / 2), x)
        cell.box("Metal1", x - cont / 2 - endcap, q_lane, q_p[2] + endcap, snap(q_lane + cont))
        cell.box("Metal1", q_p[0] - endcap, q_lane, q_p[2] + endcap, q_p[3] + endcap)


def draw(cell):
    rules = cell.rules
    cell.frame(has_nmos=True)
    cont, poly_over = rules["kit.cont_size"], rules["kit.poly_over_cont"]
    half_pin = rules["template.pin_width"] / 2
    track_a, track_q, track_b = 5 * cell.site, 7 * cell.site, 9 * cell.site
    element = CElement(cell, LEFT)
    element.devices()
    element.gate_columns({"a_middle": track_a, "q": track_q, "b_middle": track_b})
    columns = element.columns

    # INPUTS
    # The outer gate columns of A and B reach the middle ones on poly runs in
    # the channel, A near the PMOS ring and B near the NMOS ring.
    low_run = snap(rules["template.ptap_ring_top"] + rules["kit.poly_to_activ"] + cont / 2 + poly_over)
    high_run = snap(rules["template.ntap_ring_bottom"] - rules["kit.poly_to_activ"] - cont / 2 - poly_over)
    cell.jumper(columns["b_first"][0], columns["b_middle"][0], low_run)
    cell.jumper(columns["a_middle"][0], columns["a_last"][0], high_run)
    element.input_columns()
    for net, name, track in (("A", "a_middle", track_a), ("B", "b_middle", track_b)):
        _, low, high = columns[name]
        cell.pin(net, track - half_pin, low, track + half_pin, high)

    element.nodes()
    _, low, high = columns["q"]
    cell.pin("Q", track_q - half_pin, low, track_q + half_pin, high)
