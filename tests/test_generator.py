import re
import subprocess
import sys

import klayout.db as db
import pytest

import ids_xor2_1
from generate import CELLS, build
from template import RULES, RuleError

GENERATE = [sys.executable, str(RULES.parent.parent / "layout" / "generate.py")]


def test_every_cell_builds():
    assert CELLS == ["ids_c2_1", "ids_c2s_1", "ids_inv_1", "ids_tap_1", "ids_xor2_1"]
    for name in CELLS:
        assert build(name).top.name == name


def test_unknown_cell_is_refused_and_nothing_written(tmp_path):
    out = tmp_path / "ids_nand9_1.gds"
    run = subprocess.run([*GENERATE, "ids_nand9_1", str(out)], capture_output=True, text=True)
    assert run.returncode != 0
    assert "unknown cell 'ids_nand9_1'" in run.stderr
    assert not out.exists()


def test_missing_rule_is_refused_and_nothing_written(tmp_path):
    table = tmp_path / "rules.toml"
    text = RULES.read_text()
    table.write_text(re.sub(r"\[kit\.cont_space\]\nrule = \"Cnt\.b\"\nvalue = 0\.18\n", "", text))
    assert "cont_space" not in table.read_text()
    out = tmp_path / "ids_inv_1.gds"
    run = subprocess.run([*GENERATE, "ids_inv_1", str(out), "--rules", str(table)], capture_output=True, text=True)
    assert run.returncode != 0
    assert f"{table}: no rule 'kit.cont_space'" in run.stderr
    assert not out.exists()


def test_missing_layer_is_refused(tmp_path):
    table = tmp_path / "rules.toml"
    table.write_text(RULES.read_text().replace("ThickGateOx = [44, 0]\n", ""))
    with pytest.raises(RuleError, match="no layer 'ThickGateOx'"):
        build("ids_tap_1", table)


def labels(cell):
    return sorted(text.text_string for text in cell.top.shapes(cell.layout.layer(*cell.rules.layer("Metal1_label"))).each())


def test_xor_builds_with_its_a_inputs_swapped(monkeypatch):
    swapped = {name: ({"A_T": "A_F", "A_F": "A_T"}.get(a, a), b) for name, (a, b) in ids_xor2_1.ELEMENTS.items()}
    monkeypatch.setattr(ids_xor2_1, "ELEMENTS", swapped)
    assert labels(build("ids_xor2_1")) == ["A_F", "A_T", "B_F", "B_T", "VDD", "VSS", "Y_F", "Y_T"]


def test_xor_inputs_on_four_metal2_tracks():
    cell = build("ids_xor2_1")
    runs = [shape.box for shape in cell.top.shapes(cell.layout.layer(*cell.rules.layer("Metal2"))).each()]
    assert sorted(round(box.center().y / 1000 / cell.site, 6) for box in runs) == list(ids_xor2_1.RUNS)
    vias = db.Region(cell.top.shapes(cell.layout.layer(*cell.rules.layer("Via1"))))
    assert [vias.interacting(db.Region(box)).count() for box in runs] == [4, 4, 4, 4]


def test_xor_too_narrow_is_refused(monkeypatch):
    monkeypatch.setattr(ids_xor2_1, "SITES", 69)
    with pytest.raises(RuleError, match="past the ring of a 33.12 um cell"):
        build("ids_xor2_1")
