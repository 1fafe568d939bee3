import csv
import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches" / "spacing"), str(ROOT / "tests" / "cases")]
import node_spacing  # noqa: E402
import spacing_cases  # noqa: E402
from node_spacing import SpacingError  # noqa: E402
from template import Rules  # noqa: E402

SCRIPT = [sys.executable, str(ROOT / "benches" / "spacing" / "node_spacing.py")]
GDS, NETLIST = ROOT / "build" / "gds", ROOT / "build" / "netlist"
RULES = Rules()
LENGTH = 0.45


def run(*arguments):
    return subprocess.run([*SCRIPT, *map(str, arguments)], capture_output=True, text=True)


def series(folder, n1_width, n2_width, labels=True, netlist=spacing_cases.SERIES_NETLIST):
    return spacing_cases.write(spacing_cases.series(n1_width, n2_width, labels), netlist, folder, "spacing_series")


# HAND-DRAWN CASE
# Both orders of n1 and n2 widths, so that Q's nearest VSS lies once left and
# once right of it.
@pytest.mark.parametrize("n1_width, n2_width", [(0.3, 0.6), (0.6, 0.3)])
def test_series_case(tmp_path, n1_width, n2_width):
    gds, netlist = series(tmp_path, n1_width, n2_width)
    extraction, rows = node_spacing.struck_pairs(gds, netlist)

    # x of the right edges of n1, Q and n2 in the first strip, and the Y strip's corner
    n1_right = spacing_cases.STRIP_LEFT + 0.5 + LENGTH + n1_width
    q_right = n1_right + LENGTH + 0.5
    n2_right = q_right + LENGTH + n2_width
    y_left, y_bottom = spacing_cases.DIAGONAL_STRIP
    rise = y_bottom - 1.8
    expected = {
        ("n1", "n2"): LENGTH + 0.5 + LENGTH,
        ("n1", "Q"): LENGTH,
        ("n1", "Y"): math.hypot(y_left - n1_right, rise),
        ("n2", "Q"): LENGTH,
        ("n2", "Y"): math.hypot(y_left - n2_right, rise),
        ("Q", "Y"): math.hypot(y_left - q_right, rise),
    }
    assert [row[:2] for row in rows] == list(expected)
    for first, second, distance in rows:
        assert distance == pytest.approx(expected[first, second], abs=0.001)

    rows = node_spacing.node_pairs(extraction, ["VSS", "Q"])
    assert rows == [("Q", "VSS", pytest.approx(2 * LENGTH + min(n1_width, n2_width), abs=1e-6))]


def test_real_c2_distances_from_the_rule_table():
    # n1 lies between MN2 and MN1, k1 between MN4 and MN5 on the same NMOS strip,
    # with qn's contacted step region (1.2 um to 0.3 um) between MN1 and MN4.
    # p1 lies between MP2 and MP1 right above n1, both strips starting at the
    # same x with equal first regions.
    step = (RULES["kit.activ_cont_to_poly"] + RULES["kit.cont_size"]
            + RULES["kit.activ_over_cont"] + RULES["kit.poly_to_activ"])
    n1_k1 = 2 * RULES["template.gate_length"] + step
    n1_p1 = (RULES["template.pmos_top"] - RULES["template.pmos_widest"]
             - RULES["template.nmos_bottom"] - RULES["template.nmos_widest"])
    assert (n1_k1, n1_p1) == pytest.approx((1.31, 2.82))

    _, rows = node_spacing.struck_pairs(GDS / "ids_c2_1.gds", NETLIST / "ids_c2_1.spice")
    found = {row[:2]: row[2] for row in rows}
    assert len(rows) == 15
    assert found["k1", "n1"] == pytest.approx(n1_k1, abs=1e-6)
    assert found["n1", "p1"] == pytest.approx(n1_p1, abs=1e-6)


def test_command_writes_the_table(tmp_path):
    table = tmp_path / "ids_c2s_1.csv"
    result = run(GDS / "ids_c2s_1.gds", NETLIST / "ids_c2s_1.spice", "--csv", table)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("| node | node | distance (um) |")
    rows = list(csv.DictReader(table.open()))
    assert len(rows) == 15 and {row["cell"] for row in rows} == {"ids_c2s_1"}
    assert {row["first_node"] for row in rows} | {row["second_node"] for row in rows} == \
        {"n1", "n2", "p1", "p2", "Q", "qn"}
    assert {(row["first_node"], row["second_node"]): row["distance_um"] for row in rows}["p2", "Q"] == "0.21"


# DUAL RAIL
@pytest.mark.parametrize("distance", [2.00, 1.99])
@pytest.mark.parametrize("true_left", [True, False])
def test_dual_rail_halves(tmp_path, distance, true_left):
    drawing = spacing_cases.dual(distance, true_left)
    gds, netlist = spacing_cases.write(drawing, spacing_cases.dual_netlist(), tmp_path, "spacing_dual")
    result = node_spacing.dual_rail(gds, netlist)

    assert result.least[2] == pytest.approx(distance, abs=1e-6)
    assert result.least[:2] == (("Y_T", "VDD") if true_left else ("VDD", "Y_F"))
    assert result.met == (distance >= 2.0)
    # The Y drains lie one gate and one source region further apart.
    source = (spacing_cases.strip_width() - LENGTH) / 2
    outputs = {row[:2]: row[2] for row in result.rows}[("Y_T", "Y_F")]
    assert outputs == pytest.approx(distance + LENGTH + source, abs=1e-6)


def test_dual_rail_without_output_labels_fails():
    with pytest.raises(SpacingError, match=r"ids_c2_1: no half carries an output label"):
        node_spacing.dual_rail(GDS / "ids_c2_1.gds", NETLIST / "ids_c2_1.spice")


def test_dual_rail_half_without_label_fails(tmp_path):
    drawing = spacing_cases.dual(2.0, second_suffix="")
    gds, netlist = spacing_cases.write(drawing, spacing_cases.dual_netlist(("T", "")), tmp_path, "spacing_dual")
    result = run(gds, netlist, "--dual-rail")
    assert result.returncode != 0
    assert "spacing_dual: the half at x = 3.430 to 5.230 um carries no output label" in result.stderr


def test_diffusion_outside_the_halves_fails(tmp_path, monkeypatch):
    drawing = spacing_cases.dual(2.0)
    gds, netlist = spacing_cases.write(drawing, spacing_cases.dual_netlist(), tmp_path, "spacing_dual")
    halves = node_spacing.halves

    def without_false_ntap_hole(extraction):
        true_half, false_half = halves(extraction)
        return true_half, false_half - extraction.region("NWell")

    monkeypatch.setattr(node_spacing, "halves", without_false_ntap_hole)
    with pytest.raises(SpacingError, match=r"spacing_dual: diffusion of Y_F, VDD lies outside every half"):
        node_spacing.dual_rail(gds, netlist)


# FAILURES
def test_unknown_node_fails():
    result = run(GDS / "ids_c2_1.gds", NETLIST / "ids_c2_1.spice", "--node", "qn", "--node", "n9")
    assert result.returncode != 0
    assert "ids_c2_1: node n9 is not in the schematic" in result.stderr


def test_node_without_diffusion_fails():
    result = run(GDS / "ids_c2_1.gds", NETLIST / "ids_c2_1.spice", "--node", "qn", "--node", "A")
    assert result.returncode != 0
    assert "ids_c2_1: node A has no source or drain diffusion" in result.stderr


def test_missing_files_fail(tmp_path):
    result = run(tmp_path / "ids_c2_1.gds", NETLIST / "ids_c2_1.spice")
    assert result.returncode != 0 and "ids_c2_1: the GDS" in result.stderr and "is missing" in result.stderr
    result = run(GDS / "ids_c2_1.gds", tmp_path / "ids_c2_1.spice")
    assert result.returncode != 0 and "ids_c2_1: the schematic netlist" in result.stderr


def test_garbled_inputs_fail(tmp_path):
    broken = tmp_path / "ids_c2_1.gds"
    broken.write_bytes(b"not a stream file")
    result = run(broken, NETLIST / "ids_c2_1.spice")
    assert result.returncode != 0 and "ids_c2_1: the GDS" in result.stderr and "cannot be read" in result.stderr

    netlist = spacing_cases.SERIES_NETLIST.replace(".ends", "R1 Q VSS 1k\n.ends")
    with pytest.raises(SpacingError, match=r"spacing_series: the schematic cannot be read \(R1 "):
        node_spacing.struck_pairs(*series(tmp_path, 0.3, 0.6, netlist=netlist))


def test_missing_pin_labels_fail(tmp_path):
    layout = db.Layout()
    layout.read(str(GDS / "ids_c2_1.gds"))
    layout.clear_layer(layout.layer(*RULES.layer("Metal1_label")))
    bare = tmp_path / "ids_c2_1.gds"
    layout.write(str(bare))
    result = run(bare, NETLIST / "ids_c2_1.spice")
    assert result.returncode != 0
    assert "ids_c2_1: the GDS" in result.stderr and "has no pin label for A, B, Q, VDD, VSS" in result.stderr

    with pytest.raises(SpacingError, match=r"spacing_series: .* has no pin label for Q, Y"):
        node_spacing.struck_pairs(*series(tmp_path, 0.3, 0.6, labels=False))


def test_mismatch_stops_with_the_reason(tmp_path):
    netlist = spacing_cases.SERIES_NETLIST.replace("w=0.8u", "w=0.9u")
    with pytest.raises(SpacingError, match=r"does not match the schematic .*device MN5 .*W=0\.8 L=0\.45"):
        node_spacing.struck_pairs(*series(tmp_path, 0.3, 0.6, netlist=netlist))


def test_symmetric_nets_fail(tmp_path):
    drawing, netlist = spacing_cases.symmetric()
    gds, spice = spacing_cases.write(drawing, netlist, tmp_path, "spacing_series")
    with pytest.raises(SpacingError, match=r"net n[12] is matched with a warning"):
        node_spacing.struck_pairs(gds, spice)
