import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "upset"))
import upset  # noqa: E402

SCRIPT = ROOT / "benches" / "upset" / "upset.py"
NETLIST = ROOT / "block" / "adder4.v"
FAULT = ROOT / "tests" / "faults" / "adder_second_copy_removed.patch"
FIGURES = ("wrong_words", "struck_nodes", "flagged_words", "stalls", "masked", "control_wrong_words", "runs", "seconds")
S1_NODE = "a_bit0_s.minterm_ft"  # C(P0_F, CI_T) of bit 0's sum in copy A


def rails(bits):
    """Output rails S0_T, S0_F ... CO_F of five levels, each 0, 1, 'spacer' or 'illegal'."""
    names = {0: "01", 1: "10", "spacer": "00", "illegal": "11"}
    return "".join(names[bit] for bit in bits)


def edited_netlist(folder, old, new):
    text = NETLIST.read_text()
    assert old in text
    path = Path(folder) / "adder4.v"
    path.write_text(text.replace(old, new))
    return path


def script(folder, *options):
    """(exit code, figures, stderr) of the bench run as signoff runs it."""
    done = subprocess.run([sys.executable, str(SCRIPT), *options], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})
    figures = {}
    for line in done.stdout.splitlines():
        found = re.fullmatch(r"(\w+) = (\S+)", line)
        assert found, f"unparsed line '{line}'"
        figures[found.group(1)] = float(found.group(2))
    return done.returncode, figures, done.stderr


# WORD JUDGE
@pytest.mark.parametrize("bits, verdict", [
    ((0, 0, 0, 1, 0), "masked"),
    ((1, 0, 0, 1, 0), "wrong"),
    ((0, 0, 0, 0, 1), "wrong"),
    (("spacer", 0, 0, 1, 0), "flagged"),
    ((0, 0, "illegal", 1, 0), "flagged"),
    ((1, "spacer", 0, 0, "illegal"), "flagged"),
], ids=["correct", "one_bit_wrong", "carry_wrong", "spacer_bit", "illegal_bit", "spacer_and_illegal"])
def test_judge(bits, verdict):
    assert upset.judge(rails(bits), (3, 5, 0)) == verdict


def test_judge_carry_out():
    assert upset.judge(rails((1, 1, 1, 1, 1)), (15, 15, 1)) == "masked"
    assert upset.judge(rails((1, 1, 1, 1, 0)), (15, 15, 1)) == "wrong"


@pytest.mark.parametrize("taken", ["01010110x1", "010101100", "01010110011"])
def test_unreadable_word_fails(taken):
    with pytest.raises(upset.BenchError, match="not ten levels"):
        upset.judge(taken, (3, 5, 0))


# WORD LIST
def carries(word):
    first, second, carry = word
    found = [carry]
    for bit in range(4):
        found.append(int(((first >> bit) & 1) + ((second >> bit) & 1) + found[-1] >= 2))
    return found


def test_words_cover_every_chain_length_and_both_values_of_every_bit():
    longest = set()
    for word in upset.WORDS:
        upset.check_word(word)
        runs = "".join(map(str, carries(word))).split("0")
        longest.add(max(len(run) for run in runs))
    assert longest == set(range(6))
    for bit in range(4):
        assert {(word[0] >> bit) & 1 for word in upset.WORDS} == {0, 1}
        assert {(word[1] >> bit) & 1 for word in upset.WORDS} == {0, 1}
        assert {upset.expected(word)[bit] for word in upset.WORDS} == {0, 1}
    assert {word[2] for word in upset.WORDS} == {0, 1}
    assert {upset.expected(word)[4] for word in upset.WORDS} == {0, 1}
    assert (0, 0, 0) in upset.WORDS


def test_every_pair_is_held_back_once_for_each_word():
    found = upset.cases(((3, 5, 0), (9, 7, 1)))
    assert [case.number for case in found] == list(range(18))
    for word in ((3, 5, 0), (9, 7, 1)):
        assert sorted(case.last for case in found if case.word == word) == sorted(upset.PAIRS)


@pytest.mark.parametrize("word", [(3, 16, 0), (-1, 2, 0), (3, 5, 2), ("3", 5, 0), (3, 5), (3, 5, True), [3, 5, 0]])
def test_garbled_word_fails(word, tmp_path):
    with pytest.raises(upset.BenchError, match=re.escape(f"word {word!r}")):
        upset.bench(tmp_path, words=((0, 0, 0), word))


# NETLISTS
def test_block_nodes():
    block = upset.read_block()
    kinds = {}
    for node in block.nodes:
        kinds[node.kind] = kinds.get(node.kind, 0) + 1
    assert kinds == {"copy_a ids_xor2_1": 32, "copy_a ids_fac_1": 8, "joins ids_c2s_1": 10,
                     "joins ids_cd2_1": 3, "joins ids_c2_1": 2}


def test_simulation_netlist_has_no_supplies_and_private_inputs():
    block = upset.read_block()
    text = upset.simulation(block, block.text)
    assert ".VDD(" not in text and ".VSS(" not in text
    instances = upset.read_netlist(text)
    for node in block.nodes:
        for pin, net in instances[node.instance].pins.items():
            if pin in block.models[node.cell].inputs:
                assert net == f"{node.instance}_{pin}_private"
                original = block.instances[node.instance].pins[pin]
                assert f"assign {net} = {original};" in text
    assert instances["b_bit0_s"].pins == {pin: net for pin, net in block.instances["b_bit0_s"].pins.items()
                                          if pin not in ("VDD", "VSS")}


def test_control_feeds_every_join_from_copy_a():
    block = upset.read_block()
    control = upset.read_netlist(upset.control(block))
    joins = upset.joins(block)
    assert len(joins) == 10
    for name in joins:
        first, second = block.instances[name].pins["A"], block.instances[name].pins["B"]
        assert first.startswith("a_") and second.startswith("b_")
        assert control[name].pins["A"] == control[name].pins["B"] == first
    changed = [name for name in block.instances if control[name].pins != block.instances[name].pins]
    assert sorted(changed) == sorted(joins)


def test_missing_node_fails(tmp_path):
    start = NETLIST.read_text().index("  ids_fac_1  a_bit2_c")
    end = NETLIST.read_text().index(";", start) + 1
    path = edited_netlist(tmp_path, NETLIST.read_text()[start:end], "")
    with pytest.raises(upset.BenchError, match="a_bit2_c"):
        upset.bench(tmp_path / "run", netlist=path, words=((0, 0, 0),))


def test_unknown_node_fails(tmp_path):
    with pytest.raises(upset.BenchError, match="a_bit9_s.minterm_ft"):
        upset.bench(tmp_path, words=((0, 0, 0),), nodes=["a_bit9_s.minterm_ft"])


def test_model_without_the_primitive_fails(tmp_path):
    models = tmp_path / "verilog"
    shutil.copytree(ROOT / "verilog", models)
    path = models / "ids_fac_1.v"
    path.write_text(path.read_text().replace("ids_th23_udp rail_t", "ids_maj_udp rail_t"))
    with pytest.raises(upset.BenchError, match="rail_t"):
        upset.bench(tmp_path / "run", models=models, words=((0, 0, 0),))


# CHOICE OF STATES
@pytest.fixture(scope="module")
def surveyed(tmp_path_factory):
    block = upset.read_block()
    return block, upset.survey(block, upset.simulation(block, block.text), upset.cases(),
                               tmp_path_factory.mktemp("survey"))


def node(block, name):
    return next(node for node in block.nodes if node.name == name)


def test_node_waiting_for_the_carry_in_is_chosen(surveyed):
    block, states = surveyed
    target = node(block, S1_NODE)
    flips = [flip for flip in upset.choose(block.nodes, states) if flip.node == target]
    held = [flip for flip in flips if flip.case.word == (0, 0, 0) and flip.case.last == "CI"]
    assert len(held) == 1
    assert (held[0].pin, held[0].level) == ("B_T", 1)
    assert states[held[0].case].inputs[target] == (1, 0)


def test_node_waiting_beside_another_pending_output_is_not_chosen(surveyed):
    block, states = surveyed
    case = next(case for case in states if case.word == (1, 0, 1) and case.last == "CI")
    target = node(block, "a_bit0_s.minterm_tf")  # C(P0_T, CI_F), with S1 also waiting for CI
    assert upset.waiting(target, states[case])
    assert upset.pending(states[case].rails, str(case)) == ["S0", "S1"]
    assert not [flip for flip in upset.choose(block.nodes, states) if flip.case == case]


def test_join_never_waits_while_every_other_output_is_valid(surveyed):
    block, states = surveyed
    flips = upset.choose(block.nodes, states)
    assert not [flip for flip in flips if flip.node.name.startswith("join_")]
    assert {flip.node.kind for flip in flips} == {"copy_a ids_xor2_1", "copy_a ids_fac_1", "joins ids_cd2_1",
                                                  "joins ids_c2_1"}
    assert all(len(upset.pending(states[flip.case].rails, "")) == 1 for flip in flips)


def test_held_state_does_not_depend_on_the_earlier_order(surveyed, tmp_path, monkeypatch):
    block, states = surveyed
    monkeypatch.setattr(upset, "ARRIVAL", tuple(reversed(upset.ARRIVAL)))
    words = ((5, 3, 0), (12, 4, 0))
    reversed_states = upset.survey(block, upset.simulation(block, block.text), upset.cases(words), tmp_path)
    for case, held in reversed_states.items():
        same = next(other for other in states if other.word == case.word and other.last == case.last)
        assert held == states[same]


# DESIGN REVIEW S1
# A0 = B0 = 0 with CI = F awaited: copy A's C(P0_F, CI_T) flipped to 1
# completes S0 = 1 while every other output is valid.
def test_s1_gives_a_wrong_word_on_the_control_only(tmp_path):
    result = upset.bench(tmp_path, words=((0, 0, 0), (12, 4, 0)), nodes=[S1_NODE])
    for outcomes in (result.outcomes, result.control):
        assert all(outcome.flip.node.name == S1_NODE for outcome in outcomes)
    control = {(outcome.flip.case.word, outcome.flip.case.last): outcome for outcome in result.control}
    adder = {(outcome.flip.case.word, outcome.flip.case.last): outcome for outcome in result.outcomes}
    for word in ((0, 0, 0), (12, 4, 0)):
        assert control[(word, "CI")].verdict == "wrong"
        assert control[(word, "CI")].word[:2] == "10"
        assert adder[(word, "CI")].verdict == "masked"
    assert result.count("wrong") == 0


# SIMULATION FAILURES
def test_compile_error_fails(tmp_path):
    path = edited_netlist(tmp_path, "  // ACKNOWLEDGE", "  assign = ;\n  // ACKNOWLEDGE")
    with pytest.raises(upset.BenchError, match="iverilog failed"):
        upset.bench(tmp_path / "run", netlist=path, words=((0, 0, 0),))


def test_vvp_error_fails(tmp_path):
    models = tmp_path / "verilog"
    shutil.copytree(ROOT / "verilog", models)
    path = models / "ids_inv_1.v"
    path.write_text(path.read_text().replace("  not (Y, A);", "  not (Y, A);\n  initial #30 $fatal(1, \"broken\");"))
    with pytest.raises(upset.BenchError, match="vvp exited with 1"):
        upset.bench(tmp_path / "run", models=models, words=((0, 0, 0),))


def test_time_out_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(upset, "RUN_NS", 5.0)
    with pytest.raises(upset.BenchError, match="limit of simulated time"):
        upset.bench(tmp_path, words=((0, 0, 0),))


def test_word_the_model_cannot_evaluate_fails(tmp_path):
    path = edited_netlist(tmp_path, ".Y_T(a_p0_t), .Y_F(a_p0_f)", ".Y_T(a_p0_cut), .Y_F(a_p0_f)")
    with pytest.raises(upset.BenchError, match=r"word A=0 B=0 CI=0 with CI last: the model cannot evaluate"):
        upset.bench(tmp_path / "run", netlist=path, words=((0, 0, 0),))


def test_unparsed_line_fails():
    with pytest.raises(upset.BenchError, match="cannot read: 'start now'"):
        upset.read_log("start now\nfinished\n", "here")
    with pytest.raises(upset.BenchError, match="ended before its last run"):
        upset.read_log("cleared 0 1\n", "here")


# WHOLE BENCH
def test_bench_meets_the_specification(tmp_path):
    code, figures, error = script(tmp_path)
    assert code == 0, error
    assert tuple(figures) == FIGURES
    assert figures["wrong_words"] == 0
    assert figures["struck_nodes"] >= 40
    assert figures["control_wrong_words"] >= 1
    assert figures["flagged_words"] + figures["stalls"] + figures["masked"] == figures["runs"]
    assert (tmp_path / "adder_flips.txt").is_file() and (tmp_path / "nodes.txt").is_file()


def test_second_copy_removed_gives_wrong_words(tmp_path):
    (tmp_path / "block").mkdir()
    shutil.copy(NETLIST, tmp_path / "block" / "adder4.v")
    patched = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    code, figures, error = script(tmp_path / "run", "--netlist", str(tmp_path / "block" / "adder4.v"))
    assert code == 0, error
    assert figures["wrong_words"] > 0
    assert figures["wrong_words"] == figures["control_wrong_words"]


def test_bench_failure_prints_no_figures(tmp_path):
    path = edited_netlist(tmp_path, "  ids_c2_1  cd_all ", "  ids_c2_1  cd_every ")
    code, figures, error = script(tmp_path / "run", "--netlist", str(path))
    assert code != 0 and not figures
    assert "cd_all" in error


# TRANSISTOR NODES
def test_every_struck_node_is_a_net_of_the_extracted_block():
    block = upset.read_block()
    found = upset.transistor_nodes(block, upset.EXTRACTED)
    assert len(found) == len(block.nodes)
    assert found["a_bit0_s.minterm_tf"] == "xa_bit0_s_qn_tf"


def test_extracted_block_without_a_struck_node_fails(tmp_path):
    extracted = tmp_path / "adder4.spice"
    extracted.write_text(upset.EXTRACTED.read_text().replace("xa_bit0_s_qn_tf", "xa_bit0_s_renamed"))
    with pytest.raises(upset.BenchError, match="node a_bit0_s.minterm_tf: its net xa_bit0_s_qn_tf is not in"):
        upset.transistor_nodes(upset.read_block(), extracted)
