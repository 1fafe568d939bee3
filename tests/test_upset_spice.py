import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "upset"))
import upset  # noqa: E402
import upset_spice  # noqa: E402
from upset_spice import SpiceUpsetError  # noqa: E402

CASE = upset.Case(0, (0, 0, 0), "CI")
JOIN = upset.Node("join_s0_t", "state", "ids_c2s_1", "joins", "Q", ("A", "B"))
DETECTOR = upset.Node("cd_s01", "state", "ids_cd2_1", "joins", "CD", ("a_or", "b_or"))
MINTERM = upset.Node("a_bit0_s", "minterm_ft", "ids_xor2_1", "copy_a", "M_FT", ("A_F", "B_T"))


@pytest.fixture(scope="module")
def block():
    return upset.read_block()


# CHOICE
def test_pick_prefers_a_class_that_differs_on_the_control():
    candidates = [("first", "masked", "masked"), ("second", "flagged", "flagged"), ("third", "masked", "wrong")]
    assert upset_spice.pick(candidates)[0] == "third"
    assert upset_spice.pick(candidates[::-1])[0] == "third"


def test_pick_then_prefers_a_class_other_than_masked():
    candidates = [("first", "masked", "masked"), ("second", "flagged", "flagged")]
    assert upset_spice.pick(candidates)[0] == "second"
    assert upset_spice.pick(candidates[::-1])[0] == "second"


def test_pick_of_nothing_is_none():
    assert upset_spice.pick([]) is None


def test_pulses_cover_the_joins_and_the_detector_ors(block):
    targets = upset.pulse_targets(block)
    assert len([net for node, net in targets if node.cell == "ids_c2s_1"]) == 10
    assert {net for node, net in targets if node.cell == "ids_cd2_1"} == {"a_or", "b_or"}
    assert len(targets) == 16


def test_every_kind_gets_a_node(block, tmp_path):
    chosen, counts = upset_spice.choose(block, tmp_path)
    assert list(counts) == [choice.kind for choice in chosen]
    assert [choice.kind for choice in chosen] == [kind for kind, _ in upset_spice.kinds(block)]
    sums = next(choice for choice in chosen if choice.kind == "sum XOR2 minterm")
    assert (sums.adder, sums.control) == ("masked", "wrong")


# NETS
def test_storage_net_of_a_state_node_holds_the_inverted_state():
    # A node at 0 is set by forcing a low input high, and its storage net is high.
    assert upset_spice.storage_net(upset.Flip(MINTERM, CASE, "B_T", 1)) == ("xa_bit0_s_qn_ft", 1)
    assert upset_spice.storage_net(upset.Flip(MINTERM, CASE, "A_F", 0)) == ("xa_bit0_s_qn_ft", 0)


def test_storage_net_of_a_pulsed_join_and_or_output():
    assert upset_spice.storage_net(upset.Flip(JOIN, CASE, "Q", 1, pulse=True)) == ("xjoin_s0_t_qn", 1)
    assert upset_spice.storage_net(upset.Flip(DETECTOR, CASE, "a_or", 1, pulse=True)) == ("xcd_s01_a_or", 0)
    assert upset_spice.storage_net(upset.Flip(DETECTOR, CASE, "b_or", 0, pulse=True)) == ("xcd_s01_b_or", 1)


NETLIST = """.subckt adder4 a_s0_t b_s0_t S0_T VDD VSS
X1 xjoin_s0_t_n1 a_s0_t VSS VSS sg13_hv_nmos w=0.6u l=0.45u
X2 xjoin_s0_t_qn b_s0_t xjoin_s0_t_n1 VSS sg13_hv_nmos w=0.6u l=0.45u
X3 xjoin_s0_t_p1 a_s0_t VDD VDD sg13_hv_pmos w=1.4u l=0.45u
X4 xjoin_s0_t_qn b_s0_t xjoin_s0_t_p1 VDD sg13_hv_pmos w=1.4u l=0.45u
X5 b_s0_t xb_bit0_s_qn_tf VSS VSS sg13_hv_nmos w=1u l=0.45u
C1 b_s0_t VSS 1f
.ends
"""


def test_control_moves_the_join_gates_to_copy_a():
    swapped = upset_spice.swap_gates(NETLIST.splitlines(), {"join_s0_t": ("b_s0_t", "a_s0_t")})
    assert [line.split()[2] for line in swapped if line.startswith("X")] == ["a_s0_t"] * 4 + ["xb_bit0_s_qn_tf"]
    assert "X5 b_s0_t xb_bit0_s_qn_tf VSS VSS" in "\n".join(swapped)


def test_control_with_unequal_gates_fails():
    lines = NETLIST.replace("X4 xjoin_s0_t_qn b_s0_t", "X4 xjoin_s0_t_qn a_s0_t").splitlines()
    with pytest.raises(SpiceUpsetError, match="join join_s0_t: 3 gates on copy A's rail and 1 on copy B's"):
        upset_spice.swap_gates(lines, {"join_s0_t": ("b_s0_t", "a_s0_t")})


def test_control_without_the_join_fails():
    lines = NETLIST.replace("xjoin_s0_t", "xjoin_s1_t").splitlines()
    with pytest.raises(SpiceUpsetError, match="join join_s0_t: 0 gates"):
        upset_spice.swap_gates(lines, {"join_s0_t": ("b_s0_t", "a_s0_t")})


def test_control_of_the_extracted_block_swaps_every_join(block):
    if not upset.EXTRACTED.is_file():
        pytest.fail(f"{upset.EXTRACTED} is missing; make builds it")
    text = upset.EXTRACTED.read_text()
    control = upset_spice.control_netlist(text, block)
    for name in upset.joins(block):
        rail = name.removeprefix("join_").replace("co_", "c3_")
        gates = [line.split()[2] for line in control.splitlines() if f" x{name}_" in f" {line}"]
        assert f"b_{rail}" not in gates and gates.count(f"a_{rail}") >= 2


def test_junctions_read_drains_and_sources():
    found = upset_spice.junctions(NETLIST)
    assert found["xjoin_s0_t_qn"] == {"n+", "p+"}
    assert found["b_s0_t"] == {"n+"}
    assert "a_s0_t" not in found


# STRIKE
def test_strike_carries_the_charge_with_its_polarity():
    lines = upset_spice.strike_lines([("xa_n", "down", 1e-12), ("xb_n", "up", 0.5e-12)], 22.0)
    down, up = (line for line in lines if line.startswith("istrike"))
    amplitude = float(down.split("exp(0 ")[1].split()[0])
    assert amplitude * (upset_spice.FALL - upset_spice.RISE) == pytest.approx(1e-12)
    assert float(up.split("exp(0 ")[1].split()[0]) == pytest.approx(-amplitude / 2)
    assert "xadder.xa_n 0" in down and "2.2e-08" in down


def test_strike_current_integrates_to_the_charge():
    # The double exponential of the bench, integrated by hand against the closed form Q.
    time = np.linspace(0, 3e-9, 300001)
    amplitude = 1e-12 / (upset_spice.FALL - upset_spice.RISE)
    current = amplitude * (np.exp(-time / upset_spice.FALL) - np.exp(-time / upset_spice.RISE))
    assert np.trapezoid(current, time) == pytest.approx(1e-12, rel=1e-3)


def test_environment_compiles(tmp_path):
    env, moment = upset_spice.strike_environment(CASE, 3.3)
    assert moment == pytest.approx(8.0)
    (tmp_path / "environment.v").write_text(env.text)
    done = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "environment.vvp"),
                           str(tmp_path / "environment.v")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "ci_t = 1" not in env.text and "ci_f = 1;" in env.text


# WORD CLASS
def waves(rises):
    time = np.linspace(0, 40, 401)
    cd = np.zeros_like(time)
    for start, end in rises:
        cd[(time >= start) & (time < end)] = 3.3
    return {"time": time, "vdd": np.full_like(time, 3.3), "cd": cd}


TAKEN = "take 0 at 25.0000 rails {}\nspacer 0 at 26.0000\nfinished at 30.0000\n"


def test_word_class_masked_wrong_and_flagged():
    sampled = waves([(23.0, 27.0)])
    assert upset_spice.word_class(CASE, TAKEN.format("01 01 01 01 01"), sampled, "x") == ("masked", "0101010101")
    assert upset_spice.word_class(CASE, TAKEN.format("10 01 01 01 01"), sampled, "x")[0] == "wrong"
    assert upset_spice.word_class(CASE, TAKEN.format("00 01 01 01 01"), sampled, "x")[0] == "flagged"
    assert upset_spice.word_class(CASE, TAKEN.format("11 01 01 01 01"), sampled, "x")[0] == "flagged"


def test_word_class_stalls():
    assert upset_spice.word_class(CASE, "stall 0 at 62.0000 rising\n", waves([]), "x") == ("stall", "")
    log = TAKEN.format("01 01 01 01 01") + "stall 0 at 46.0000 falling\n"
    assert upset_spice.word_class(CASE, log, waves([(23.0, 40.0)]), "x")[0] == "stall"


def test_word_taken_without_a_cd_edge_fails():
    with pytest.raises(SpiceUpsetError, match="node a: a word was taken at 25.000 ns without a CD edge"):
        upset_spice.word_class(CASE, TAKEN.format("01 01 01 01 01"), waves([]), "node a")


def test_log_without_a_word_or_stall_fails():
    with pytest.raises(SpiceUpsetError, match="neither a taken word nor a stall"):
        upset_spice.word_class(CASE, "present 0 at 12.0000\n", waves([]), "node a")


def test_short_word_fails():
    with pytest.raises(SpiceUpsetError, match="not five bits"):
        upset_spice.word_class(CASE, TAKEN.format("01 01 01 01"), waves([(23.0, 27.0)]), "node a")


# FIGURES
def test_figures_count_disagreements():
    def run(expected, found):
        return None, expected, upset_spice.Run("x", found, "", 1.0)
    result = upset_spice.Result([run("masked", "masked"), run("wrong", "flagged")], {}, None, 3.0)
    lines = upset_spice.figures(result)
    assert "disagreements = 1" in lines and "runs = 2" in lines and "shared" not in lines


def test_figures_of_a_shared_strike_without_a_wrong_word():
    result = upset_spice.Result([], {}, (None, [], None, [(1e-12, None)]), 3.0)
    lines = upset_spice.figures(result)
    assert "shared_wrong_at_1pc = 0" in lines and "shared_least_fc" not in lines and "shared_runs = 1" in lines


def test_missing_netlist_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "upset" / "upset_spice.py"), "--corner", "tt",
                           "--netlist", str(tmp_path / "none.spice"), "--folder", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "there is no extracted netlist" in done.stderr and "runs =" not in done.stdout


# BAD INPUT
def test_netlist_without_a_struck_net_fails(block, tmp_path):
    chosen, _ = upset_spice.choose(block, tmp_path)
    text = upset.EXTRACTED.read_text().replace("xa_bit0_p_qn_tf", "xa_bit0_p_gone")
    with pytest.raises(SpiceUpsetError, match=r"node a_bit0_p\.minterm_tf, word A=0 B=0 CI=0 with CI last: .*"
                                              r"no net xa_bit0_p_qn_tf"):
        upset_spice.plan_strikes(chosen, text)


def test_failed_run_names_the_node_and_word(tmp_path):
    netlist = tmp_path / "adder4.spice"
    netlist.write_text("* no block here\n")
    held = upset.Held("0001010101", "0", {}, {})
    with pytest.raises(SpiceUpsetError, match="join join_s0_t.Q, word A=0 B=0 CI=0 with CI last, adder: "):
        upset_spice.strike_run(tmp_path / "run", netlist, "* tt\n.param vdd=3.3\n", CASE, held,
                               [("xjoin_s0_t_qn", "down", 1e-12)], f"join join_s0_t.Q, {CASE}, adder")
