import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "sequences"))
import sequences  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "sequences" / "sequences.py"
STANDIN = CASES / "ids_xor2_1_standin.spice"
AND_STANDIN = CASES / "ids_xor2_1_standin_and.spice"
EXTRACTED = ROOT / "build" / "extracted" / "ids_xor2_1.spice"  # written by make all
FAC_EXTRACTED = ROOT / "build" / "extracted" / "ids_fac_1.spice"
FAC_NOHYST = CASES / "ids_fac_1_standin_nohyst.spice"
XOR2 = sequences.describe("ids_xor2_1", ROOT / "verilog" / "ids_xor2_1.v")
XOR2_CHANGES = sequences.flatten(sequences.spacer_data_spacer(XOR2.pairs))


def signoff_run(folder, netlist, *options):
    """The script as a signoff command bench at tt: (exit code, figures, stderr)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(sequences.header("tt"))
    environment = os.environ | {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(netlist),
                                "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt"}
    done = subprocess.run([sys.executable, str(SCRIPT), "ids_xor2_1", *options], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        found = re.fullmatch(r"(\w+) = (\S+)", line)
        assert found, f"unparsed line '{line}'"
        figures[found.group(1)] = float(found.group(2))
    return done.returncode, figures, done.stderr


def crossing_wave(moments, crossings, vdd=3.3):
    """Volts that start low and cross VDD/2 at each given time, with steps of 10 ps."""
    volts, level = np.zeros(len(moments)), 0
    for moment in crossings:
        level = 1 - level
        volts[moments >= moment] = level * vdd
    return volts


# SEQUENCES
@pytest.mark.parametrize("pairs, count", [(["A", "B"], 16), (["A", "B", "CI"], 288)])
def test_sequence_count(pairs, count):
    found = sequences.spacer_data_spacer(pairs)
    assert len(found) == count
    assert len({tuple(sequence.changes) for sequence in found}) == count
    assert len(sequences.flatten(found)) == count * 2 * len(pairs)


@pytest.mark.parametrize("pairs", [["A", "B"], ["A", "B", "CI"]])
def test_each_sequence_is_spacer_data_spacer(pairs):
    for sequence in sequences.spacer_data_spacer(pairs):
        rails = {f"{pair}_{rail}": 0 for pair in pairs for rail in "TF"}
        for position, (rail, level) in enumerate(sequence.changes, 1):
            assert rails[rail] != level
            rails[rail] = level
            assert all(rails[f"{pair}_T"] + rails[f"{pair}_F"] <= 1 for pair in pairs)
            at_data = sum(rails.values())
            assert at_data == (position if position <= len(pairs) else 2 * len(pairs) - position)
        assert sum(rails.values()) == 0


# DESIGN REVIEW R1
# Both walks reach (A_T, A_F, B_T, B_F) = (0, 1, 0, 1) with both outputs high,
# and B_F falling then shows which C-element holds Y_T.
WALKS = {"first": ([("A_T", 1), ("B_F", 1), ("A_T", 0), ("A_F", 1), ("B_F", 0)], 0),
         "second": ([("A_F", 1), ("B_T", 1), ("B_T", 0), ("B_F", 1), ("B_F", 0)], 1)}


@pytest.mark.parametrize("netlist", [STANDIN, EXTRACTED], ids=["standin", "extracted"])
@pytest.mark.parametrize("walk", WALKS)
def test_r1_walks_keep_each_c_element_state(tmp_path, walk, netlist):
    changes, true_rail = WALKS[walk]
    result = sequences.bench("ids_xor2_1", netlist, sequences.header("tt"), tmp_path,
                             sequences=[sequences.Sequence(f"R1 {walk} walk", changes)])
    for found in (result.expected, result.levels):
        assert found[3] == {"Y_T": 1, "Y_F": 1}
        assert found[4] == {"Y_T": true_rail, "Y_F": 1}
    assert result.mismatches == []


# DESIGN REVIEW S2
def test_standin_matches_its_model(tmp_path):
    code, figures, error = signoff_run(tmp_path, STANDIN)
    assert code == 0, error
    assert (figures["sequences"], figures["changes"]) == (16, 64)
    assert (figures["mismatches"], figures["illegal_samples"]) == (0, 0)
    assert "0 of 128 outputs differ" in (tmp_path / "mismatches.txt").read_text()


def test_extracted_cell_matches_its_model(tmp_path):
    code, figures, error = signoff_run(tmp_path, EXTRACTED)
    assert code == 0, error
    assert (figures["sequences"], figures["changes"]) == (16, 64)
    assert (figures["mismatches"], figures["illegal_samples"]) == (0, 0)


def test_and_gate_minterms_give_mismatches(tmp_path):
    code, figures, error = signoff_run(tmp_path, AND_STANDIN)
    assert code == 0, error
    assert figures["mismatches"] > 0
    listed = (tmp_path / "mismatches.txt").read_text().splitlines()[3:]
    assert len(listed) == figures["mismatches"]
    assert all(re.search(r"\) +3 \(\w+ falls\) +Y_[TF] +1 +0 ", line) for line in listed)


# ILLEGAL SAMPLES AND LEVELS
def test_one_step_of_overlap_is_one_illegal_sample():
    supply = np.full(6, 3.3)
    outputs = {"Y_T": np.array([0, 3.3, 3.3, 3.3, 0, 0]), "Y_F": np.array([0, 0, 0, 3.3, 3.3, 0])}
    assert sequences.illegal_samples(XOR2, supply, outputs) == 1


@pytest.mark.parametrize("false_rail, count", [(1.6499, 0), (1.65, 0), (1.6501, 3)])
def test_illegal_threshold_is_half_the_supply(false_rail, count):
    supply = np.full(5, 3.3)
    outputs = {"Y_T": np.array([0, 3.3, 3.3, 3.3, 0]), "Y_F": np.array([0, false_rail, false_rail, false_rail, 0])}
    assert sequences.illegal_samples(XOR2, supply, outputs) == count


@pytest.mark.parametrize("true_rail, mismatches", [(1.6501, 0), (1.65, 1), (1.6499, 1)])
def test_level_threshold_is_half_the_supply(true_rail, mismatches):
    change = sequences.Change(1, "hand", 1, "A_T", 1)
    moments = np.array([0.0, sequences.begins(0), sequences.begins(1)])
    outputs = {"Y_T": np.array([0, 0, true_rail]), "Y_F": np.zeros(3)}
    found = sequences.compare(XOR2, [change], [{"Y_T": 1, "Y_F": 0}], moments, np.full(3, 3.3), outputs)
    assert len(found) == mismatches


# SLOWEST EDGE AND MARGIN
@pytest.mark.parametrize("first, second", [(0.4, 0.7), (0.7, 0.4)])
def test_slowest_edge_is_the_greatest(first, second):
    moments = np.arange(0, sequences.begins(3), 0.01)
    middle = sequences.RAMP / 2
    outputs = {"Y_T": crossing_wave(moments, [sequences.begins(0) + middle + first]),
               "Y_F": crossing_wave(moments, [sequences.begins(1) + middle + second])}
    delay, change, output = sequences.slowest_edge(moments, np.full(len(moments), 3.3), outputs, XOR2_CHANGES)
    assert delay == pytest.approx(max(first, second), abs=0.011)
    assert (change, output) == ((XOR2_CHANGES[0], "Y_T") if first > second else (XOR2_CHANGES[1], "Y_F"))


def test_edge_just_past_the_margin_fails():
    limit = sequences.SETTLE / sequences.MARGIN
    sequences.check_margin("ids_xor2_1", (limit - 0.001, XOR2_CHANGES[0], "Y_T"))
    with pytest.raises(sequences.BenchError, match="slowest edge"):
        sequences.check_margin("ids_xor2_1", (limit + 0.001, XOR2_CHANGES[0], "Y_T"))


# BAD INPUT
def test_missing_model_fails(tmp_path):
    code, _, error = signoff_run(tmp_path, STANDIN, "--model", str(tmp_path / "none.v"))
    assert code != 0
    assert "no Verilog model" in error


@pytest.mark.parametrize("value", ["x", "z"])
def test_unknown_model_output_fails(tmp_path, value):
    model = tmp_path / "ids_xor2_1.v"
    model.write_text((CASES / "sequences_xor2_x_model.v").read_text().replace("1'bx", f"1'b{value}"))
    cell = sequences.describe("ids_xor2_1", model)
    with pytest.raises(sequences.BenchError, match=rf"sequence 9 \(A=1 B=0, arrival A B, return A B\), "
                                                   rf"change 1 \(A_T rises\): the model's Y_T is {value}"):
        sequences.model(cell, XOR2_CHANGES, tmp_path / "icarus")


def test_model_log_without_its_end_fails():
    log = "start 0 0\n" + "".join(f"sample {index} 0 0\n" for index in range(len(XOR2_CHANGES)))
    with pytest.raises(sequences.BenchError, match="ended before its last sample"):
        sequences.read_model(XOR2, XOR2_CHANGES, log)
    with pytest.raises(sequences.BenchError, match=r"sequence 1 .*change 2 .*no sample"):
        sequences.read_model(XOR2, XOR2_CHANGES, log.replace("sample 1 0 0\n", "sample 1 0\n") + "finished\n")


def test_waveform_that_ends_early_fails():
    moments = np.arange(0, sequences.begins(3) + 1.0, 0.05)
    with pytest.raises(sequences.BenchError, match=r"sequence 1 \(A=0 B=0, arrival A B, return A B\), change 4 "
                                                   r"\(B_F falls\): the waveform has no sample"):
        sequences.sample_rows(moments, XOR2_CHANGES)


def test_waveform_with_a_gap_fails():
    moments = np.arange(0, sequences.begins(len(XOR2_CHANGES)) + 0.01, 0.05)
    end = sequences.begins(2)
    moments = moments[(moments < end - 0.5) | (moments > end + 0.01)]
    with pytest.raises(sequences.BenchError, match=r"sequence 1 .*change 2 .*no sample"):
        sequences.sample_rows(moments, XOR2_CHANGES)


def test_failed_simulation_fails(tmp_path):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(STANDIN.read_text().replace("sg13_hv_nmos", "no_such_model"))
    code, figures, error = signoff_run(tmp_path / "run", netlist)
    assert code != 0
    assert figures == {}
    assert "ngspice failed" in error


# OTHER CELLS
def test_single_rail_output_cell(tmp_path):
    model = tmp_path / "ids_cd2_1.v"
    model.write_text("`include \"ids_c2_udp.vh\"\nmodule ids_cd2_1 (A_T, A_F, B_T, B_F, CD);\n"
                     "  input A_T, A_F, B_T, B_F;\n  output CD;\n  wire a, b;\n\n"
                     "  or (a, A_T, A_F);\n  or (b, B_T, B_F);\n  ids_c2_udp done (CD, a, b);\nendmodule\n")
    cell = sequences.describe("ids_cd2_1", model)
    assert (cell.pairs, cell.outputs, cell.output_pairs) == (["A", "B"], ["CD"], [])
    changes = sequences.flatten(sequences.spacer_data_spacer(cell.pairs))
    found = [sample["CD"] for sample in sequences.model(cell, changes, tmp_path / "icarus")]
    assert found == [0, 1, 1, 0] * 16
    result = sequences.Result(16, 64, [], 0, (0.5, changes[1], "CD"), 1.0, [], [])
    assert "illegal_samples" not in sequences.report(cell, result)


# HYSTERESIS OF THE CARRY
# Two true inputs set CO_T, and it must hold while one of them is low again.
HOLD = [("A_T", 1), ("B_T", 1), ("A_T", 0), ("B_T", 0)]


def test_carry_holds_with_one_input_high(tmp_path):
    result = sequences.bench("ids_fac_1", FAC_EXTRACTED, sequences.header("tt"), tmp_path,
                             sequences=[sequences.Sequence("hysteresis walk", HOLD)])
    for found in (result.expected, result.levels):
        assert [levels["CO_T"] for levels in found] == [0, 1, 1, 0]
        assert all(levels["CO_F"] == 0 for levels in found)
    assert result.mismatches == []


def test_carry_without_hysteresis_gives_mismatches(tmp_path):
    fac = sequences.describe("ids_fac_1", ROOT / "verilog" / "ids_fac_1.v")
    chosen = sequences.spacer_data_spacer(fac.pairs)[:6]
    result = sequences.bench("ids_fac_1", FAC_NOHYST, sequences.header("tt"), tmp_path, sequences=chosen)
    assert result.mismatches
    assert {output for _, output, _, _, _ in result.mismatches} <= {"CO_T", "CO_F"}
