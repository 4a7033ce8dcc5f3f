"""Tests of tb/logic.py, the runner of the trim logic's Icarus benches: how it reads their logs (known answers, and a
missing, cut, voided or garbled log that must fail), and its exit on a run that cannot be judged.

tests/cases/logic/ holds logs of real runs (Icarus 13, model/rowramp_model.sv with tests/cases/model/typ.params;
the absolute paths in them cut to paths in the project); the bench logs were run again on the current RTL and
model after the direct_* cases were added (the model's DCHG wired straight to the logic):
  bench_pass.log               the bench on rtl/rowramp_trim.sv: 208 checks, failures = 0
  bench_search_reversed.log    the bench on a copy of the RTL with tests/faults/search_reversed.patch applied
                               (cnt < 3200): 41 failed checks in 19 cases
  bench_watchdog_blind.log     the bench on a copy of the RTL with tests/faults/watchdog_blind.patch applied (the
                               watchdog's edge term back): 3 failed checks, all in direct_trim_unknown
  bench_params_garbled.log     the bench with a copy of typ.params holding "VOS_L zero": the model's $fatal
  reset_pass.log               the reset test on rtl/rowramp_trim.sv: unknown_outputs = 0
  reset_count_not_reset.log    the reset test on a copy of the RTL whose count register has no reset: 15 unknown
                               bits at each of the 9 checks before the first operation, 135 in all
The simulations themselves are not run here (the sign-off benches run them); a compile error is, on a broken file.
Expected failures (xfail): none.
"""
import os
import re
from pathlib import Path

import pytest

from project import ROOT, load  # noqa: E402
CASES = ROOT / "tests" / "cases" / "logic"
logic = load("logic", "tb/logic.py")


def text(name):
    return (CASES / name).read_text()


REVERSED_CASES = [
    "powerup", "search_code_0", "search_code_1", "search_code_2", "search_code_16", "search_code_29",
    "search_code_30", "search_code_31", "out_of_range_fast", "out_of_range_slow", "reset_mid_search",
    "ramp_stops_search", "test_mode_switch", "tie_keeps_lower_r0", "tie_keeps_lower_r10", "nearer_upper_r10",
    "tie_keeps_lower_r11", "nearer_upper_r11", "iref_zero",
]


# ---------------------------------------------------------------- the bench's log: known answers
def test_bench_pass_log():
    failures, cases, lines = logic.parse_bench_log(text("bench_pass.log"))
    assert (failures, cases, lines) == (0, [], [])


def test_bench_reversed_search_log():
    failures, cases, lines = logic.parse_bench_log(text("bench_search_reversed.log"))
    assert failures == 41 and len(lines) == 41
    assert cases == REVERSED_CASES
    assert "FAIL search_code_16: search lands on code 16; got 1" in lines
    assert "FAIL tie_keeps_lower_r10: search lands on code 10; got 31" in lines


def test_bench_blind_watchdog_log():
    failures, cases, lines = logic.parse_bench_log(text("bench_watchdog_blind.log"))
    assert (failures, cases) == (3, ["direct_trim_unknown"])
    assert ("FAIL direct_trim_unknown: code unknown during a count, DCHG direct: it ends with error, not done; "
            "got error 0 done 0 busy 1") in lines


def test_bench_case_list_matches_the_bench():
    # the runner's list is the bench's, in order, as the passing run printed it
    seen = [ln.split()[1] for ln in text("bench_pass.log").splitlines() if ln.startswith("CASE ")]
    assert tuple(seen) == logic.BENCH_CASES


# ---------------------------------------------------------------- the bench's log: what must fail
def cut_case(t, name):
    """The log without one case's block (its CASE line up to the next CASE line)."""
    lines = t.splitlines(True)
    start = lines.index(f"CASE {name}\n")
    end = next(i for i in range(start + 1, len(lines)) if lines[i].startswith(("CASE ", "failures")))
    return "".join(lines[:start] + lines[end:])


@pytest.mark.parametrize("mutate, said", [
    (lambda t: None, "missing"),
    (lambda t: "", "missing"),
    (lambda t: t[: len(t) // 2], "end marker"),                                      # a crash or time-out
    (lambda t: t.replace("END rowramp_logic_tb\n", ""), "end marker"),
    (lambda t: t.replace("failures = 0", "failures = 1"), "FAIL lines"),
    (lambda t: t.replace("failures = 0", "failures = none"), "unreadable summary"),
    (lambda t: t.replace("failures = 0\n", ""), "0 'failures = N'"),
    (lambda t: t.replace("failures = 0\n", "failures = 0\nfailures = 0\n"), "2 'failures = N'"),
    (lambda t: t.replace("END rowramp_logic_tb\n", "END rowramp_logic_tb\nEND rowramp_logic_tb\n"), "end marker"),
    (lambda t: t.replace("PASS measure: ", "PASS measure ", 1), "unreadable check line"),
    (lambda t: t.replace("PASS measure: ", "PASS powerup: ", 1), "outside its case"),
    (lambda t: t.replace("PASS ", "VVP ERROR: %cmp/u operand width mismatch\nPASS ", 1), "simulation failed"),
    (lambda t: t.replace("CASE measure\n", "FATAL: tb.sv:1: time guard\nCASE measure\n"), "simulation failed"),
    (lambda t: cut_case(t, "count_saturates"), "missing ['count_saturates']"),
    (lambda t: cut_case(t, "direct_trim_unknown"), "missing ['direct_trim_unknown']"),   # the last case
    (lambda t: "".join(ln for ln in t.splitlines(True) if not ln.startswith("PASS ignored_test_mode_low")),
     "cases without a check: ['ignored_test_mode_low']"),
    (lambda t: t.replace("failures = 0\n", "CASE extra_case\nPASS extra_case: one\nfailures = 0\n"),
     "unexpected ['extra_case']"),
], ids=["none", "empty", "cut", "no_end", "count_mismatch", "summary_text", "no_summary", "two_summaries",
        "two_ends", "garbled_check", "check_outside_case", "vvp_error", "fatal", "case_missing", "last_case_missing",
        "case_unchecked", "case_extra"])
def test_bench_log_that_cannot_be_judged(mutate, said):
    with pytest.raises(logic.LogError, match=re.escape(said)):
        logic.parse_bench_log(mutate(text("bench_pass.log")))


def test_bench_stopped_model_cases():
    # each bad input stops the model (RAMP held; DCHG x for an unknown code, at its level for a missing bias) and
    # ends an operation with error, not done
    t = text("bench_pass.log")
    for case, ops, dchg in (("trim_unknown", ("count",), "x"), ("iref_zero", ("search", "count"), "at a known level"),
                            ("vref_zero", ("search", "count"), "at a known level")):
        lines = [ln for ln in t.splitlines() if ln.startswith(f"PASS {case}: ")]
        assert any(f"DCHG {dchg} with no change" in ln for ln in lines)
        for op in ops:
            assert any(f"the {op} ends with error, not done; got error 1 done 0 busy 0, 0 edges" in ln for ln in lines)
        assert any("again" in ln or "back" in ln for ln in lines)


def test_bench_direct_cases():
    # DCHG straight from the model: each stop ends the operation with error within the watchdog's time
    t = text("bench_pass.log")
    for case, what in (("direct_iref_zero_search", "IREF 0 during a search"),
                       ("direct_vref_zero_count", "VREF 0 during a count"),
                       ("direct_trim_unknown", "code unknown during a count")):
        lines = [ln for ln in t.splitlines() if ln.startswith(f"PASS {case}: ")]
        assert any(f"{what}, DCHG direct: it ends with error, not done; got error 1 done 0 busy 0" in ln
                   for ln in lines)
        assert any("error 1024 to 1030 TCK after the last edge" in ln for ln in lines)


def test_bench_a_miss_in_a_stopped_model_case_is_counted():
    t = text("bench_pass.log")
    ln = "PASS iref_zero: IREF 0: the search ends with error, not done; got error 1 done 0 busy 0, 0 edges"
    assert t.count(ln + "\n") == 1
    bad = t.replace(ln, "FAIL" + ln[4:], 1)
    bad = bad.replace("failures = 0\n", "failed case: iref_zero\nfailures = 1\n")
    assert logic.parse_bench_log(bad) == (1, ["iref_zero"], ["FAIL" + ln[4:]])


def test_bench_log_failed_case_list_must_agree():
    t = text("bench_search_reversed.log")
    with pytest.raises(logic.LogError, match="failed cases listed"):
        logic.parse_bench_log(t.replace("failed case: powerup\n", ""))
    with pytest.raises(logic.LogError, match="FAIL lines"):
        logic.parse_bench_log(t.replace("failures = 41", "failures = 40"))


def test_bench_log_from_a_model_fatal():
    with pytest.raises(logic.LogError, match="unreadable line"):
        logic.parse_bench_log(text("bench_params_garbled.log"))


# ---------------------------------------------------------------- the reset test's log
def test_reset_pass_log():
    total, found = logic.parse_reset_log(text("reset_pass.log"))
    assert total == 0 and tuple(found) == logic.RESET_CHECKS and set(found.values()) == {0}


def test_reset_log_with_unknown_count():
    total, found = logic.parse_reset_log(text("reset_count_not_reset.log"))
    assert total == 135
    assert [found[k] for k in logic.RESET_CHECKS[:9]] == [15] * 9          # the 15 count bits, until an operation
    assert [found[k] for k in logic.RESET_CHECKS[9:]] == [0] * 6           # has given them a value to reset from


@pytest.mark.parametrize("mutate, said", [
    (lambda t: None, "missing"),
    (lambda t: t[: len(t) // 2], "end marker"),
    (lambda t: t.replace("unknown_outputs = 0", "unknown_outputs = 3"), "add up to 0"),
    (lambda t: t.replace("unknown_outputs = 0\n", ""), "0 'unknown_outputs = N'"),
    (lambda t: t.replace("unknown 0 of 23", "unknown zero of 23", 1), "unreadable check line"),
    (lambda t: t.replace("unknown 0 of 23", "unknown 24 of 23", 1), "more than 23"),
    (lambda t: t.replace("CHECK running_released", "CHECK stopped_released", 1), "twice"),
    (lambda t: "".join(ln for ln in t.splitlines(True) if "CHECK stopped_released" not in ln), "differ"),
], ids=["none", "cut", "sum_mismatch", "no_summary", "garbled", "too_many_bits", "twice", "check_missing"])
def test_reset_log_that_cannot_be_judged(mutate, said):
    with pytest.raises(logic.LogError, match=re.escape(said)):
        logic.parse_reset_log(mutate(text("reset_pass.log")))


# ---------------------------------------------------------------- the command: a run that cannot be judged exits 1
def test_main_prints_figures_from_runs(tmp_path, monkeypatch, capsys):
    logs = {logic.BENCH_TOP: text("bench_search_reversed.log"), logic.RESET_TOP: text("reset_pass.log")}
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "simulate", lambda top, *a, **k: logs[top])
    assert logic.main(["logic.py"]) == 0
    out = capsys.readouterr().out.splitlines()
    figures = [ln for ln in out if "=" in ln]
    assert figures == ["failures = 41", "unknown_outputs = 0"]          # a FAIL line never reads as a figure
    assert "failed case: powerup" in out and "FAIL search_code_16: search lands on code 16; got 1" in out


def test_main_fails_without_params(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["logic.py", "bench", "--params", str(tmp_path / "none.params")]) == 1
    out = capsys.readouterr()
    assert "failures" not in out.out and "missing file" in out.err


def test_main_fails_on_a_compile_error(tmp_path, monkeypatch, capsys):
    bad = tmp_path / "broken.sv"
    bad.write_text("module rowramp_trim (input logic tck);\n  wire x = ;\nendmodule\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["logic.py", "reset", "--rtl", str(bad)]) == 1
    out = capsys.readouterr()
    assert "unknown_outputs" not in out.out
    assert "compile failed" in out.err or "missing tool" in out.err


def test_main_fails_without_the_simulator(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))                          # no iverilog, no vvp
    assert logic.main(["logic.py", "reset"]) == 1
    out = capsys.readouterr()
    assert out.out == "" and "missing tool: iverilog" in out.err


def test_main_fails_on_a_run_that_exits_non_zero(tmp_path, monkeypatch, capsys):
    # vvp and iverilog stand-ins: the compile "works", the run prints a passing log and then exits 1
    for tool, body in (("iverilog", 'while [ $# -gt 0 ]; do [ "$1" = -o ] && touch "$2"; shift; done'),
                       ("vvp", f'cat "{CASES / "reset_pass.log"}"; exit 1')):
        p = tmp_path / tool
        p.write_text(f"#!/bin/sh\n{body}\n")
        p.chmod(0o755)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    assert logic.main(["logic.py", "reset"]) == 1
    out = capsys.readouterr()
    assert "unknown_outputs" not in out.out and "vvp exit 1" in out.err
