import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches" / "spacing")]
import node_spacing  # noqa: E402
import report  # noqa: E402

# Two true nodes against two false nodes, with the supplies that the tables
# leave out.
ROWS = [("n1_tf", "n1_tt", 2.5), ("n1_tf", "Y_F", 4.0), ("Y_T", "n1_tt", 3.0), ("Y_T", "Y_F", 6.0),
        ("VSS", "VSS", 0.6), ("n1_tf", "VDD", 2.0)]
CHARGES = {"tt": {"n1_tf": "70", "Y_T": "> 1 pC", "n1_tt": "72", "Y_F": "> 1 pC"},
           "ss": {"n1_tf": "55", "Y_T": "> 1 pC", "n1_tt": "56", "Y_F": "> 1 pC"}}


def result(rows=ROWS):
    least = min(rows, key=lambda row: row[2])
    return node_spacing.DualRail(SimpleNamespace(cell="case_pair"), rows, least, 2.0)


def write_nodes(folder, corner, rows):
    path = folder / "qcrit_xor2" / corner
    path.mkdir(parents=True)
    (path / "nodes.csv").write_text("node,critical_fc\n" + "".join(f"{node},{charge}\n" for node, charge in rows))


# TABLES
def test_matrix_places_each_distance_under_its_pair():
    headers, rows = report.matrix(result(), CHARGES)
    assert headers == ["true node", "critical charge (fC)", "n1_tt", "Y_F"]
    assert rows[0] == ["`n1_tf`", "70 / 55", "2.500", "4.000"]
    assert rows[1] == ["`Y_T`", "> 1 pC / > 1 pC", "3.000", "6.000"]
    assert rows[2] == ["critical charge (fC)", "", "72 / 56", "> 1 pC / > 1 pC"]


def test_node_without_critical_charge_fails():
    charges = {"tt": dict(CHARGES["tt"]), "ss": dict(CHARGES["ss"])}
    del charges["ss"]["n1_tt"]
    with pytest.raises(report.ReportError, match="at ss has no node n1_tt"):
        report.matrix(result(), charges)


def test_page_names_the_least_distance_with_the_supplies_counted():
    found = {"case_pair": (result(), *report.matrix(result(), CHARGES))}
    text = report.page(found, "abc1234")
    assert "The least distance is 0.600 um, between `VSS` (true) and `VSS` (false), so HR.DRAIN (2 um) is not met." in text
    assert "at abc1234" in text


# BAD INPUT
def test_missing_run_fails(tmp_path):
    with pytest.raises(report.ReportError, match="nodes.csv is missing"):
        report.critical_charges("ids_xor2_1", "tt", tmp_path)


def test_run_without_its_columns_fails(tmp_path):
    path = tmp_path / "qcrit_xor2" / "tt"
    path.mkdir(parents=True)
    (path / "nodes.csv").write_text("node,charge\nn1_tf,70\n")
    with pytest.raises(report.ReportError, match="no node and critical_fc columns"):
        report.critical_charges("ids_xor2_1", "tt", tmp_path)


def test_run_is_read_by_node(tmp_path):
    write_nodes(tmp_path, "tt", [("n1_tf", "70"), ("Y_T", "> 1 pC")])
    assert report.critical_charges("ids_xor2_1", "tt", tmp_path) == {"n1_tf": "70", "Y_T": "> 1 pC"}


def test_cell_without_a_bench_fails(tmp_path, capsys):
    assert report.main(["--runs", str(tmp_path), "--out", str(tmp_path / "out.md"), "ids_nokit_1"]) == 1
    assert "no qcrit bench is known" in capsys.readouterr().err
    assert not (tmp_path / "out.md").exists()


# SINGLE OUTPUT
PAIRS = [("a_or", "b_or", 3.0), ("a_or", "CD", 1.5), ("b_or", "CD", 2.5), ("a_or", "VSS", 0.4)]
SINGLE = {"tt": {"a_or": "120", "b_or": "121", "CD": "122"}, "ss": {"a_or": "90", "b_or": "91", "CD": "92"}}


def test_all_pairs_fills_the_upper_triangle_and_finds_the_closest():
    headers, rows, closest = report.all_pairs(PAIRS, SINGLE, "case_single")
    assert headers == ["node", "critical charge (fC)", "b_or", "CD"]
    assert rows == [["`a_or`", "120 / 90", "3.000", "1.500"], ["`b_or`", "121 / 91", "", "2.500"]]
    assert closest == ("a_or", "CD", 1.5)


def test_closest_pair_is_found_in_either_order():
    swapped = [("a_or", "b_or", 1.0), ("a_or", "CD", 1.5), ("b_or", "CD", 2.5)]
    assert report.all_pairs(swapped, SINGLE, "case_single")[2] == ("a_or", "b_or", 1.0)
    assert report.all_pairs(list(reversed(swapped)), SINGLE, "case_single")[2] == ("a_or", "b_or", 1.0)


def test_single_output_node_without_critical_charge_fails():
    charges = {"tt": dict(SINGLE["tt"]), "ss": {"a_or": "90", "b_or": "91"}}
    with pytest.raises(report.ReportError, match="at ss has no node CD"):
        report.all_pairs(PAIRS, charges, "case_single")
