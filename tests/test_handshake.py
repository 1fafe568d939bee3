import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "adder"))
import handshake  # noqa: E402
from handshake import HandshakeError, Operation  # noqa: E402

VDD = 3.3
STEP = 0.001  # ns


# WORD JUDGE
# 15 + 0 + 1 = 16: S0 to S3 low, CO high.
SIXTEEN = [(0, 1), (0, 1), (0, 1), (0, 1), (1, 0)]


def test_judge_takes_the_sum():
    assert handshake.judge((15, 0, 1), SIXTEEN) == "correct"


def test_judge_finds_a_wrong_bit():
    rails = list(SIXTEEN)
    rails[2] = (1, 0)
    assert handshake.judge((15, 0, 1), rails) == "wrong"


def test_judge_flags_a_spacer_bit():
    rails = list(SIXTEEN)
    rails[0] = (0, 0)
    assert handshake.judge((15, 0, 1), rails) == "flagged"


def test_judge_flags_an_illegal_bit():
    rails = list(SIXTEEN)
    rails[4] = (1, 1)
    assert handshake.judge((15, 0, 1), rails) == "flagged"


@pytest.mark.parametrize("word", [(16, 0, 0), (0, -1, 0), (0, 0, 2)])
def test_judge_refuses_a_word_out_of_range(word):
    with pytest.raises(HandshakeError, match="out of range"):
        handshake.judge(word, SIXTEEN)


def test_judge_refuses_a_short_sample():
    with pytest.raises(HandshakeError, match="4 output rail pairs"):
        handshake.judge((15, 0, 1), SIXTEEN[:4])


# MARGINS
def ramp(time, edges):
    """A wave from 0 that moves to each (time, level) with a 0.1 ns ramp."""
    wave = np.zeros_like(time)
    level = 0.0
    for moment, target in edges:
        rising = np.clip((time - moment) / 0.1, 0, 1)
        wave = np.where(time >= moment, level + (target - level) * rising, wave)
        level = target
    return wave


def waves_of(cd_edges, rail_edges, end=40.0):
    time = np.arange(0, end, STEP)
    waves = {"time": time, "vdd": np.full_like(time, VDD), "cd": ramp(time, cd_edges)}
    for name in handshake.rails(handshake.OUTPUTS):
        waves[name.lower()] = ramp(time, rail_edges.get(name, []))
    return waves


def two_words(first_valid, first_cd, second_valid, second_cd, first_empty=8.0, first_fall=8.4):
    """Two operations on the false rails (0 + 0 + 0): the first output rail to
    settle does so 1 ns before the last one, at first_valid and second_valid,
    and CD rises at first_cd and second_cd. The outputs are spacer again at
    first_empty and CD falls at first_fall."""
    rails = {}
    for position, name in enumerate(f"{bit}_F" for bit in handshake.OUTPUTS):
        last = position == len(handshake.OUTPUTS) - 1
        rails[name] = [(first_valid - (0 if last else 1) - 0.05, VDD), (first_empty - 0.05, 0),
                       (second_valid - (0 if last else 1) - 0.05, VDD), (30.0, 0)]
    cd = [(first_cd - 0.05, VDD), (first_fall - 0.05, 0), (second_cd - 0.05, VDD), (32.0, 0)]
    operations = [Operation(0, present=1.0, take=first_cd + 1, rails=[(0, 1)] * 5, spacer=first_cd + 1),
                  Operation(1, present=12.0, take=second_cd + 1, rails=[(0, 1)] * 5, spacer=second_cd + 1)]
    return waves_of(cd, rails), operations


def test_margins_with_cd_after_the_outputs():
    waves, operations = two_words(first_valid=4.0, first_cd=4.5, second_valid=15.0, second_cd=15.2)
    rise, fall, width = handshake.margins(waves, operations)
    assert rise == pytest.approx(0.2, abs=0.01)
    assert fall == pytest.approx(0.4, abs=0.01)
    assert width == pytest.approx(15.2 - 8.4, abs=0.01)


def test_margins_with_cd_before_the_last_output():
    waves, operations = two_words(first_valid=4.0, first_cd=4.5, second_valid=15.6, second_cd=15.2)
    rise, _, _ = handshake.margins(waves, operations)
    assert rise == pytest.approx(-0.4, abs=0.01)


def test_least_margin_is_found_in_either_operation():
    waves, operations = two_words(first_valid=4.0, first_cd=4.1, second_valid=15.0, second_cd=15.9)
    assert handshake.margins(waves, operations)[0] == pytest.approx(0.1, abs=0.01)
    waves, operations = two_words(first_valid=4.0, first_cd=4.9, second_valid=15.0, second_cd=15.1)
    assert handshake.margins(waves, operations)[0] == pytest.approx(0.1, abs=0.01)


def test_fall_margin_with_cd_before_the_outputs_reach_spacer():
    waves, operations = two_words(4.0, 4.5, 15.0, 15.2, first_empty=8.6, first_fall=8.3)
    assert handshake.margins(waves, operations)[1] == pytest.approx(-0.3, abs=0.01)


def test_operation_without_a_cd_rise_fails():
    waves, operations = two_words(4.0, 4.5, 15.0, 15.2)
    operations[1].take = None
    with pytest.raises(HandshakeError, match="word 1: CD did not complete"):
        handshake.margins(waves, operations)


def test_illegal_samples_count_both_rails_high():
    waves = waves_of([], {"S2_T": [(1.0, VDD)], "S2_F": [(2.0, VDD), (3.0, 0)]}, end=5.0)
    assert handshake.illegal_samples(waves) == pytest.approx(round(1.0 / STEP), abs=2)


def test_crossing_is_interpolated():
    time = np.array([0.0, 1.0, 2.0])
    assert handshake.crossings(time, np.array([0.0, 1.0, 3.0]), 2.0, True) == [1.5]
    assert handshake.crossings(time, np.array([3.0, 1.0, 0.0]), 2.0, True) == []
    assert handshake.crossings(time, np.array([3.0, 1.0, 0.0]), 2.0, False) == [0.5]


# ENVIRONMENT LOG
def test_log_is_read_by_word():
    log = ("present 0 at 15.0000\ntake 0 at 19.8520 rails 01 01 01 01 10\nspacer 0 at 19.8520\n"
           "present 1 at 24.1360\nstall 1 at 2024.1360 rising\nspacer 1 at 2024.1360\n")
    first, second = handshake.read_log(log, 2)
    assert (first.take, first.rails[4], first.spacer) == (19.852, (1, 0), 19.852)
    assert second.take is None and second.stalls == ["rising"]


def test_log_missing_a_word_fails():
    with pytest.raises(HandshakeError, match="presented words \\[0\\], not 0 to 1"):
        handshake.read_log("present 0 at 15.0000\n", 2)


def test_garbled_waveforms_fail(tmp_path):
    (tmp_path / "waves.txt").write_text("time v(vdd)\n0 3.3\n1e-9 x\n")
    with pytest.raises(HandshakeError, match="cannot be read"):
        handshake.read_waves(tmp_path / "waves.txt")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(HandshakeError, match="extracted netlist is missing"):
        handshake.block_ports(tmp_path / "adder4.spice")


def test_unknown_word_stops_the_environment():
    with pytest.raises(HandshakeError, match="out of range"):
        handshake.environment([(15, 0, 1), (0, 16, 0)], [3.3])


def test_waveform_without_a_cd_edge_fails():
    waves, operations = two_words(4.0, 4.5, 15.0, 15.2)
    waves["cd"] = np.zeros_like(waves["time"])
    with pytest.raises(HandshakeError, match="word 0: no CD rise"):
        handshake.margins(waves, operations)


def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(HandshakeError, match="ngspice wrote no waveforms"):
        handshake.read_waves(tmp_path / "waves.txt")



# TIME STEP
# A 1 ps step on the extracted block took over 20 minutes for 7 ns and then
# stopped with "timestep too small", so the second simulation takes 10 ps.
def test_cd_margin_against_a_finer_step(tmp_path):
    header = handshake.corner_header("tt")
    with ThreadPoolExecutor(2) as pool:
        runs = [pool.submit(handshake.first_margin, tmp_path / f"step_{step}", handshake.EXTRACTED, header,
                            (15, 0, 1), 3.3, step) for step in (handshake.MAX_STEP, 0.01)]
        coarse, fine = (run.result() for run in runs)
    assert fine > 0.3
    assert coarse == pytest.approx(fine, rel=0.05)


# SAG FIGURES
LEVELS = [3.3, 1.0, 0.6, 3.3]
WORDS = [(15, 0, 1), (5, 10, 1), (7, 9, 0), (15, 0, 1)]


def taken(index, present, take, rails=SIXTEEN):
    return Operation(index, present, take=take, rails=rails, spacer=take)


def test_sag_figures_of_a_stall_at_the_lowest_level():
    operations = [taken(0, 10.0, 15.0), taken(1, 30.0, 60.0, [(0, 1), (0, 1), (0, 1), (0, 1), (1, 0)]),
                  Operation(2, 100.0, stalls=["rising"]), taken(3, 2200.0, 2206.0)]
    found = handshake.sag_figures(operations, WORDS, LEVELS, end=2210.0)
    assert found["lowest_vdd_v"] == 1.0
    assert found["longest_gap_ns"] == pytest.approx(2146.0)
    assert (found["wrong_results"], found["resumed"], found["completed"], found["stalls"]) == (0, 1, 3, 1)


def test_sag_figures_count_a_wrong_word():
    seventeen = [(1, 0), (0, 1), (0, 1), (0, 1), (1, 0)]
    operations = [taken(index, 10.0 * index + 1, 10.0 * index + 5) for index in range(4)]
    operations[1].rails = seventeen
    found = handshake.sag_figures(operations, WORDS, LEVELS, end=50.0)
    assert found["lowest_vdd_v"] == 0.6
    assert (found["wrong_results"], found["flagged_results"]) == (1, 0)


def test_sag_without_a_completed_operation_fails():
    operations = [Operation(index, 10.0 * index, stalls=["rising"]) for index in range(4)]
    with pytest.raises(HandshakeError, match="no operation completed"):
        handshake.sag_figures(operations, WORDS, LEVELS, end=50.0)


def test_flagged_word_is_no_completion():
    operations = [taken(0, 10.0, 15.0), taken(1, 30.0, 60.0), taken(2, 100.0, 101.0, [(0, 0)] * 5),
                  taken(3, 2200.0, 2206.0)]
    found = handshake.sag_figures(operations, WORDS, LEVELS, end=2210.0)
    assert (found["lowest_vdd_v"], found["flagged_results"], found["completed"]) == (1.0, 1, 3)


def test_word_held_back_while_cd_is_high_is_read():
    log = ("present 0 at 15.0000\ntake 0 at 19.8520 rails 01 01 01 01 10\nspacer 0 at 19.8520\n"
           "stall 0 at 2019.8520 falling\nstall 1 at 4029.8520 falling\n")
    first, second = handshake.read_log(log, 2)
    assert first.stalls == ["falling"]
    assert second.present is None and second.stalls == ["not presented, CD still high"]


def test_environment_compiles(tmp_path):
    text = handshake.environment(handshake.SAG_WORDS, handshake.SAG_LEVELS).text
    (tmp_path / "environment.v").write_text(text)
    done = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "environment.vvp"), str(tmp_path / "environment.v")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
