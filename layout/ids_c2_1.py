from template import Diffusion, snap

SITES = 13
INPUT_NMOS, INPUT_PMOS = 1.2, 2.8
OUTPUT_NMOS, OUTPUT_PMOS = 1.0, 2.45
KEEPER = 0.3


def draw(cell):
    rules = cell.rules
    cell.frame(has_nmos=True)
    cont, cont_space = rules["kit.cont_size"], rules["kit.cont_space"]
    activ_over, poly_over = rules["kit.activ_over_cont"], rules["kit.poly_over_cont"]
    endcap, space = rules["kit.metal1_endcap"], rules["kit.metal1_space"]
    half_pin = rules["template.pin_width"] / 2
    nmos_row, pmos_row = rules["template.nmos_contact_row"], rules["template.pmos_contact_row"]
    track_b, track_a, track_q = 3 * cell.site, 4 * cell.site, 12 * cell.site

    # KEEPER ROUTES
    # Q reaches the keeper gates over the output inverter's gate on each side,
    # so the sources under that route keep their contacts clear of it.
    vss_top = snap(rules["template.nmos_bottom"] + activ_over + 2 * cont + cont_space)
    keeper_n = snap(vss_top + endcap + space + cont / 2)
    keeper_p = snap(pmos_row + cont + endcap + space)
    vdd_bottom = snap(keeper_p + cont / 2 + space + endcap)

    # DEVICES
    # The strip ends where the ring allows, which puts the A and B contacts
    # under their tracks.
    n_parts = [Diffusion(), INPUT_NMOS, Diffusion(False), INPUT_NMOS, Diffusion(), KEEPER, Diffusion(False),
               KEEPER, Diffusion(False), KEEPER, Diffusion(high=vss_top), OUTPUT_NMOS, Diffusion()]
    left = snap(cell.width - rules["hardening.ring_width"] - rules["kit.activ_space"] - cell.strip_length(n_parts))
    nmos = cell.strip("nmos", left, n_parts)
    mn2, mn1, mn4, mn5, mn6, mn3 = nmos.gates
    p_parts = [Diffusion(), INPUT_PMOS, Diffusion(False), INPUT_PMOS, Diffusion(), KEEPER,
               Diffusion(low=vdd_bottom, gate_at=mn3.left), OUTPUT_PMOS, Diffusion()]
    pmos = cell.strip("pmos", left, p_parts)
    mp2, mp1, mp4, mp3 = pmos.gates
    vss_n, _, qn_n, _, _, vss_m, q_n = [region[2] for region in nmos.regions]
    vdd_p, _, qn_p, vdd_m, q_p = [region[2] for region in pmos.regions]

    # RAILS
    for column in (vss_n, vss_m):
        cell.box("Metal1", column[0], 0, column[2], column[3] + endcap)
    for column in (vdd_p, vdd_m):
        cell.box("Metal1", column[0], column[1] - endcap, column[2], cell.height)

    # INPUTS
    for net, track, gate_n, gate_p in (("B", track_b, mn2, mp2), ("A", track_a, mn1, mp1)):
        x = snap(min(track + half_pin - cont / 2, gate_n.right - poly_over - cont / 2))
        low = cell.contact_gate(gate_n, nmos_row, x)[1]
        high = cell.contact_gate(gate_p, pmos_row, x)[3]
        cell.pin(net, track - half_pin, low - endcap, track + half_pin, high + endcap)

    # QN
    cell.box("Metal1", qn_n[0], qn_n[1] - endcap, qn_n[2], qn_p[3] + endcap)
    x = snap(mn3.left + poly_over + cont / 2)
    low = cell.contact_gate(mn3, nmos_row, x)[1]
    high = cell.contact_gate(mp3, pmos_row, x)[3]
    cell.box("Metal1", x - cont / 2, low - endcap, x + cont / 2, high + endcap)
    channel = snap((rules["template.ptap_ring_top"] + rules["template.ntap_ring_bottom"]) / 2)
    cell.box("Metal1", qn_n[0], channel - cont / 2, x + cont / 2, channel + cont / 2)

    # KEEPER
    cell.box("GatPoly", mn4.left, snap(mn4.top + rules["kit.poly_endcap"]), mn6.right,
             snap(keeper_n + cont / 2 + poly_over))
    x = snap((mn5.left + mn5.right) / 2)
    cell.gate_contact("nmos", x, keeper_n)
    cell.box("Metal1", x - cont / 2 - endcap, keeper_n - cont / 2, q_n[2], keeper_n + cont / 2)
    left_edge = cell.contact_gate(mp4, keeper_p)[0]
    cell.box("Metal1", left_edge - endcap, keeper_p - cont / 2, q_p[2], keeper_p + cont / 2)

    # OUTPUT
    cell.box("Metal1", q_n[0], q_n[1] - endcap, q_n[2], q_p[3] + endcap)
    cell.pin("Q", track_q - half_pin, q_n[1] - endcap, track_q + half_pin, q_p[3] + endcap)
