import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "char"))
import cells  # noqa: E402
import characterise  # noqa: E402
import liberty  # noqa: E402
import walks  # noqa: E402

# A C-element whose Q also rises on A with only one of B and C high, so that
# A to Q rise has three side states.
LOOSE = {"inputs": ["A", "B", "C"], "outputs": {"Q": "IQ"},
         "nodes": {"IQ": {"set": "A&(B|C)", "reset": "!A&!B&!C"}},
         "sequence": ["A", "B", "A", "B", "A", "C", "A", "C", "B", "A", "B", "A", "C", "A", "A", "C", "B", "C", "A"]}

# A C-element of A and the true rail of B_T/B_F, which resets only once both
# B rails are low. The two B rails are never high together.
RAILED = {"inputs": ["A", "B_T", "B_F"], "outputs": {"Q": "IQ"},
          "nodes": {"IQ": {"set": "A&B_T", "reset": "!A&!B_T&!B_F"}},
          "legal": "!(B_T&B_F)"}


# STATE MODEL
def test_c_element_arcs_and_their_side_states():
    assert cells.state_arcs("ids_c2_1") == {
        ("A", "Q", "rise", "positive_unate"): [{"B": 1, "IQ": 0}],
        ("B", "Q", "rise", "positive_unate"): [{"A": 1, "IQ": 0}],
        ("B", "Q", "fall", "positive_unate"): [{"A": 0, "IQ": 1}],
        ("A", "Q", "fall", "positive_unate"): [{"B": 0, "IQ": 1}]}
    assert len(cells.reachable("ids_c2_1")) == 6


def test_c_element_sequence_reaches_every_arc():
    made = [arc[:3] for _, _, arcs, _ in cells.check_sequence("ids_c2_1") for arc in arcs]
    assert sorted(made) == sorted([("A", "Q", "rise"), ("A", "Q", "fall"), ("B", "Q", "rise"), ("B", "Q", "fall")])


def test_statetable_rows():
    assert cells.statetable("ids_c2_1") == (["A", "B"], ["IQ"], ["L L : - : L", "L H : - : N", "H L : - : N",
                                                                 "H H : - : H"])


def test_sequence_that_misses_an_arc_fails(monkeypatch):
    monkeypatch.setitem(cells.CELLS, "ids_c2_1", cells.CELLS["ids_c2_1"] | {"sequence": ["A", "B", "A", "B"]})
    with pytest.raises(cells.SequenceError, match="ids_c2_1: the sequence never reaches A to Q rise from B=1 IQ=0"):
        cells.check_sequence("ids_c2_1")


def test_sequence_that_misses_a_side_state_fails(monkeypatch):
    monkeypatch.setitem(cells.CELLS, "case_loose", LOOSE)
    assert len(cells.state_arcs("case_loose")[("A", "Q", "rise", "positive_unate")]) == 3
    cells.check_sequence("case_loose")
    # Only A to Q rise from B=1 C=0 is made here, so the other two side states
    # of that arc are missed.
    short = ["B", "A", "A", "B", "A", "B", "B", "A", "A", "C", "A", "C"]
    monkeypatch.setitem(cells.CELLS, "case_loose", LOOSE | {"sequence": short})
    made = [(arc[0], arc[2], arc[4]) for _, _, arcs, _ in cells.walk("case_loose") for arc in arcs]
    assert [side for pin, edge, side in made if (pin, edge) == ("A", "rise")] == [{"B": 1, "C": 0, "IQ": 0}]
    with pytest.raises(cells.SequenceError, match="case_loose: the sequence never reaches A to Q rise from B=(0 C=1|1 C=1) IQ=0"):
        cells.check_sequence("case_loose")


def test_missed_arc_stops_the_characteriser_with_cell_and_corner(monkeypatch, tmp_path):
    (tmp_path / "ids_c2_1.spice").write_text(".subckt ids_c2_1 A B Q VDD VSS\n.ends\n")
    monkeypatch.setitem(cells.CELLS, "ids_c2_1", cells.CELLS["ids_c2_1"] | {"sequence": ["A", "B", "A", "B"]})
    with pytest.raises(characterise.CharacteriseError, match=r"ids_c2_1: .*never reaches A to Q rise.*\(corner ss\)"):
        characterise.characterise("ss", ["ids_c2_1"], tmp_path / "runs", 1, tmp_path)


def test_no_arc_starts_or_ends_on_an_illegal_code(monkeypatch):
    monkeypatch.setitem(cells.CELLS, "case_railed", RAILED)
    arcs = cells.state_arcs("case_railed")
    assert arcs[("B_T", "Q", "rise", "positive_unate")] == [{"A": 1, "B_F": 0, "IQ": 0}]
    for (pin, *_), sides in arcs.items():
        for side in sides:
            assert cells.allowed("case_railed", side | {pin: 0}) and cells.allowed("case_railed", side | {pin: 1})


def test_side_states_hold_only_what_the_output_reads():
    for (pin, output, _, _), sides in cells.state_arcs("ids_fac_1").items():
        rail = output[-1]
        for side in sides:
            assert set(side) == {f"A_{rail}", f"B_{rail}", f"CI_{rail}", f"M_{rail}"} - {pin}
    assert all(len(side) == 5 for sides in cells.state_arcs("ids_xor2_1").values() for side in sides)


@pytest.mark.parametrize("cell", ["ids_c2_1", "case_loose", "case_railed"])
def test_covering_sequence_makes_every_arc(monkeypatch, cell):
    monkeypatch.setitem(cells.CELLS, "case_loose", LOOSE)
    monkeypatch.setitem(cells.CELLS, "case_railed", RAILED)
    sequence = cells.cover(cell)
    cells.check_sequence(cell, sequence)
    if cell == "ids_c2_1":
        assert sequence == cells.CELLS["ids_c2_1"]["sequence"]


def test_toggle_to_an_unknown_pin_fails():
    with pytest.raises(cells.SequenceError, match="toggles C, which is no input"):
        cells.walk("ids_c2_1", ["A", "C"])


# ARC PICKER
def fake_walk(cell, slew, delays):
    """A Walk whose A to Q rise toggles take the given delays, in the order of
    the toggles, at every load."""
    steps = cells.check_sequence(cell)
    task = walks.Walk(cell, "tt", slew, steps)
    rises = iter(delays * len(cells.LOADS))
    for load in cells.LOADS:
        points = []
        for pin, _, made, (moved, _) in steps:
            point = {"pin": pin, "in_edge": "rise" if moved[pin] else "fall", "outputs": {}, "window": 1e-8,
                     "charge": 1e-14, "supply": 1e-13}
            for _, output, edge, _, _ in made:
                value = next(rises) if (pin, edge) == ("A", "rise") else 0.1
                point["outputs"][output] = {"edge": edge, "delay": value, "slew": 2 * value,
                                            "end": cells.CORNERS["tt"][1] if edge == "rise" else 0.0}
            points.append(point)
        task.results.append({"load": load, "steps": points})
    return task


@pytest.mark.parametrize("delays", [[0.1, 0.3, 0.2], [0.3, 0.1, 0.2], [0.2, 0.1, 0.3]])
def test_picker_takes_the_slowest_side_state_in_any_order(monkeypatch, delays):
    monkeypatch.setitem(cells.CELLS, "case_loose", LOOSE)
    toggles = [arc for _, _, made, _ in cells.check_sequence("case_loose") for arc in made if arc[:3] == ("A", "Q", "rise")]
    assert len(toggles) == 3
    tasks = [fake_walk("case_loose", slew, delays) for slew in cells.SLEWS]
    leakage = {walks.state_name("case_loose", vector, nodes): 1e-12 for vector, nodes in cells.reachable("case_loose")}
    entry = walks.tables("tt", "case_loose", tasks, leakage)
    arc = next(arc for arc in entry["arcs"] if arc["pin"] == "A" and "rise" in arc["tables"])
    assert arc["tables"]["rise"]["delay"].tolist() == [[0.3] * 5] * 5
    assert arc["tables"]["rise"]["slew"].tolist() == [[0.6] * 5] * 5
    assert arc["condition"] == "(B&!C)|(!B&C)|(B&C)"


def test_two_side_states_of_unequal_delay_in_both_orders(monkeypatch):
    monkeypatch.setitem(cells.CELLS, "case_loose", LOOSE)
    leakage = {walks.state_name("case_loose", vector, nodes): 1e-12 for vector, nodes in cells.reachable("case_loose")}
    for delays, expected in (([0.4, 0.1, 0.1], 0.4), ([0.1, 0.1, 0.4], 0.4), ([0.1, 0.2, 0.1], 0.2)):
        tasks = [fake_walk("case_loose", slew, delays) for slew in cells.SLEWS]
        arc = next(arc for arc in walks.tables("tt", "case_loose", tasks, leakage)["arcs"]
                   if arc["pin"] == "A" and "rise" in arc["tables"])
        assert arc["tables"]["rise"]["delay"][2][3] == expected


def test_rise_energy_takes_the_load_charge_at_the_end_of_the_window():
    # Expected: 2.5 pJ from the supply, less 1 pW for 10 ns, less the 200 fF
    # load charged to 3.0 V from 3.3 V (1.98 pJ), leaves 0.52 pJ. Taking the
    # full swing would give 0.322 pJ.
    tasks = [fake_walk("ids_c2_1", slew, [0.1]) for slew in cells.SLEWS]
    for task in tasks:
        for result in task.results:
            for point in result["steps"]:
                if point["outputs"].get("Q", {}).get("edge") == "rise":
                    point["supply"], point["outputs"]["Q"]["end"] = 2.5e-12, 3.0
    leakage = {walks.state_name("ids_c2_1", vector, nodes): 1e-12 for vector, nodes in cells.reachable("ids_c2_1")}
    arc = next(arc for arc in walks.tables("tt", "ids_c2_1", tasks, leakage)["arcs"]
               if arc["pin"] == "A" and "rise" in arc["tables"])
    assert arc["tables"]["rise"]["energy"][0][-1] == pytest.approx(0.52, abs=1e-6)


# BAD RUNS
def test_garbled_ngspice_output_of_a_walk_fails(tmp_path):
    task = walks.Walk("ids_c2_1", "tt", 0.1, cells.check_sequence("ids_c2_1"), folder=tmp_path)
    (tmp_path / "out0.txt").write_text(" time v(a) v(b) v(q) i(vvdd) i(va) i(vb)\n 0 0 0 0 0 0 0\n 1e-9 0 0 garbled 0 0 0\n")
    with pytest.raises(walks.WalkError, match=r"ids_c2_1 at tt, slew 0.1 ns, load 2 fF: .*cannot be read"):
        walks.read_walk(task)


def test_output_that_does_not_settle_fails():
    task = walks.Walk("ids_c2_1", "ss", 0.1, cells.check_sequence("ids_c2_1"))
    vdd = cells.CORNERS["ss"][1]
    time = np.linspace(0, task.stop * 1e-9, 20001)
    a, b = (np.zeros_like(time) for _ in range(2))
    for index, (pin, (vector, _), _, _) in enumerate(task.steps):
        begin, end = task.begins(index) * 1e-9, (task.begins(index) + task.ramp) * 1e-9
        wave = a if pin == "A" else b
        level = vector[pin] * vdd
        ramp = np.clip((time - begin) / (end - begin), 0, 1)
        wave[time >= begin] = (level + (vdd - 2 * level) * ramp)[time >= begin]
    stuck = np.full_like(time, vdd / 2)
    zeros = np.zeros_like(time)
    with pytest.raises(walks.WalkError, match=r"ids_c2_1 at ss, .*toggle 1 \(A rise\): Q did not settle to VSS"):
        walks.measure_walk(task, [time, a, b, stuck, zeros, zeros, zeros], 0.002, vdd)


def test_state_arc_without_when_stops_the_liberty():
    edge = {"delay": np.ones((5, 5)), "slew": np.ones((5, 5)), "energy": np.ones((5, 5))}
    entry = {"leakage": {"!A&!B&!Q": 1e-12}, "statetable": cells.statetable("ids_c2_1"),
             "capacitance": {pin: {"rise": 0.01, "fall": 0.01} for pin in ("A", "B")},
             "arcs": [{"pin": "A", "output": "Q", "sense": "positive_unate", "condition": "", "tables": {"rise": edge}}]}
    with pytest.raises(liberty.LibertyError, match="ids_c2_1 at ss: the arc A to Q rise of a state-holding cell has no when"):
        liberty.cell_group("ids_c2_1", entry, 30.0, "ss")
    entry["arcs"][0]["condition"] = "B"
    assert '        when : "B";' in liberty.cell_group("ids_c2_1", entry, 30.0, "ss")
