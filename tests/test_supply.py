import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "supply"))
import lowest_vdd  # noqa: E402
from lowest_vdd import HIGH, LOW, STEPS, SupplyError, lowest  # noqa: E402

import ngspice_case  # noqa: E402
import spice  # noqa: E402

RESOLUTION = (HIGH - LOW) / 2 ** STEPS


@pytest.mark.parametrize("threshold", [LOW + 0.01, 0.9, 1.234, HIGH - 0.001, HIGH])
def test_bisection_finds_a_known_threshold(threshold):
    found = lowest(lambda vdd: vdd >= threshold)
    assert threshold <= found <= threshold + RESOLUTION


def test_threshold_below_the_range_is_reported_as_none():
    assert lowest(lambda vdd: vdd >= LOW - 0.01) is None
    assert lowest(lambda vdd: vdd >= LOW) is None


def test_threshold_above_the_range_fails():
    with pytest.raises(SupplyError, match="does not work at 3.3 V"):
        lowest(lambda vdd: vdd >= HIGH + 0.001)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SupplyError, match="ids_c2_1.spice is missing"):
        lowest_vdd.search("ids_c2_1", "ss", -40, tmp_path, tmp_path / "runs")


def test_failing_run_is_no_answer(tmp_path):
    netlist = tmp_path / "ids_c2_1.spice"
    netlist.write_text(".subckt ids_c2_1 A B Q VDD VSS\nr1 A Q nonsense\n.ends\n")
    with pytest.raises(SupplyError, match="ids_c2_1 at ss, -40 C, 3.3000 V: ngspice failed"):
        lowest_vdd.switches(netlist, tmp_path / "run", "ids_c2_1", "ss", -40, 3.3)


def test_reported_supply_against_the_switching_case(tmp_path):
    # The committed report's lowest supply of ids_c2_1 at ss, -40 C, checked
    # with the deck of tests/cases: it switches there and not 2 % lower.
    text = (ROOT / "doc" / "reports" / "c_element_supply.md").read_text()
    row = next(line for line in text.splitlines() if line.startswith("| ss | -40 |"))
    lowest_found = float(row.split("|")[3])
    levels = {"q1_a_up": 0, "q2_b_up": 1, "q3_a_down": 1, "q4_b_down": 0,
              "q5_b_up": 0, "q6_a_up": 1, "q7_b_down": 1, "q8_a_down": 0}
    outcome = {}
    for name, vdd in (("at", lowest_found), ("below", 0.98 * lowest_found)):
        log = ngspice_case.run(tmp_path / name, "c_element_switching.sp", ["ids_c2_1"],
                               {"CELL": "ids_c2_1", "SECTION": "mos_ss", "TEMP": -40, "VDD": round(vdd, 4)})
        outcome[name] = all(abs(spice.printed(log, key) - level * vdd) <= 0.1 * vdd for key, level in levels.items())
    assert outcome == {"at": True, "below": False}
