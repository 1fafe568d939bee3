import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "char"), str(ROOT / "benches" / "qcrit")]
import cells  # noqa: E402
import qcrit  # noqa: E402
import search  # noqa: E402
import shared  # noqa: E402
import spice  # noqa: E402

INVERTER = ROOT / "build" / "extracted" / "ids_inv_1.spice"
CASES = ROOT / "tests" / "cases"
STAND_INS = {"ids_c2_1": CASES / "ids_c2_1_standin.spice", "ids_c2s_1": CASES / "ids_c2s_1_standin.spice"}
FEMTO = 1e-15


def bench(folder, cell, netlist, corner="tt", only=None):
    folder.mkdir(parents=True, exist_ok=True)
    qcrit.write_header(folder / "header.spice", corner)
    return qcrit.Bench(cell, netlist, folder / "header.spice", folder, corner, only)


def threshold(charges):
    """A stand-in cell that flips at and above a known charge in each state,
    and the list of its probes."""
    probes = []

    def flips(target, index, purpose):
        probes.append((target, index, purpose))
        return search.charge(index) >= charges[target]
    return flips, probes


def least_grid_charge(above):
    return min(search.charge(index) for index in range(search.TOP + 1) if search.charge(index) >= above)


# BISECTION
def test_grid_ends_and_resolution():
    assert search.charge(0) == pytest.approx(1e-15)
    assert search.charge(search.TOP) == pytest.approx(1e-12)
    assert search.charge(1) / search.charge(0) == pytest.approx(1000 ** (1 / 256))


@pytest.mark.parametrize("known", [1.01 * FEMTO, 40 * FEMTO, 0.99e-12])
def test_bisection_finds_a_known_threshold(known):
    flips, probes = threshold({"held": known})
    index, weakest = search.least(["held"], flips)
    assert weakest == "held"
    assert search.charge(index) == pytest.approx(least_grid_charge(known))
    assert search.charge(index) / known < 1000 ** (1 / 256)
    # One run at 1 pC, eight steps, and a run at 1 fC only where every step flipped.
    assert [purpose for _, _, purpose in probes] == ["screen"] + ["bisect"] * (8 + (known < 2 * FEMTO))


def test_flip_at_the_least_charge_fails():
    flips, _ = threshold({"held": 0.99 * FEMTO})
    with pytest.raises(search.SearchError, match="flips at the least charge, 1 fC") as caught:
        search.least(["held"], flips)
    assert caught.value.target == "held"


def test_no_flip_at_the_greatest_charge_is_above_the_range():
    flips, probes = threshold({"held": 1.01e-12})
    assert search.least(["held"], flips) == (None, None)
    assert probes == [("held", search.TOP, "screen")]


@pytest.mark.parametrize("order", [["weak", "strong"], ["strong", "weak"]])
def test_least_over_states_in_both_orders(order):
    flips, probes = threshold({"weak": 30 * FEMTO, "strong": 60 * FEMTO})
    index, weakest = search.least(order, flips)
    assert weakest == "weak"
    assert search.charge(index) == pytest.approx(least_grid_charge(30 * FEMTO))
    # The stronger state, run second, is screened once at the weak state's charge.
    if order[0] == "weak":
        assert [target for target, _, _ in probes].count("strong") == 1


def test_screen_that_flips_is_bisected_below_the_first_state():
    flips, probes = threshold({"first": 60 * FEMTO, "second": 30 * FEMTO, "third": 45 * FEMTO})
    index, weakest = search.least(["first", "second", "third"], flips)
    assert weakest == "second"
    assert search.charge(index) == pytest.approx(least_grid_charge(30 * FEMTO))
    assert [purpose for target, _, purpose in probes if target == "third"] == ["screen"]


def result(name, charge, half=False, double=True):
    probe = qcrit.Probe(name, None, "down", 0.0, "", False, 0.0, 0.0, {})
    found = qcrit.Result(name, "n+", [("A=0", "down")], charge, probe)
    if charge is not None:
        found.half = qcrit.Probe(name, None, "down", charge / 2, "half", half, 0.0, 0.0, {})
        found.double = qcrit.Probe(name, None, "down", charge * 2, "double", double, 0.0, 0.0, {})
    return found


@pytest.mark.parametrize("reverse", [False, True])
def test_least_over_nodes_in_both_orders(reverse):
    results = [result("qn", 30e-15), result("q", 60e-15, half=True, double=False)]
    found = qcrit.figures(results[::-1] if reverse else results, "case")
    assert found == {"least_fc": pytest.approx(30), "half_flips": 1, "double_misses": 1, "unflipped_nodes": 0,
                     "struck_nodes": 2}


def test_every_node_above_the_range():
    found = qcrit.figures([result("qn", None), result("q", None)], "case")
    assert found["least_fc"] == pytest.approx(1000)
    assert found["unflipped_nodes"] == found["struck_nodes"] == 2


def test_a_bench_that_struck_nothing_fails():
    never = qcrit.Result("k1", "n+", [])
    with pytest.raises(qcrit.QcritError, match="nothing was struck"):
        qcrit.figures([never], "case")


# FLIP DECISION
WINDOW = np.linspace(0, 3e-9, 7)
RECOVERS = np.array([3.3, 3.3, 1.0, 2.5, 3.2, 3.3, 3.3])
STAYS = np.array([3.3, 3.3, 1.0, 0.4, 0.1, 0.0, 0.0])
DIPS = np.array([3.3, 3.3, 2.0, 2.9, 3.3, 3.3, 3.3])


@pytest.mark.parametrize("holds_state, wave, flipped", [
    (True, RECOVERS, False), (True, STAYS, True), (True, DIPS, False),
    (False, RECOVERS, True), (False, STAYS, True), (False, DIPS, False)])
def test_flip_decision(holds_state, wave, flipped):
    assert search.flipped({"q": 1}, {"q": wave}, 3.3, holds_state) is flipped
    assert search.flipped({"q": 0}, {"q": 3.3 - wave}, 3.3, holds_state) is flipped


def test_any_stored_net_decides():
    waves = {"q": np.full(7, 3.3), "xdut.qn": 3.3 - STAYS}
    assert search.flipped({"q": 1, "xdut.qn": 0}, waves, 3.3, True)
    assert search.margin({"q": 1, "xdut.qn": 0}, waves, 3.3) == pytest.approx(-1.65)


# NETLIST AND STATES
def test_junctions_come_from_device_lines(tmp_path):
    # The net named p1 carries only NMOS diffusions, and the device names
    # follow no pattern.
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* case\n.subckt ids_c2_1 A B Q VDD VSS\nX7 qn A p1 VSS sg13_hv_nmos w=1.2u\n"
                       "X3 p1 B VSS VSS sg13_hv_nmos\n+ w=1.2u l=0.45u\nX9 qn A VDD VDD sg13_hv_pmos w=2.8u\n"
                       "X1 Q qn VSS VSS sg13_hv_nmos w=1u\nX2 Q qn VDD VDD sg13_hv_pmos w=2u\nCw0 qn VSS 1f\n.ends\n")
    found = qcrit.read_netlist(netlist, "ids_c2_1")
    assert found.junctions == {"qn": {"n+", "p+"}, "p1": {"n+"}, "vss": {"n+"}, "vdd": {"p+"}, "q": {"n+", "p+"}}
    assert found.struck() == ["p1", "q", "qn"]
    assert found.net("Q") == "q" and found.net("qn") == "xdut.qn" and found.net("VSS") == "0"


def test_unknown_device_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt ids_inv_1 A Y VDD VSS\nX0 Y A VDD VDD sg13_hv_pmos w=1u\nD1 Y VSS dantenna\n.ends\n")
    with pytest.raises(qcrit.QcritError, match="device D1 is neither"):
        qcrit.read_netlist(netlist, "ids_inv_1")


def test_held_states_of_each_kind():
    netlist = qcrit.read_netlist(STAND_INS["ids_c2_1"], "ids_c2_1")
    states = qcrit.held_states(netlist)
    assert len(states) == len(cells.reachable("ids_c2_1")) == 6
    assert {state.label: state.levels for state in states}["A=1 B=0 IQ=1"] == {"q": 1, "xdut.qn": 0}
    inverter = qcrit.read_netlist(INVERTER, "ids_inv_1")
    assert [(state.label, state.levels) for state in qcrit.held_states(inverter)] == [("A=0", {"y": 1}),
                                                                                       ("A=1", {"y": 0})]


@pytest.mark.parametrize("junctions, volts, pull", [
    ({"n+"}, 3.3, "down"), ({"n+"}, 1.66, "down"), ({"n+"}, 1.64, None), ({"n+"}, 0.1, None),
    ({"p+"}, 0.0, "up"), ({"p+"}, 1.64, "up"), ({"p+"}, 1.66, None),
    ({"n+", "p+"}, 3.0, "down"), ({"n+", "p+"}, 0.3, "up")])
def test_polarity_follows_the_junction_and_the_level(junctions, volts, pull):
    assert qcrit.pull(junctions, volts, 3.3) == pull


# SIMULATION
def test_strike_source_delivers_the_charge_with_its_polarity():
    # 10 fC into 1 pF moves the node by 10 mV, down for an n+ strike.
    engine = shared.shared()
    lines = ["* qcrit case strike on a capacitor", qcrit.OPTIONS, "c1 node 0 1p", "r1 node 0 1t",
             qcrit.source_line("istrike0", "node"), *qcrit.pace_lines(), ".end"]
    engine.load(lines)
    try:
        for pull, sign in (("down", -1), ("up", 1)):
            engine.command(qcrit.alter("istrike0", pull, 10 * FEMTO))
            engine.command(f"tran {qcrit.STEP:g} {qcrit.WINDOW:g} 0 {qcrit.MAX_STEP:g}")
            final = engine.vectors(["node"])["node"][-1]
            engine.command("destroy all")
            assert final == pytest.approx(sign * 0.010, rel=5e-3)
    finally:
        engine.remove(lines[0])


def inverter_drive(corner):
    """The PMOS current that holds Y at VDD/2 with A low, and Y's capacitance
    from its admittance at 10 GHz."""
    section, vdd, temp, _ = cells.CORNERS[corner]
    engine = shared.shared()
    common = [spice.models(section), f".include {INVERTER}", f".temp {temp}", f"vvdd vdd 0 {vdd}", "va a 0 0",
              "xdut a y vdd 0 ids_inv_1"]
    found = {}
    for name, lines, analysis in (("current", [f"vforce y 0 {vdd / 2}"], "op"),
                                  ("admittance", ["iac 0 y dc 0 ac 1"], "ac lin 1 10g 10g")):
        title = f"* qcrit case inverter {name} at {corner}"
        engine.load([title, *common, *lines, ".end"])
        try:
            engine.command(analysis)
            if name == "current":
                found[name] = abs(engine.vectors(["vforce#branch"])["vforce#branch"][0])
            else:
                engine.command("let capacitance = imag(1 / v(y)) / (2 * pi * real(frequency))")
                found[name] = engine.vectors(["capacitance"])["capacitance"][0]
            engine.command("destroy all")
        finally:
            engine.remove(title)
    return found["current"], found["admittance"], vdd


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_inverter_against_a_fixed_step_and_a_hand_estimate(tmp_path, monkeypatch, corner):
    adaptive = bench(tmp_path / "adaptive", "ids_inv_1", INVERTER, corner, ["Y"])
    adaptive.run()
    found = adaptive.results[0]
    assert found.weakest.state.label == "A=0" and found.weakest.pull == "down"

    monkeypatch.setattr(qcrit, "MAX_STEP", 0.5e-12)
    fixed = bench(tmp_path / "fixed", "ids_inv_1", INVERTER, corner, ["Y"])
    fixed.run()
    assert found.charge == pytest.approx(fixed.results[0].charge, rel=0.1)

    # Y is held by a PMOS that supplies several times C VDD/2 over the pulse,
    # so C V/2 alone is far too low. The strike must outrun that current at
    # its peak, 0.697 Q / (tf - tr), and carry the node's own charge besides.
    current, capacitance, vdd = inverter_drive(corner)
    assert 1e-15 < capacitance < 20e-15
    peak = math.exp(-math.log(10) / 9) - math.exp(-10 * math.log(10) / 9)
    assert peak == pytest.approx(0.697, abs=1e-3)
    estimate = current * (qcrit.FALL - qcrit.RISE) / peak + capacitance * vdd / 2
    assert 0.75 < found.charge / estimate < 1.33


@pytest.mark.parametrize("cell", sorted(STAND_INS))
def test_stand_in_c_element(tmp_path, cell):
    run = bench(tmp_path, cell, STAND_INS[cell])
    run.run()
    found = run.figures()
    run.write_report(found)
    assert found["half_flips"] == found["double_misses"] == found["unflipped_nodes"] == 0
    assert 20 < found["least_fc"] < 200
    assert {result.node for result in run.results if result.exposed} >= {"qn", "Q", "n1", "p1"}
    exposed = {result.node: result.exposed for result in run.results}
    # p1 is low only while the inner PMOS joins it to a low qn, and the
    # keeper's inner nodes are never high.
    assert exposed["p1"] == [({"ids_c2_1": "A=0 B=1 IQ=1", "ids_c2s_1": "A=1 B=0 IQ=1"}[cell], "up")]
    if cell == "ids_c2_1":
        assert exposed["k1"] == exposed["k2"] == []
    nodes = (tmp_path / "nodes.csv").read_text()
    assert nodes.splitlines()[0].startswith("node,junctions,states,weakest_state,pull,critical_fc")
    assert len(list((tmp_path / "waves").glob("*_half_*.csv"))) == found["struck_nodes"]


def test_node_above_the_range_keeps_its_evidence(tmp_path):
    # 1 pC into 1 nF moves Y by about 1 mV.
    netlist = tmp_path / "loaded.spice"
    netlist.write_text(INVERTER.read_text().replace(".ends", "Cw9 Y VSS 1n\n.ends"))
    run = bench(tmp_path, "ids_inv_1", netlist)
    run.run()
    found = run.figures()
    assert found["least_fc"] == pytest.approx(1000)
    assert (found["unflipped_nodes"], found["struck_nodes"], found["probes"]) == (1, 1, 2)
    assert sorted(path.name for path in (tmp_path / "waves").iterdir()) == ["Y_state0_screen_1000fC.csv",
                                                                           "Y_state1_screen_1000fC.csv"]
    run.write_report(found)
    assert "| Y | n+ p+ | 2 | A=" in (tmp_path / "nodes.md").read_text()
    assert "> 1 pC" in (tmp_path / "nodes.md").read_text()


def test_signoff_run_prints_its_figures(tmp_path, monkeypatch, capsys):
    qcrit.write_header(tmp_path / "header.spice", "ss")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(INVERTER))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    assert qcrit.main(["ids_inv_1"]) == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert set(printed) == {"least_fc", "half_flips", "double_misses", "unflipped_nodes", "struck_nodes", "probes",
                            "seconds"}
    assert printed["probes"] == "12"
    assert (tmp_path / "nodes.md").read_text().count("| Y | n+ p+ | 2 | A=0 | down |") == 1


# BAD INPUT
def test_missing_node_fails(tmp_path, capsys):
    assert qcrit.main(["ids_c2_1", "--netlist", str(STAND_INS["ids_c2_1"]), "--corner", "tt", "--out", str(tmp_path),
                       "--node", "qx"]) == 1
    assert "ids_c2_1: node qx is not in the netlist" in capsys.readouterr().err


def test_missing_inner_net_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(cells.CELLS, "ids_c2_1", cells.CELLS["ids_c2_1"] | {"inner": {"qx": "!IQ"}})
    with pytest.raises(qcrit.QcritError, match="ids_c2_1: node qx is not in the netlist"):
        bench(tmp_path, "ids_c2_1", STAND_INS["ids_c2_1"])


def test_missing_netlist_fails(tmp_path, capsys):
    assert qcrit.main(["ids_c2_1", "--netlist", str(tmp_path / "none.spice"), "--corner", "tt", "--out",
                       str(tmp_path)]) == 1
    assert "ids_c2_1: the netlist" in capsys.readouterr().err


def test_signoff_run_without_its_files_fails(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert qcrit.main(["ids_inv_1"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_header_without_vdd_fails(tmp_path):
    (tmp_path / "header.spice").write_text("* tt\n.temp 25\n")
    with pytest.raises(qcrit.QcritError, match="sets no vdd"):
        qcrit.Bench("ids_inv_1", INVERTER, tmp_path / "header.spice", tmp_path, "tt")


GOOD = {"time": np.linspace(0, 3e-9, 5), "q": np.full(5, 3.3)}


@pytest.mark.parametrize("garbled, says", [
    ({"q": np.array([3.3, 3.3, np.nan, 3.3, 3.3])}, "not a number"),
    ({"time": np.linspace(0, 1.2e-9, 5)}, "not over the 3 ns window"),
    ({"q": np.full(4, 3.3)}, "has 4 points"),
    ({"time": np.array([0, 1e-9, 0.5e-9, 2e-9, 3e-9])}, "time runs backwards"),
    ({"q": np.full(5, 0.2)}, "out of the held state")])
def test_garbled_transient_fails(garbled, says):
    qcrit.check_waves(GOOD, {"q": 1}, 3.3)
    with pytest.raises(spice.SpiceError, match=says):
        qcrit.check_waves(GOOD | garbled, {"q": 1}, 3.3)
    with pytest.raises(spice.SpiceError, match="no vector q"):
        qcrit.check_waves({"time": GOOD["time"]}, {"q": 1}, 3.3)


def test_garbled_ngspice_output_stops_the_bench(tmp_path, monkeypatch):
    engine = shared.shared()
    vectors = engine.vectors

    def garbled(names):
        found = vectors(names)
        return found | {"time": found["time"][: len(found["time"]) // 2]} if "time" in names else found
    monkeypatch.setattr(engine, "vectors", garbled)
    run = bench(tmp_path, "ids_inv_1", INVERTER, only=["Y"])
    with pytest.raises(qcrit.QcritError, match=r"ids_inv_1 at tt, node Y, state A=0, 1000 fC pulled down: "
                                                r"y has \d+ points and time \d+"):
        run.run()


def test_unconverged_run_stops_the_bench(tmp_path):
    # A negative capacitance leaves the operating point alone but makes the
    # transient run away as soon as the strike moves Y.
    netlist = tmp_path / "unstable.spice"
    netlist.write_text(INVERTER.read_text().replace(".ends", "Cw9 Y VSS -8f\n.ends"))
    run = bench(tmp_path, "ids_inv_1", netlist)
    with pytest.raises(qcrit.QcritError, match=r"ids_inv_1 at tt, node Y, state A=0, 1000 fC pulled down: .*"
                                                r"[Tt]imestep too small"):
        run.run()
    assert shared.shared().numbers == {}
