import itertools
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "char"))
import liberty  # noqa: E402
import spice  # noqa: E402

import ngspice_case  # noqa: E402

TT = ROOT / "lib" / "idle_spacer_tt_3p30V_25C.lib"
C_ELEMENTS = ["ids_c2_1", "ids_c2s_1"]

# CONDITIONS
# The two characterised corners, and a sagging supply at every process corner
# at both ends of the temperature range.
NOMINAL = [("mos_tt", 25, 3.3), ("mos_ss", 125, 3.0)]
SAGGING = [(f"mos_{process}", temp, vdd) for process, temp, vdd in
           itertools.product(("tt", "ss", "ff", "sf", "fs"), (-40, 125), (1.2, 0.9))]
LEVELS = {"q1_a_up": 0, "q2_b_up": 1, "q3_a_down": 1, "q4_b_down": 0,
          "q5_b_up": 0, "q6_a_up": 1, "q7_b_down": 1, "q8_a_down": 0}


PROCESSES = ("tt", "ss", "ff", "sf", "fs")
KEEPER = NOMINAL + [(f"mos_{process}", temp, vdd) for process, temp, vdd in
                    itertools.product(PROCESSES, (-40, 125), (3.6, 1.2, 0.9, 0.8, 0.7))]
KEEPER += [(f"mos_{process}", temp, 0.6) for process, temp in itertools.product(("tt", "ss", "ff"), (-40, 125))]
# At 0.6 V the skewed corners lose the fight: the PMOS stack at fs, -40 C, and
# the NMOS stack at sf. The supply sag runs at ss, where it holds.
LOST = [("mos_fs", -40, 0.6), ("mos_sf", -40, 0.6), ("mos_sf", 125, 0.6)]


def switching(folder, cell, section, temp, vdd):
    log = ngspice_case.run(folder, "c_element_switching.sp", [cell],
                           {"CELL": cell, "SECTION": section, "TEMP": temp, "VDD": vdd})
    return {name: spice.printed(log, name) for name in LEVELS}


def keeper(folder, section, temp, vdd):
    log = ngspice_case.run(folder, "ids_c2_1_keeper.sp", ["ids_c2_1"], {"SECTION": section, "TEMP": temp, "VDD": vdd})
    return spice.printed(log, "up"), spice.printed(log, "down")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every switching and keeper run, side by side on every core."""
    folder = tmp_path_factory.mktemp("c_elements")
    with ThreadPoolExecutor(os.cpu_count()) as pool:
        found = {(cell, *point): pool.submit(switching, folder / f"{cell}_{point[0]}_{point[1]}_{point[2]:g}", cell, *point)
                 for cell in C_ELEMENTS for point in NOMINAL + SAGGING}
        found |= {("keeper", *point): pool.submit(keeper, folder / f"keeper_{point[0]}_{point[1]}_{point[2]:g}", *point)
                  for point in KEEPER + LOST}
        return {key: future.result() for key, future in found.items()}


@pytest.mark.parametrize("cell", C_ELEMENTS)
@pytest.mark.parametrize("section, temp, vdd", NOMINAL + SAGGING)
def test_c_element_switches_both_ways(runs, cell, section, temp, vdd):
    found = runs[cell, section, temp, vdd]
    wrong = {name: round(volts, 3) for name, volts in found.items() if abs(volts - LEVELS[name] * vdd) > 0.1 * vdd}
    assert wrong == {}


@pytest.mark.parametrize("section, temp, vdd", KEEPER + [pytest.param(*point, marks=pytest.mark.xfail(
    strict=True, reason="the keeper wins at 0.6 V at the skewed corners")) for point in LOST])
def test_keeper_is_overpowered(runs, section, temp, vdd):
    up, down = runs["keeper", section, temp, vdd]
    assert up >= 0.75
    assert down <= 0.25


def test_keeper_case_tells_a_lost_fight(tmp_path):
    # The same deck with the output forced against both stacks at once shows
    # the reading is of the fight: qn sits at the keeper's rail, far from the
    # bound.
    log = ngspice_case.run(tmp_path, "ids_c2_1_keeper.sp", ["ids_c2_1"],
                           {"SECTION": "mos_tt", "TEMP": 25, "VDD": 3.3, "vup_a up_a 0 0": "vup_a up_a 0 3.3"})
    assert spice.printed(log, "up") < 0.05


def test_c_element_delay_against_a_second_simulation(tmp_path):
    log = ngspice_case.run(tmp_path, "ids_c2_1_delay.sp", ["ids_c2_1"])
    measured = {edge: spice.printed(log, f"q_{edge}") * 1e9 for edge in ("rise", "fall")}
    timings = [timing for timing in liberty.read(TT).find("cell", "ids_c2_1").find("pin", "Q").all("timing")
               if timing.get("related_pin") == "A"]
    assert sorted(timing.get("when") for timing in timings) == ["!B", "B"]
    for timing in timings:
        edge = "rise" if timing.get("when") == "B" else "fall"
        assert [table.kind for table in timing.groups if table.kind.startswith("cell_")] == [f"cell_{edge}"]
        slews, loads, rows = timing.all(f"cell_{edge}")[0].table()
        assert (slews[1], loads[1]) == (0.1, 0.008)
        assert rows[1][1] == pytest.approx(measured[edge], rel=0.02)
