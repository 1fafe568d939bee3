import re
import subprocess
import sys

import pytest

import ids_xor2_1
from generate import CELLS, build
from template import RULES, RuleError

GENERATE = [sys.executable, str(RULES.parent.parent / "layout" / "generate.py")]


def test_every_cell_builds():
    assert CELLS == ["ids_c2_1", "ids_c2s_1", "ids_cd2_1", "ids_fac_1", "ids_inv_1", "ids_tap_1", "ids_xor2_1"]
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
    layer = cell.layout.layer(*cell.rules.layer("Metal1_label"))
    return {text.text.string: (text.text.x, text.text.y) for text in cell.top.shapes(layer).each()}


def test_xor2_labels_follow_the_input_table(monkeypatch):
    drawn = labels(build("ids_xor2_1"))
    swap = {"A_T": "A_F", "A_F": "A_T"}
    monkeypatch.setattr(ids_xor2_1, "INPUTS", {name: tuple(swap.get(net, net) for net in nets)
                                               for name, nets in ids_xor2_1.INPUTS.items()})
    assert labels(build("ids_xor2_1")) == {swap.get(net, net): place for net, place in drawn.items()}


def test_xor2_refuses_inputs_the_routing_cannot_share(monkeypatch):
    monkeypatch.setitem(ids_xor2_1.INPUTS, "tf", ("A_F", "B_F"))
    with pytest.raises(RuleError, match="do not fit the routing"):
        build("ids_xor2_1")
