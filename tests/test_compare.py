import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "c_elements"))
import compare  # noqa: E402
from compare import CompareError  # noqa: E402

import liberty  # noqa: E402

TT = ROOT / "lib" / "idle_spacer_tt_3p30V_25C.lib"


def test_transistor_area_by_hand(tmp_path):
    netlist = tmp_path / "case.spice"
    netlist.write_text("* case\nXM1 a b c d sg13_hv_nmos w=1.2u l=0.45u ng=1 m=1\n"
                       "XM2 a b c d sg13_hv_pmos w=2.8u l=0.45u ng=1 m=2\nXR1 d d ptap1 w=0.3e-6 l=0.3e-6\n")
    assert compare.transistor_area(netlist) == pytest.approx(1.2 * 0.45 + 2 * 2.8 * 0.45)


def test_transistor_area_of_a_bad_netlist_fails(tmp_path):
    with pytest.raises(CompareError, match="missing"):
        compare.transistor_area(tmp_path / "absent.spice")
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(CompareError, match="no transistor"):
        compare.transistor_area(tmp_path / "empty.spice")
    (tmp_path / "garbled.spice").write_text("XM1 a b c d sg13_hv_nmos w=big l=0.45u\n")
    with pytest.raises(CompareError, match="without w and l"):
        compare.transistor_area(tmp_path / "garbled.spice")


def test_least_charge_in_both_orders():
    for first, second in (("34.29", "55.7"), ("55.7", "34.29")):
        charges = {("c", "tt"): {"a": (first, "A=1", "down", {"A=1"}), "b": (second, "A=0", "up", {"A=0"}),
                                 "k": ("never exposed", "", "", set())}}
        assert compare.least(charges, "c", "tt") == 34.29
    with pytest.raises(CompareError, match="no node"):
        compare.least({("c", "tt"): {"k": ("never exposed", "", "", set())}}, "c", "tt")


def test_joint_pairs_share_a_state():
    charges = {("c", corner): {"a": ("1", "S1", "down", {"S1", "S2"}), "b": ("2", "S2", "up", {"S2"}),
                               "c": ("3", "S3", "up", {"S3"}), "k": ("never exposed", "", "", set())}
               for corner in ("tt", "ss")}
    assert compare.joint_pairs(charges, "c") == {("a", "b"): {"S2"}}


def test_switching_figures_against_the_liberty(tmp_path):
    # The same walk as the characteriser at one point, so the means must
    # match the committed tables at 100 ps and 8 fF.
    found = compare.switching("ids_c2_1", "tt", ROOT / "build/extracted/ids_c2_1.spice", tmp_path, compare.walks.SETTLE)
    cell = liberty.read(TT).find("cell", "ids_c2_1")
    for timing in cell.find("pin", "Q").all("timing"):
        edge = "rise" if timing.all("cell_rise") else "fall"
        entry = timing.all(f"cell_{edge}")[0].table()[2][1][1] * 1e3
        assert found["delays"][timing.get("related_pin"), edge] == pytest.approx(entry, rel=0.02)
    for power in cell.find("pin", "Q").all("internal_power"):
        edge = "rise" if power.all("rise_power") else "fall"
        entry = power.all(f"{edge}_power")[0].table()[2][1][1] * 1e3
        assert found["energies"][power.get("related_pin"), edge] == pytest.approx(entry, rel=0.05)
    assert found["leakage"] == pytest.approx(float(cell.get("cell_leakage_power")), rel=0.05)
