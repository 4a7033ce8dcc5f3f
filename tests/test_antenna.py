"""Tests of layout/antenna.py, the reader of the kit's antenna deck report that `make antenna` judges by: a clean
report, violations counted by rule, a report of another cell or another deck, a garbled or missing report, and a
deck that exited non-zero with nothing reported (tests/cases/antenna/*.xml, written here in the deck's report
format, a KLayout report database).
Expected failures (xfail): none.
"""
import pytest

from project import ROOT, load
antenna = load("antenna", "layout/antenna.py")
CASES = ROOT / "tests" / "cases" / "antenna"


def test_clean_report_passes():
    ok, line = antenna.judge(CASES / "clean.xml", "ramp_core", 0)
    assert ok and line == "antenna ramp_core: clean (4 rules)"


def test_violations_fail_with_each_rule_counted():
    ok, line = antenna.judge(CASES / "violation.xml", "ramp_core", 1)
    assert not ok and line.endswith("FAIL, Ant.b_Metal3 x2, Ant.b_Metal4 x1")
    # the count decides, not the deck's exit status
    assert not antenna.judge(CASES / "violation.xml", "ramp_core", 0)[0]


@pytest.mark.parametrize("case, cell, rc, said", [
    ("other_cell.xml", "ramp_core", 0, "is not the antenna deck's report on ramp_core"),
    ("clean.xml", "cmp_vl", 0, "is not the antenna deck's report on cmp_vl"),
    ("other_deck.xml", "ramp_core", 0, "is not the antenna deck's report"),
    ("garbled.xml", "ramp_core", 0, "no readable report"),
    ("missing.xml", "ramp_core", 1, "no readable report"),
    ("clean.xml", "ramp_core", 1, "the deck exited 1 with an empty report"),
])
def test_reports_that_cannot_pass(case, cell, rc, said):
    ok, line = antenna.judge(CASES / case, cell, rc)
    assert not ok and said in line


def test_main_exit_status_and_arguments(capsys):
    assert antenna.main(["antenna.py", str(CASES / "clean.xml"), "ramp_core", "0"]) == 0
    assert antenna.main(["antenna.py", str(CASES / "violation.xml"), "ramp_core", "1"]) == 1
    assert antenna.main(["antenna.py", str(CASES / "clean.xml"), "ramp_core", "x"]) == 1
    assert antenna.main(["antenna.py", str(CASES / "clean.xml")]) == 2
