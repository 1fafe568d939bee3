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

SCHEMATIC = ROOT / "build" / "netlist" / "ids_fac_1.spice"  # written by make all
NO_HYSTERESIS = ROOT / "tests" / "cases" / "ids_fac_1_standin_nohyst.spice"

# CONDITIONS
NOMINAL = [("mos_tt", 25, 3.3), ("mos_ss", 125, 3.0)]
SAGGING = [(f"mos_{process}", temp, vdd) for process, temp, vdd in
           itertools.product(("tt", "ss", "ff", "sf", "fs"), (-40, 125), (1.2, 0.9))]

# LEVELS
# (CO_T, CO_F) at the end of each change of the case. A rail sets once two of
# its inputs are high and resets once all three are low.
LEVELS = {
    "s01_a_t_up": (0, 0), "s02_b_t_up": (1, 0), "s03_ci_f_up": (1, 0), "s04_a_t_down": (1, 0),
    "s05_b_t_down": (0, 0), "s06_ci_f_down": (0, 0), "s07_a_f_up": (0, 0), "s08_ci_f_up": (0, 1),
    "s09_b_t_up": (0, 1), "s10_ci_f_down": (0, 1), "s11_a_f_down": (0, 0), "s12_b_t_down": (0, 0),
    "s13_ci_t_up": (0, 0), "s14_a_f_up": (0, 0), "s15_b_t_up": (1, 0), "s16_ci_t_down": (1, 0),
    "s17_a_f_down": (1, 0), "s18_b_t_down": (0, 0), "s19_b_f_up": (0, 0), "s20_a_t_up": (0, 0),
    "s21_ci_f_up": (0, 1), "s22_b_f_down": (0, 1), "s23_ci_f_down": (0, 0), "s24_a_t_down": (0, 0),
    "s25_a_t_up": (0, 0), "s26_ci_t_up": (1, 0), "s27_b_f_up": (1, 0), "s28_ci_t_down": (1, 0),
    "s29_a_t_down": (0, 0), "s30_b_f_down": (0, 0), "s31_a_f_up": (0, 0), "s32_b_f_up": (0, 1),
    "s33_ci_t_up": (0, 1), "s34_a_f_down": (0, 1), "s35_b_f_down": (0, 0), "s36_ci_t_down": (0, 0),
    "s37_a_t_up": (0, 0), "s38_b_t_up": (1, 0), "s39_ci_t_up": (1, 0), "s40_a_t_down": (1, 0),
    "s41_b_t_down": (1, 0), "s42_ci_t_down": (0, 0), "s43_a_f_up": (0, 0), "s44_b_f_up": (0, 1),
    "s45_ci_f_up": (0, 1), "s46_a_f_down": (0, 1), "s47_b_f_down": (0, 1), "s48_ci_f_down": (0, 0),
}
# One input of a set rail falls and another stays high.
HOLDS = {"s04_a_t_down": "CO_T", "s10_ci_f_down": "CO_F", "s16_ci_t_down": "CO_T", "s22_b_f_down": "CO_F",
         "s28_ci_t_down": "CO_T", "s34_a_f_down": "CO_F", "s40_a_t_down": "CO_T", "s41_b_t_down": "CO_T",
         "s46_a_f_down": "CO_F", "s47_b_f_down": "CO_F"}
# Settled supply current. Leakage stays below 3 nA at every point, and the
# hold PMOS tied on against the pull-down draws 0.65 uA at ss, -40 C, 0.9 V.
QUIET = 50e-9


def schematic(folder, netlist=SCHEMATIC):
    """The netlist without tap resistors, which the MOS model library does not
    define."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = Path(netlist).read_text().splitlines()
    kept = [line for line in lines if line.split()[3:4] not in (["ntap1"], ["ptap1"])]
    (folder / "ids_fac_1.spice").write_text("\n".join(kept) + "\n")


def switching(folder, section, temp, vdd, netlist=SCHEMATIC):
    schematic(folder, netlist)
    log = ngspice_case.run(folder, "fac_switching.sp", [], {"SECTION": section, "TEMP": temp, "VDD": vdd})
    return {name: (spice.printed(log, f"{name}_t"), spice.printed(log, f"{name}_f"), spice.printed(log, f"{name}_idd"))
            for name in LEVELS}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every corner of the switching case, three runs at a time."""
    folder = tmp_path_factory.mktemp("fac")
    with ThreadPoolExecutor(min(3, os.cpu_count())) as pool:
        found = {point: pool.submit(switching, folder / f"{point[0]}_{point[1]}_{point[2]:g}", *point)
                 for point in NOMINAL + SAGGING}
        return {point: future.result() for point, future in found.items()}


def off_level(found, vdd, names):
    """Outputs of the listed changes more than a tenth of the supply from their level."""
    wrong = {}
    for name in names:
        for index, output in enumerate(("CO_T", "CO_F")):
            volts = found[name][index]
            if abs(volts - LEVELS[name][index] * vdd) > 0.1 * vdd:
                wrong[f"{name} {output}"] = round(volts, 3)
    return wrong


@pytest.mark.parametrize("section, temp, vdd", NOMINAL + SAGGING)
def test_fac_rails_set_and_reset(runs, section, temp, vdd):
    found = runs[section, temp, vdd]
    assert off_level(found, vdd, LEVELS) == {}


@pytest.mark.parametrize("section, temp, vdd", NOMINAL + SAGGING)
def test_fac_rail_holds_with_one_input_left(runs, section, temp, vdd):
    found = runs[section, temp, vdd]
    for name, output in HOLDS.items():
        index = ("CO_T", "CO_F").index(output)
        assert found[name][index] >= 0.9 * vdd, f"{name}: {output} at {found[name][index]:.3f} V"


@pytest.mark.parametrize("section, temp, vdd", NOMINAL + SAGGING)
def test_fac_draws_no_fight_current(runs, section, temp, vdd):
    found = runs[section, temp, vdd]
    loud = {name: values[2] for name, values in found.items() if abs(values[2]) > QUIET}
    assert loud == {}


def high_inputs():
    """The number of high inputs of each rail, (true, false), after each change."""
    inputs = dict.fromkeys(("a_t", "a_f", "b_t", "b_f", "ci_t", "ci_f"), 0)
    counts = {}
    for name in LEVELS:
        _, pin, rail, sense = name.split("_")
        inputs[f"{pin}_{rail}"] = int(sense == "up")
        assert not any(inputs[f"{pair}_t"] and inputs[f"{pair}_f"] for pair in ("a", "b", "ci")), name
        counts[name] = tuple(sum(inputs[f"{pair}_{side}"] for pair in ("a", "b", "ci")) for side in "tf")
    return counts


def test_levels_follow_the_threshold_gate():
    held = [0, 0]
    for name, counts in high_inputs().items():
        held = [1 if high >= 2 else 0 if high == 0 else level for high, level in zip(counts, held)]
        assert LEVELS[name] == tuple(held), name
    assert all(LEVELS[name][("CO_T", "CO_F").index(output)] == 1 for name, output in HOLDS.items())


def test_case_tells_a_majority_gate_without_hysteresis(tmp_path):
    # The stand-in drops a rail wherever it is held by a single input.
    found = switching(tmp_path, "mos_tt", 25, 3.3, NO_HYSTERESIS)
    single = {f"{name} {output}" for name, counts in high_inputs().items()
              for output, high, level in zip(("CO_T", "CO_F"), counts, LEVELS[name]) if level and high == 1}
    assert len(single) == 9
    assert set(off_level(found, 3.3, LEVELS)) == single


def test_quiet_bound_tells_a_fight(tmp_path):
    # The true rail's hold PMOS, gated by CO_T, are tied on, so they fight the
    # pull-down of zn wherever one input holds the rail.
    fought = tmp_path / "fought.spice"
    fought.write_text(SCHEMATIC.read_text().replace("XMP4_T zn_t CO_T", "XMP4_T zn_t VSS")
                      .replace("XMP7_T hold_orz_t CO_T", "XMP7_T hold_orz_t VSS"))
    found = switching(tmp_path / "run", "mos_ss", -40, 0.9, fought)
    loud = {name for name, values in found.items() if abs(values[2]) > QUIET}
    assert loud == {"s04_a_t_down", "s16_ci_t_down", "s17_a_f_down", "s28_ci_t_down", "s41_b_t_down"}


def test_schematic_loses_only_its_taps(tmp_path):
    schematic(tmp_path)
    kept = (tmp_path / "ids_fac_1.spice").read_text()
    assert "ntap1" not in kept and "ptap1" not in kept
    assert kept.count(" sg13_hv_nmos ") == 18 and kept.count(" sg13_hv_pmos ") == 18
