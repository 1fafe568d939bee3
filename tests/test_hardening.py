import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import hardening
from hardening import CATEGORIES, HardeningError, read_report, run_deck

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import hardening_cases  # noqa: E402


@pytest.fixture(scope="module")
def case_results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hardening")
    expected = hardening_cases.write(folder)
    with ThreadPoolExecutor(os.cpu_count()) as pool:
        runs = {name: pool.submit(run_deck, folder / f"{name}.gds", folder / f"{name}.lyrdb") for name in expected}
        return {name: (expected[name], run.result()[0]) for name, run in runs.items()}


@pytest.mark.parametrize("name", list(hardening_cases.CASES))
def test_case_markers(case_results, name):
    expected, counts = case_results[name]
    assert counts == {rule: expected.get(rule, 0) for rule in CATEGORIES}


@pytest.mark.parametrize("cell", ["ids_inv_1", "ids_tap_1", "ids_c2_1", "ids_c2s_1", "ids_xor2_1", "ids_fac_1", "ids_cd2_1"])
def test_cells_pass(cell, tmp_path):
    counts, _ = run_deck(ROOT / f"build/gds/{cell}.gds", tmp_path / f"{cell}.lyrdb")
    assert counts == dict.fromkeys(CATEGORIES, 0)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(HardeningError, match=r"absent\.gds: the GDS is missing"):
        run_deck(tmp_path / "absent.gds", tmp_path / "absent.lyrdb")


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "rules.toml"
    table.write_text("[hardening.drain_spacing\nvalue = 2.0\n")
    with pytest.raises(HardeningError, match=r"rules\.toml: the rule table cannot be read"):
        run_deck(ROOT / "build/gds/ids_inv_1.gds", tmp_path / "x.lyrdb", table)


def test_missing_table_fails(tmp_path):
    with pytest.raises(HardeningError, match=r"absent\.toml: the rule table is missing"):
        run_deck(ROOT / "build/gds/ids_inv_1.gds", tmp_path / "x.lyrdb", tmp_path / "absent.toml")


def test_missing_rule_fails(tmp_path):
    table = tmp_path / "rules.toml"
    text = hardening.TABLE.read_text()
    table.write_text(text.replace('rule = "HR.DRAIN"', 'rule = "HR.DRAINS"'))
    with pytest.raises(HardeningError, match=r"no hardening\.drain_spacing with rule = \"HR\.DRAIN\""):
        run_deck(ROOT / "build/gds/ids_inv_1.gds", tmp_path / "x.lyrdb", table)


def test_deck_crash_is_no_pass(tmp_path):
    broken = tmp_path / "broken.gds"
    broken.write_bytes(b"not a stream file")
    with pytest.raises(HardeningError, match="the hardening deck did not finish"):
        run_deck(broken, tmp_path / "broken.lyrdb")


def test_report_without_a_category_fails(tmp_path):
    report = tmp_path / "short.lyrdb"
    report.write_text("<report-database><categories><category><name>HR.RING.n</name></category></categories>"
                      "<items/></report-database>")
    with pytest.raises(HardeningError, match="no category HR.RING.p"):
        read_report(report)


def test_marker_of_unknown_category_fails(tmp_path):
    names = "".join(f"<category><name>{name}</name></category>" for name in CATEGORIES)
    report = tmp_path / "odd.lyrdb"
    report.write_text(f"<report-database><categories>{names}</categories>"
                      "<items><item><category>'HR.OTHER'</category></item></items></report-database>")
    with pytest.raises(HardeningError, match="unknown category HR.OTHER"):
        read_report(report)


def test_target_fails_on_a_marker(tmp_path):
    layout, _ = hardening_cases.ring_cut("ptap_gap", "ptap", 0.7, 1.0)
    layout.write(str(tmp_path / "ptap_gap.gds"))
    run = subprocess.run([sys.executable, str(ROOT / "rules/hardening.py"), str(tmp_path / "ptap_gap.gds"),
                          "--out", str(tmp_path), "--summary", str(tmp_path / "summary.md")],
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert "ptap_gap: 1 HR.RING.n" in run.stdout
    assert "| `ptap_gap` | 1 | 0 | 0 | 0 | 0 | 0 |" in (tmp_path / "summary.md").read_text()


# BLOCKS
@pytest.fixture(scope="module")
def block_results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hardening_blocks")
    expected = hardening_cases.write_blocks(folder)
    with ThreadPoolExecutor(os.cpu_count()) as pool:
        runs = {name: pool.submit(run_deck, folder / f"{name}.gds", folder / f"{name}.lyrdb", hardening.TABLE,
                                  folder / "groups.txt") for name in expected}
        return folder, {name: (expected[name], *run.result()) for name, run in runs.items()}


@pytest.mark.parametrize("name", list(hardening_cases.BLOCK_CASES))
def test_block_case_markers(block_results, name):
    _, results = block_results
    expected, counts, _, _ = results[name]
    assert counts == {rule: expected.get(rule, 0) for rule in CATEGORIES}


def test_block_least_distances(block_results):
    folder, results = block_results
    found = hardening.least_distances(results["pair_1p99_true_right"][3], folder / "groups.txt")
    assert found == {("HR.DRAIN", "join_t", "join_f"): (1.99, 6.0), ("HR.COPY", "copy_a", "joins"): (10.0, 30.0),
                     ("HR.COPY", "copy_a", "copy_b"): (None, 30.0), ("HR.COPY", "joins", "copy_b"): (16.56, 30.0)}


def test_block_missing_least_distance_fails(block_results):
    folder, results = block_results
    printed = results["groups_10p00"][3].replace("least HR.COPY joins copy_b", "least HR.COPY joins other")
    with pytest.raises(HardeningError, match="no least distance for HR.COPY joins copy_b"):
        hardening.least_distances(printed, folder / "groups.txt")


def test_block_garbled_least_distance_fails(block_results):
    folder, results = block_results
    printed = results["groups_10p00"][3].replace("10.000 30.0", "ten 30.0")
    with pytest.raises(HardeningError, match="printed 'ten'"):
        hardening.least_distances(printed, folder / "groups.txt")


def test_pair_of_a_missing_instance_fails(block_results, tmp_path):
    folder, _ = block_results
    groups = tmp_path / "groups.txt"
    groups.write_text(hardening_cases.GROUP_LIST.replace("row joins join_t join_f", "row joins join_t join_x")
                      .replace("pair join_t join_f", "pair join_t join_x"))
    with pytest.raises(HardeningError, match="join_x not in the GDS"):
        run_deck(folder / "pair_2p00_true_left.gds", tmp_path / "x.lyrdb", hardening.TABLE, groups)


@pytest.mark.parametrize("text", ["row joins join_t join_f\npair join_t join_f\n", "row copy_a a_cell\npair join_t\n",
                                  "rows copy_a a_cell\n", "row copy_a a-cell\n"])
def test_garbled_group_list_fails(block_results, tmp_path, text):
    folder, _ = block_results
    groups = tmp_path / "groups.txt"
    groups.write_text(text)
    with pytest.raises(HardeningError):
        run_deck(folder / "pair_2p00_true_left.gds", tmp_path / "x.lyrdb", hardening.TABLE, groups)


def test_block_target_reports_markers_and_distances(block_results, tmp_path):
    folder, _ = block_results
    run = subprocess.run([sys.executable, str(ROOT / "rules/hardening.py"), str(ROOT / "build/gds/ids_inv_1.gds"),
                          "--block", str(folder / "groups_9p99.gds"), "--groups", str(folder / "groups.txt"),
                          "--out", str(tmp_path), "--summary", str(tmp_path / "summary.md")],
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert "groups_9p99: 1 HR.COPY" in run.stdout
    assert "groups_9p99/column: no marker" in run.stdout
    text = (tmp_path / "summary.md").read_text()
    assert "| `groups_9p99` | 0 | 0 | 0 | 0 | 0 | 1 |" in text
    assert "| HR.COPY | `copy_a` and `joins` | 9.990 |" in text
    assert "| HR.COPY | `copy_a` and `copy_b` | more than 30 |" in text
