import re
from pathlib import Path

import pytest

import density_report
from density_report import DensityError, read_all

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "build" / "density_cases"  # written by tests/cases/density/make_cases.py in make test
RUN = ROOT / "build" / "density"
DECK = density_report.default_deck()


def statuses(results):
    return {result.rule.name: result.status for result in results}


@pytest.fixture(autouse=True)
def cases_built():
    assert (CASES / "no_rules.lyrdb").is_file(), f"{CASES} holds no density cases (make test writes them)"


def edited(tmp_path, name, old, new):
    """A copy of a case with old replaced, old being a string or a pattern."""
    text = (CASES / name).read_text()
    pattern = old if isinstance(old, re.Pattern) else re.compile(re.escape(old))
    text, found = pattern.subn(new, text)
    assert found
    path = tmp_path / name
    path.write_text(text)
    return path


def run_main(tmp_path, database, log, status, runner_log=None):
    summary = tmp_path / "density.md"
    code = density_report.main(["--deck", str(DECK), "--database", str(database), "--log", str(log),
                                "--runner-log", str(runner_log or CASES / "runner.log"), "--runner-status", str(status),
                                "--summary", str(summary)])
    return code, summary


# DECK SOURCE
def test_rules_are_taken_from_the_kit_deck():
    rules = density_report.deck_rules(DECK)
    assert {"AFil.g", "AFil.g3", "GFil.g", "M1.j", "M5.k", "M1Fil.h", "M5Fil.k", "TM2.d", "LBE.i",
            "Slt.i_M1", "Slt.i_TM2"} <= set(rules)
    assert {rule.kind for rule in rules.values()} == {"global", "window", "slit"}
    assert rules["M3.j"].description == "5.17. M3.j: Min. global Metal3 density [%]: 35.00."
    assert rules["M2Fil.h"].window == (800.0, 800.0)
    assert (rules["AFil.g1"].bound, rules["AFil.g1"].limit) == ("Max", 55.0)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(DensityError, match=r"absent\.drc: the kit's density deck is missing"):
        density_report.deck_rules(tmp_path / "absent.drc")


# CASES
def test_all_pass_case():
    _, _, results = read_all(DECK, CASES / "pass.lyrdb", CASES / "pass.log", 0)
    assert set(statuses(results).values()) == {"pass"}
    assert sum(result.markers for result in results) == 0
    measured = {result.rule.name: result.measured for result in results}
    assert measured["M3.j"] == "40.00 %"
    assert measured["M3Fil.h"] == "every window within the limit"


def test_failing_case():
    _, _, results = read_all(DECK, CASES / "fail.lyrdb", CASES / "fail.log", 1)
    failed = {result.rule.name: result for result in results if result.status != "pass"}
    assert set(failed) == {"M3.j", "M2Fil.h"}
    assert (failed["M3.j"].markers, failed["M3.j"].measured) == (1, "20.00 %")
    assert (failed["M2Fil.h"].markers, failed["M2Fil.h"].measured) == (2, "worst of 2 windows 10.00 %")
    assert "filler.py" in failed["M3.j"].fix


def test_garbled_case_fails():
    with pytest.raises(DensityError, match=r"garbled\.lyrdb: the database cannot be read"):
        read_all(DECK, CASES / "garbled.lyrdb", CASES / "fail.log", 1)


def test_case_without_rules_fails():
    with pytest.raises(DensityError, match=r"no_rules\.lyrdb: the database lists no density rule"):
        read_all(DECK, CASES / "no_rules.lyrdb", CASES / "pass.log", 0)


def test_case_missing_a_rule_fails():
    with pytest.raises(DensityError, match=r"rule Slt\.i_TM1 is missing from the database"):
        read_all(DECK, CASES / "missing_rule.lyrdb", CASES / "pass.log", 0)


# BAD INPUT
def test_missing_database_fails(tmp_path):
    with pytest.raises(DensityError, match=r"absent\.lyrdb: the deck wrote no database"):
        read_all(DECK, tmp_path / "absent.lyrdb", CASES / "pass.log", 0)


def test_other_database_fails(tmp_path):
    database = edited(tmp_path, "pass.lyrdb", "rule_decks/density.drc", "hardening.lydrc")
    with pytest.raises(DensityError, match="not written by the density deck"):
        read_all(DECK, database, CASES / "pass.log", 0)


def test_rule_not_run_fails(tmp_path):
    log = edited(tmp_path, "pass.log", "Executing rule M4.k\n", "\n")
    with pytest.raises(DensityError, match=r"the deck's log shows no run of rule M4\.k"):
        read_all(DECK, CASES / "pass.lyrdb", log, 0)


def test_unfinished_deck_fails(tmp_path):
    log = edited(tmp_path, "pass.log", re.compile(r"KLayout DRC run for density table completed in [\d.]+ seconds"), "")
    with pytest.raises(DensityError, match="the deck did not finish"):
        read_all(DECK, CASES / "pass.lyrdb", log, 0)


def test_unknown_category_fails(tmp_path):
    database = edited(tmp_path, "pass.lyrdb", "<name>Slt.i_M1</name>", "<name>Slt.i_M0</name>")
    with pytest.raises(DensityError, match=r"category Slt\.i_M0 is no rule of the deck"):
        read_all(DECK, database, CASES / "pass.log", 0)


def test_description_not_the_decks_fails(tmp_path):
    database = edited(tmp_path, "fail.lyrdb", "Metal3 density [%]: 35.00.", "Metal3 density [%]: 30.00.")
    with pytest.raises(DensityError, match=r"the description of M3\.j is not the deck's"):
        read_all(DECK, database, CASES / "fail.log", 1)


def test_density_beyond_limit_without_marker_fails():
    with pytest.raises(DensityError, match=r"Metal3 at 20\.00 %, beyond M3\.j, but the database has no marker"):
        read_all(DECK, CASES / "pass.lyrdb", CASES / "fail.log", 0)


def test_runner_status_against_database_fails():
    with pytest.raises(DensityError, match="the kit's runner exited 1, where the database calls for 0"):
        read_all(DECK, CASES / "pass.lyrdb", CASES / "pass.log", 1)


def test_windows_on_a_small_layout_are_not_evaluated(tmp_path):
    log = edited(tmp_path, "pass.log", "(0,0;1000,1000)", "(0,0;800,1000)")
    _, _, results = read_all(DECK, CASES / "pass.lyrdb", log, 0)
    unevaluated = {name for name, status in statuses(results).items() if status == "not evaluated"}
    assert unevaluated == {name for name, rule in density_report.deck_rules(DECK).items() if rule.kind == "window"}


# REPORT
def test_report_of_passing_case(tmp_path):
    # The logs carry the times of the run that wrote them, so the test sets known ones.
    log = edited(tmp_path, "pass.log", re.compile(r"completed in [\d.]+ seconds"), "completed in 0.82 seconds")
    started = re.compile(r"^# Logfile created on \S+ \S+ \+0000", re.M)
    log.write_text(started.sub("# Logfile created on 2026-12-20 07:58:45 +0000", log.read_text(), count=1))
    runner_log = edited(tmp_path, "runner.log", re.compile(r"Total DRC Run time: [\d.]+ seconds"),
                        "Total DRC Run time: 4.81 seconds")
    code, summary = run_main(tmp_path, CASES / "pass.lyrdb", log, 0, runner_log)
    text = summary.read_text()
    assert code == 0
    assert "## Rules not met" not in text
    assert "`make density` at " in text and "KLayout 0.30.8, 2026-12-20 07:58 +0000" in text
    assert "The deck took 0.82 s on 1 thread, and the kit's runner 4.81 s in all." in text


def test_report_of_failing_case(tmp_path, capsys):
    code, summary = run_main(tmp_path, CASES / "fail.lyrdb", CASES / "fail.log", 1)
    text = summary.read_text()
    assert code == 1
    assert "density: not met: M3.j, M2Fil.h; not evaluated: none" in capsys.readouterr().err
    assert "| M3.j | 5.17. M3.j: Min. global Metal3 density [%]: 35.00. | 20.00 % | 1 | fail |" in text
    assert re.search(r"^- M3\.j \(fail\): Metal3 fill", text, re.MULTILINE)


def test_garbled_case_writes_no_report(tmp_path, capsys):
    code, summary = run_main(tmp_path, CASES / "garbled.lyrdb", CASES / "fail.log", 1)
    assert code == 1
    assert "the database cannot be read" in capsys.readouterr().err
    assert not summary.exists()


# ROUTED BLOCK
def test_block_database():
    assert (RUN / "run_drc.status").is_file(), f"{RUN} holds no density run of the block (make density)"
    database, log = RUN / "adder4_adder4_density.lyrdb", RUN / "adder4_adder4_density.log"
    status = int((RUN / "run_drc.status").read_text())
    top, deck_log, results = read_all(DECK, database, log, status)
    assert top == "adder4"

    violated = re.search(r"Violated rules are : \{(.*)\}", (RUN / "run_drc.log").read_text())
    runner_failed = set(re.findall(r"'([^']+)'", violated.group(1))) if violated else set()
    assert {name for name, result in statuses(results).items() if result == "fail"} == runner_failed

    windows = [result.rule for result in results if result.rule.kind == "window"]
    small = {rule.name for rule in windows if min(deck_log["size"]) <= min(rule.window)}
    assert {result.rule.name for result in results if result.status == "not evaluated"} == small
