import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "char"))
import cells  # noqa: E402
import characterise  # noqa: E402
import datasheet  # noqa: E402
import liberty  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
import verilog_delays  # noqa: E402

import ngspice_case  # noqa: E402

TT = ROOT / "lib" / "idle_spacer_tt_3p30V_25C.lib"


# MEASUREMENTS ON HAND-MADE WAVEFORMS
def test_crossing_of_a_ramp():
    time, volts = [0, 1, 2, 3], [0.0, 1.0, 2.0, 3.0]
    assert measure.crossing(time, volts, 1.5, "rise") == pytest.approx(1.5)
    assert measure.crossing(time, volts[::-1], 0.5, "fall") == pytest.approx(2.5)


def test_crossing_after_a_time():
    time, volts = [0, 1, 2, 3, 4], [0.0, 2.0, 0.0, 2.0, 0.0]
    assert measure.crossing(time, volts, 1.0, "rise") == pytest.approx(0.5)
    assert measure.crossing(time, volts, 1.0, "rise", after=1.0) == pytest.approx(2.5)


def test_waveform_that_never_crosses_fails():
    with pytest.raises(measure.MeasureError, match="never rises through 2"):
        measure.crossing([0, 1, 2], [0.0, 1.0, 1.9], 2.0, "rise")
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.crossing([0, 1, 2], [0.0, 1.0, 1.9], 0.5, "fall")


def test_garbled_waveform_fails():
    with pytest.raises(measure.MeasureError):
        measure.crossing([0, 1, 2], [0.0, 1.0], 0.5, "rise")
    with pytest.raises(measure.MeasureError):
        measure.crossing([0, 1], [0.0, 1.0], 0.5, "up")


def test_delay_and_transition_of_an_inverting_pair():
    # Input 0 to 3.3 V from 1 to 2 ns; output 3.3 to 0 V from 1.5 to 2.5 ns.
    time = np.linspace(0, 4, 4001)
    vin = np.clip((time - 1.0) * 3.3, 0, 3.3)
    vout = 3.3 - np.clip((time - 1.5) * 3.3, 0, 3.3)
    assert measure.delay(time, vin, vout, 3.3, "rise", "fall") == pytest.approx(0.5, abs=1e-9)
    assert measure.transition(time, vout, 3.3, "fall") == pytest.approx(0.6, abs=1e-9)
    early = 3.3 - np.clip((time - 0.9) * 3.3, 0, 3.3)
    assert measure.delay(time, vin, early, 3.3, "rise", "fall") == pytest.approx(-0.1, abs=1e-9)


def test_charge_of_a_constant_current():
    time = [0.0, 1e-9, 2e-9, 3e-9]
    assert measure.charge(time, [1e-3] * 4, 0.5e-9, 2.5e-9) == pytest.approx(2e-12)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.charge(time, [1e-3] * 4, 0.5e-9, 4e-9)


def test_slowest_side_state_in_both_orders():
    assert measure.slowest({"B=0": 1.0, "B=1": 2.0}) == ("B=1", 2.0)
    assert measure.slowest({"B=1": 2.0, "B=0": 1.0}) == ("B=1", 2.0)
    assert measure.slowest({"B=0": 2.0, "B=1": 1.0}) == ("B=0", 2.0)
    with pytest.raises(measure.MeasureError):
        measure.slowest({})


# FUNCTIONS AND ARCS
def test_arcs_of_side_inputs(monkeypatch):
    monkeypatch.setitem(cells.CELLS, "case_nand2", {"inputs": ["A", "B"], "outputs": {"Y": "!(A&B)"}})
    monkeypatch.setitem(cells.CELLS, "case_xor2", {"inputs": ["A", "B"], "outputs": {"Y": "A^B"}})
    assert cells.arcs("case_nand2") == [("A", "Y", "negative_unate", [{"B": 1}]),
                                        ("B", "Y", "negative_unate", [{"A": 1}])]
    assert cells.arcs("case_xor2")[:2] == [("A", "Y", "positive_unate", [{"B": 0}]),
                                           ("A", "Y", "negative_unate", [{"B": 1}])]
    assert cells.arcs("ids_inv_1") == [("A", "Y", "negative_unate", [{}])]


def test_function_errors():
    with pytest.raises(cells.FunctionError, match="names B"):
        cells.evaluate("A&B", {"A": 1})
    with pytest.raises(cells.FunctionError, match="is no function"):
        cells.evaluate("A + import", {"A": 1})


# BAD INPUT
def test_missing_netlist_stops_with_the_cell(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="ids_inv_1: .*missing"):
        characterise.characterise("tt", ["ids_inv_1"], tmp_path / "runs", 1, tmp_path)


def test_failed_run_writes_no_liberty(tmp_path):
    out = tmp_path / "lib"
    out.mkdir()
    stale = out / "idle_spacer_tt_3p30V_25C.lib"
    stale.write_text("library (stale) { }\n")
    run = subprocess.run([sys.executable, str(ROOT / "char/characterise.py"), "--corner", "tt", "--out", str(out),
                          "--runs", str(tmp_path / "runs"), "--extracted", str(tmp_path), "ids_inv_1"],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "ids_inv_1" in run.stderr and "missing" in run.stderr
    assert list(out.iterdir()) == []


def test_garbled_ngspice_output_fails(tmp_path):
    (tmp_path / "out0.txt").write_text(" time v(a)\n 0 0\n 1e-9 garbled\n 2e-9 3.3\n")
    with pytest.raises(spice.SpiceError, match="cannot be read"):
        spice.read_columns(tmp_path / "out0.txt", 2)
    (tmp_path / "out1.txt").write_text(" time v(a)\n 0 0 5\n 1e-9 1 5\n")
    with pytest.raises(spice.SpiceError, match="2 numeric columns"):
        spice.read_columns(tmp_path / "out1.txt", 2)
    with pytest.raises(spice.SpiceError, match="no waveform"):
        spice.read_columns(tmp_path / "absent.txt", 2)
    with pytest.raises(spice.SpiceError, match="printed 0 values"):
        spice.printed("leak1 = 3e-12\n", "leak0")


def test_failing_ngspice_run_is_no_result(tmp_path):
    spice.prepare(tmp_path / "run", "* broken\nvx x 0 1\nrx x 0 nonsense_value\n.control\nop\nquit\n.endc\n.end\n",
                  ROOT / "build/extracted/ids_inv_1.spice")
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.run(tmp_path / "run")


# SECOND SIMULATION
def run_case(tmp_path, deck):
    return ngspice_case.run(tmp_path, deck, ["ids_inv_1"])


def test_inverter_delay_against_a_second_simulation(tmp_path):
    log = run_case(tmp_path, "ids_inv_1_delay.sp")
    measured = {edge: spice.printed(log, f"y_{edge}") * 1e9 for edge in ("rise", "fall")}
    timing = liberty.read(TT).find("cell", "ids_inv_1").find("pin", "Y").all("timing")[0]
    for edge in ("rise", "fall"):
        slews, loads, rows = timing.all(f"cell_{edge}")[0].table()
        assert (slews[1], loads[1]) == (0.1, 0.008)
        assert rows[1][1] == pytest.approx(measured[edge], rel=0.02)


def test_inverter_drive_is_balanced(tmp_path):
    log = run_case(tmp_path, "ids_inv_1_drive.sp")
    nmos, pmos = spice.printed(log, "nmos"), spice.printed(log, "pmos")
    assert nmos > 1e-4
    assert pmos / nmos == pytest.approx(1.0, abs=0.05)


# VERILOG DELAYS
def test_specify_delays_are_their_table_entries():
    text = (ROOT / "verilog/ids_inv_1.v").read_text()
    found = re.findall(r"\((\w+) => (\w+)\) = \(([\d.]+), ([\d.]+)\);\s*// cell_rise and cell_fall \[(\d)\]\[(\d)\]", text)
    assert found
    cell = liberty.read(TT).find("cell", "ids_inv_1")
    for related, output, rise, fall, row, column in found:
        timing = [timing for timing in cell.find("pin", output).all("timing") if timing.get("related_pin") == related]
        for edge, value in (("rise", rise), ("fall", fall)):
            entry = timing[0].all(f"cell_{edge}")[0].table()[2][int(row)][int(column)]
            assert float(value) == pytest.approx(entry, abs=5e-5)


def test_specify_block_is_rewritten_in_place(tmp_path):
    once = verilog_delays.rewrite(ROOT / "verilog/ids_inv_1.v", TT, "ids_inv_1")
    (tmp_path / "ids_inv_1.v").write_text(once)
    assert verilog_delays.rewrite(tmp_path / "ids_inv_1.v", TT, "ids_inv_1") == once
    assert once.count("specify") == 2


# LIBERTY AND DATASHEETS
def test_garbled_liberty_fails(tmp_path):
    (tmp_path / "broken.lib").write_text("library (x) {\n  cell (y) {\n    area : 1;\n")
    with pytest.raises(liberty.LibertyError, match="no complete library group"):
        liberty.read(tmp_path / "broken.lib")
    with pytest.raises(liberty.LibertyError, match="cannot be read"):
        liberty.read(tmp_path / "absent.lib")


def test_datasheet_interpolation_by_hand(tmp_path):
    (tmp_path / "case.lib").write_text(
        'library (case) {\n cell (c) {\n  pin (Y) {\n   timing () {\n    cell_rise (t) {\n'
        '     index_1 ("0.1, 0.3");\n     index_2 ("0.004, 0.012");\n'
        '     values ("1, 2", "3, 5");\n    }\n   }\n  }\n }\n}\n')
    table = liberty.read(tmp_path / "case.lib").find("cell", "c").find("pin", "Y").all("timing")[0].all("cell_rise")[0]
    # Halfway along both axes: the mean of the four corners, (1 + 2 + 3 + 5) / 4.
    assert datasheet.at(table, 0.2, 0.008) == pytest.approx(2.75)
    with pytest.raises(liberty.LibertyError, match="outside"):
        datasheet.at(table, 0.5, 0.008)


def test_unreadable_kit_liberty_stops_the_datasheets(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    run = subprocess.run([sys.executable, str(ROOT / "char/datasheet.py"), "--out", str(tmp_path), "ids_inv_1"],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "sg13g2_stdcell_typ_1p20V_25C.lib" in run.stderr
    assert not (tmp_path / "ids_inv_1.md").exists()


def fake_task(side, slew, delays):
    """An Edges run of pin A whose results give Y these delays, by load."""
    task = characterise.Edges("case_two_sides", "tt", "A", side, slew)
    for load, value in zip(cells.LOADS, delays):
        edge = {"delay": value, "slew": 2 * value, "in_edge": "rise", "end": cells.CORNERS["tt"][1]}
        task.results.append({"load": load, "outputs": {"Y": {"rise": edge, "fall": edge | {"in_edge": "fall", "end": 0.0}}},
                             "charge": {"rise": 1e-15, "fall": 1e-15}, "supply": {"rise": 1e-14, "fall": 1e-14},
                             "window": {"rise": 1e-8, "fall": 1e-8}})
    return task


def test_tables_take_the_slowest_side_state_at_each_entry(monkeypatch):
    monkeypatch.setitem(cells.CELLS, "case_two_sides", {"inputs": ["A", "B"], "outputs": {"Y": "(A&B)|(A&!B)"}})
    assert cells.arcs("case_two_sides") == [("A", "Y", "positive_unate", [{"B": 0}, {"B": 1}])]
    low, high = [1.0, 5.0, 1.0, 5.0, 1.0], [2.0, 4.0, 2.0, 4.0, 2.0]
    for first, second in ((low, high), (high, low)):
        tasks = [fake_task({"B": 0}, slew, first) for slew in cells.SLEWS]
        tasks += [fake_task({"B": 1}, slew, second) for slew in cells.SLEWS]
        leakage = {"case_two_sides": [1e-12] * 4}
        found = characterise.tables("tt", ["case_two_sides"], tasks, leakage)["case_two_sides"]
        delay = found["arcs"][0]["tables"]["rise"]["delay"]
        assert delay[0].tolist() == [2.0, 5.0, 2.0, 5.0, 2.0]
        assert found["arcs"][0]["tables"]["rise"]["slew"][0].tolist() == [4.0, 10.0, 4.0, 10.0, 4.0]


def test_kit_without_compiled_models_stops_cleanly(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "char/characterise.py"), "--corner", "tt", "--out", str(tmp_path),
                          "--runs", str(tmp_path / "runs"), "ids_inv_1"],
                         capture_output=True, text=True, env={"PATH": "/usr/local/bin:/usr/bin:/bin",
                                                             "PDK_ROOT": str(tmp_path)})
    assert run.returncode != 0
    assert run.stderr.startswith("characterise:") and "holds no compiled model" in run.stderr
    assert "Traceback" not in run.stderr
    assert not (tmp_path / "idle_spacer_tt_3p30V_25C.lib").exists()
