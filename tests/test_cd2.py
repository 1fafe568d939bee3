import itertools
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "char"))
import spice  # noqa: E402

import ngspice_case  # noqa: E402

# CONDITIONS
NOMINAL = [("mos_tt", 25, 3.3), ("mos_ss", 125, 3.0)]
SAGGING = [(f"mos_{process}", temp, vdd) for process, temp, vdd in
           itertools.product(("tt", "ss", "ff", "sf", "fs"), (-40, 125), (1.2, 0.9))]

# LEVELS
# CD at the end of each change. It rises once both pairs carry data, falls
# once both are spacer, and holds while only one pair has changed.
LEVELS = {"c01_a_t_up": 0, "c02_b_f_up": 1, "c03_a_t_down": 1, "c04_b_f_down": 0, "c05_a_f_up": 0,
          "c06_b_t_up": 1, "c07_b_t_down": 1, "c08_a_f_down": 0, "c09_b_t_up": 0, "c10_b_t_down": 0,
          "c11_b_f_up": 0}
QUIET = 50e-9  # settled supply current, A


def switching(folder, section, temp, vdd):
    log = ngspice_case.run(folder, "cd2_switching.sp", ["ids_cd2_1"], {"SECTION": section, "TEMP": temp, "VDD": vdd})
    return {name: spice.printed(log, name) for name in [*LEVELS, "current"]}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cd2")
    with ThreadPoolExecutor(os.cpu_count()) as pool:
        found = {point: pool.submit(switching, folder / f"{point[0]}_{point[1]}_{point[2]:g}", *point)
                 for point in NOMINAL + SAGGING}
        return {point: future.result() for point, future in found.items()}


@pytest.mark.parametrize("section, temp, vdd", NOMINAL + SAGGING)
def test_completion_sets_resets_and_holds(runs, section, temp, vdd):
    found = runs[section, temp, vdd]
    wrong = {name: round(found[name], 3) for name, level in LEVELS.items() if abs(found[name] - level * vdd) > 0.1 * vdd}
    assert wrong == {}


@pytest.mark.parametrize("section, temp, vdd", NOMINAL + SAGGING)
def test_settled_current_is_leakage(runs, section, temp, vdd):
    assert abs(runs[section, temp, vdd]["current"]) < QUIET


def test_missing_measurement_fails(tmp_path):
    log = ngspice_case.run(tmp_path, "cd2_switching.sp", ["ids_cd2_1"],
                           {"SECTION": "mos_tt", "TEMP": 25, "VDD": 3.3, "at=1199n": "at=1300n"})
    with pytest.raises(spice.SpiceError):
        spice.printed(log, "c11_b_f_up")
