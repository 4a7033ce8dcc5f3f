"""Tests of flow/run.py's readers: slack from its per-corner timing reports and the detailed router's violation count
from its log, on excerpts in tests/cases/flow/ written by hand in the tools' formats (the slow and fast reports
carry the figures of a real run, cut short). Known answers with setup, hold, slow and fast all different, so a swap
shows; a negative slack stays negative; a missing, empty, truncated or garbled report fails, and so does an
unconstrained one (INF), one with check_setup findings and one whose Liberty is not its corner's.
The flow itself is not run here (flow/run.py runs it, about 3 minutes).
Expected failures (xfail): none.
"""
from pathlib import Path

import pytest

from project import ROOT, load  # noqa: E402
CASES = ROOT / "tests" / "cases" / "flow"
flow = load("flow_run", "flow/run.py")


def text(name):
    return flow.read_report(CASES / name)


@pytest.mark.parametrize("name, corner, setup, hold", [
    ("sta_slow.rpt", "slow", 4.0910, 0.3207),
    ("sta_fast.rpt", "fast", 5.6911, 0.1461),
])
def test_slacks_known_answers(name, corner, setup, hold):
    assert flow.read_slacks(text(name), corner) == pytest.approx((setup, hold), abs=1e-9)


def test_setup_and_hold_not_swapped_whatever_the_line_order():
    # the report's min line first: still (max, min) = (setup, hold)
    lines = text("sta_slow.rpt").splitlines()
    i = lines.index("worst slack max 4.0910")
    lines[i], lines[i + 1] = lines[i + 1], lines[i]
    assert flow.read_slacks("\n".join(lines), "slow") == pytest.approx((4.0910, 0.3207), abs=1e-9)


@pytest.mark.parametrize("name, asked", [("sta_slow.rpt", "fast"), ("sta_fast.rpt", "slow")])
def test_a_corners_report_is_not_read_as_the_other(name, asked):
    with pytest.raises(flow.FlowError, match="corner"):
        flow.read_slacks(text(name), asked)


def test_a_report_with_the_other_corners_liberty_fails():
    with pytest.raises(flow.FlowError, match="Liberty"):
        flow.read_slacks(text("sta_wrong_liberty.rpt"), "slow")


def test_negative_slack_stays_negative():
    assert flow.read_slacks(text("sta_negative.rpt"), "slow") == pytest.approx((-0.2345, -0.0123), abs=1e-9)


@pytest.mark.parametrize("name, corner, why", [
    ("sta_unconstrained.rpt", "slow", "no constrained path"),    # INF: nothing timed
    ("sta_truncated.rpt", "fast", "no 'worst slack min'"),
    ("sta_garbled.rpt", "fast", "can't read"),
    ("sta_check_setup.rpt", "slow", "unconstrained endpoints"),
    ("sta_error.rpt", "slow", "STA-1570"),
    ("route_clean.log", "slow", "corner"),                       # not a timing report at all
])
def test_bad_timing_reports_fail(name, corner, why):
    with pytest.raises(flow.FlowError, match=why):
        flow.read_slacks(text(name), corner)


def test_missing_and_empty_reports_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_report(tmp_path / "sta_slow.rpt")
    with pytest.raises(flow.FlowError, match="empty"):
        flow.read_report(CASES / "empty.rpt")


@pytest.mark.parametrize("name, count", [
    ("route_clean.log", 0),     # 356, 124, 128, 3, then 0
    ("route_left.log", 5),      # the last count (5), not the least (3)
])
def test_route_violations_known_answers(name, count):
    assert flow.read_route_violations(text(name)) == count


@pytest.mark.parametrize("name, why", [
    ("route_unfinished.log", "post-processing"),   # stopped inside routing: its last count is no final one
    ("route_garbled.log", "can't read"),           # an earlier count must not stand in for it
    ("sta_slow.rpt", "no violation count"),
])
def test_bad_route_logs_fail(name, why):
    with pytest.raises(flow.FlowError, match=why):
        flow.read_route_violations(text(name))


def test_main_prints_the_five_figures(monkeypatch, capsys):
    figures = {"setup_slack_slow_ns": 4.091, "hold_slack_slow_ns": 0.3207, "setup_slack_fast_ns": 5.6911,
               "hold_slack_fast_ns": -0.0123, "route_violations": 0}
    monkeypatch.setattr(flow, "run", lambda: figures)
    assert flow.main() == 0
    out = capsys.readouterr()
    assert out.out.splitlines() == ["setup_slack_slow_ns = 4.0910", "hold_slack_slow_ns = 0.3207",
                                    "setup_slack_fast_ns = 5.6911", "hold_slack_fast_ns = -0.0123",
                                    "route_violations = 0"]
    assert out.err == ""


def test_main_fails_with_one_line_and_no_figures(monkeypatch, capsys):
    def broken():
        raise flow.FlowError("missing report build/flow/sta_slow.rpt")
    monkeypatch.setattr(flow, "run", broken)
    assert flow.main() == 1
    out = capsys.readouterr()
    assert out.out == ""
    assert out.err.splitlines() == ["flow: missing report build/flow/sta_slow.rpt"]
