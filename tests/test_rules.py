import re
import shutil

import pytest

import compare_kit
from template import RuleError, Rules


def test_table_matches_kit():
    assert compare_kit.differences() == []


def test_value_that_differs_fails(tmp_path):
    table = tmp_path / "rules.toml"
    text = compare_kit.TABLE.read_text()
    table.write_text(re.sub(r'(rule = "Act\.b"\nvalue = )0\.21', r"\g<1>0.2", text))
    assert compare_kit.differences(table) == ["kit.activ_space: Act.b is 0.21 in ihp-sg13g2, the table has 0.2"]


def test_unknown_rule_name_fails(tmp_path):
    table = tmp_path / "rules.toml"
    table.write_text(compare_kit.TABLE.read_text().replace('rule = "Act.b"', 'rule = "Act.zz"'))
    assert compare_kit.differences(table) == ["kit.activ_space: Act.zz is no rule of ihp-sg13g2"]


def test_missing_table_names_the_file(tmp_path):
    with pytest.raises(compare_kit.TableError, match=r"absent\.toml: the rule table is missing"):
        compare_kit.differences(tmp_path / "absent.toml")
    with pytest.raises(RuleError, match=r"absent\.toml: the rule table is missing"):
        Rules(tmp_path / "absent.toml")


def test_garbled_table_names_the_file(tmp_path):
    table = tmp_path / "garbled.toml"
    table.write_text("[kit.activ_space\nrule = ")
    with pytest.raises(compare_kit.TableError, match=r"garbled\.toml: the rule table cannot be read"):
        compare_kit.differences(table)
    with pytest.raises(RuleError, match=r"garbled\.toml: the rule table cannot be read"):
        Rules(table)


def test_entry_without_value_fails(tmp_path):
    table = tmp_path / "rules.toml"
    table.write_text('[kit.activ_space]\nrule = "Act.b"\n')
    with pytest.raises(compare_kit.TableError, match=r"kit\.activ_space needs a rule name and a numeric value"):
        compare_kit.differences(table)


def test_unknown_kit_fails():
    with pytest.raises(compare_kit.TableError, match=r"nokit.*missing"):
        compare_kit.differences(kit="nokit")


def test_generator_reads_only_rules_of_the_table(tmp_path):
    table = tmp_path / "rules.toml"
    shutil.copy(compare_kit.TABLE, table)
    rules = Rules(table)
    assert rules["kit.activ_space"] == 0.21
    with pytest.raises(RuleError, match=r"rules\.toml: no rule 'kit\.no_such_rule'"):
        rules["kit.no_such_rule"]
