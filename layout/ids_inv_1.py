from template import snap

SITES = 5
NMOS_WIDTH = 1.0
PMOS_WIDTH = 2.45  # equal saturation current to the NMOS at tt, 3.3 V


def draw(cell):
    rules = cell.rules
    cell.frame(has_nmos=True)
    length = rules["template.gate_length"]
    half_pin = rules["template.pin_width"] / 2
    endcap = rules["kit.metal1_endcap"]
    track_a, track_y = 2 * cell.site, 3 * cell.site

    # Gate placed so that its contact and the drain contacts fall under the A and Y tracks
    gate = snap(track_a - rules["kit.activ_cont_to_poly"])
    nmos = cell.transistors("nmos", [gate], NMOS_WIDTH, length, [True, True])
    pmos = cell.transistors("pmos", [gate], PMOS_WIDTH, length, [True, True])

    # SOURCES TO RAILS
    source_n, source_p = nmos[0], pmos[0]
    cell.box("Metal1", source_n[0] - endcap, 0, source_n[2] + endcap, source_n[3])
    cell.box("Metal1", source_p[0] - endcap, source_p[1], source_p[2] + endcap, cell.height)

    # INPUT
    contact_x = snap(track_a + half_pin - rules["kit.cont_size"] / 2)
    low, _ = cell.gate_contact("nmos", contact_x)
    _, high = cell.gate_contact("pmos", contact_x)
    cell.pin("A", track_a - half_pin, low - endcap, track_a + half_pin, high + endcap)

    # OUTPUT
    drain_n, drain_p = nmos[1], pmos[1]
    cell.pin("Y", track_y - half_pin, drain_n[1] - endcap, track_y + half_pin, drain_p[3] + endcap)
