"""Tests of benches/trim.py: the figures of a count (known answers, signs, bad input), the DR1 draw check, the
command's wiring with its steps replaced by stand-ins, the characterisation's check of its draws before and after its
analyses (DR28), the deck assembly on text, and the failure of a run whose
ngspice log says it aborted or whose record stops short of tstop (tests/cases/aborted_run, described below;
ngspice itself is replaced by a stand-in that writes those files).

The transistor runs, the model search and the characterisation themselves are not run here (the
characterisation's measurement is tested in tests/test_model_params.py).
Expected failures (xfail): none.
"""
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from project import ROOT, load  # noqa: E402
trim = load("trim", "benches/trim.py")


# ---------------------------------------------------------------- the count and the draws

def test_count_figures_known_answers():
    # 3200 tck over 64 periods is 2.00 MHz exactly; a model 0.5% long against it reads +0.5%
    f = trim.count_figures(3200, 14, 500e-9 * 1.005)
    assert f["freq_mhz"] == pytest.approx(2.0, rel=1e-12)
    assert f["freq_err_pct"] == pytest.approx(0.0, abs=1e-12)
    assert f["model_err_pct"] == pytest.approx(0.5, rel=1e-9)
    assert f["model_freq_mhz"] == pytest.approx(2.0 / 1.005, rel=1e-12)
    # fewer counts is a higher frequency: 3168 counts -> 6400 / 3168 = 2.0202 MHz, +1.0101%
    g = trim.count_figures(3168, 15, 1 / 2.0202e6)
    assert g["freq_err_pct"] == pytest.approx((6400 / 3168 / 2 - 1) * 100, rel=1e-9) and g["freq_err_pct"] > 1.0
    # a model shorter than the count is a negative disagreement (the sign is the model's against the transistors)
    assert trim.count_figures(3200, 16, 495e-9)["model_err_pct"] == pytest.approx(-1.0, rel=1e-9)
    # a factor of 2 in the count is a factor of 2 in the frequency
    assert trim.count_figures(6400, 16, 1e-6)["freq_mhz"] == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("count, period", [(0, 5e-7), (-5, 5e-7), (3200, 0.0), (3200, float("nan"))])
def test_count_figures_rejects_bad_input(count, period):
    with pytest.raises(trim.BenchError):
        trim.count_figures(count, 16, period)


DRAWS = {"cmp_vl_m1_delvto": -3.37631e-4, "cmp_vl_m1_factuo": 0.999201, "dac_fixed_delvto": 4.5023e-5}


def test_compare_draws_equal_passes_and_any_difference_fails():
    trim.compare_draws(DRAWS, dict(DRAWS))
    for name in DRAWS:
        other = dict(DRAWS, **{name: DRAWS[name] * 1.001})
        with pytest.raises(trim.BenchError, match=name):
            trim.compare_draws(DRAWS, other)
        with pytest.raises(trim.BenchError, match=name):
            trim.compare_draws(other, DRAWS)
        missing = {k: v for k, v in DRAWS.items() if k != name}
        with pytest.raises(trim.BenchError, match="not printed"):
            trim.compare_draws(DRAWS, missing)


def test_read_figures_missing_or_garbled(tmp_path):
    with pytest.raises(trim.BenchError, match="missing"):
        trim.read_figures(tmp_path / "count.txt")
    (tmp_path / "count.txt").write_text("count = 3184\ncode = 14\nerror = 0\n")
    assert trim.read_figures(tmp_path / "count.txt") == {"count": 3184.0, "code": 14.0, "error": 0.0}
    (tmp_path / "count.txt").write_text("count = 31x4\n")
    with pytest.raises(trim.BenchError):
        trim.read_figures(tmp_path / "count.txt")


def fake_steps(monkeypatch, count=3184, model_ns=497.538736, char_draws=None, count_draws=None, error=0):
    """main's three steps replaced by stand-ins that return what the real ones would."""
    def characterise(work, header, netlist, shared=None):
        calls.append(shared)
        (work / "char").mkdir(parents=True, exist_ok=True)
        (work / "char" / "draws.txt").write_text(
            "".join(f"{k} = {v!r}\n" for k, v in (char_draws or DRAWS).items()))
        return work / "char" / "model.params", {"char_period_c8_ns": 544.6269, "char_period_c24_ns": 435.2873}

    def model_search(work, params):
        table = {f"model_period_c{c}_ns": 624.48 * 68 / (68 + 1.25 * c) for c in range(32)}
        table.update({"model_period_c8_ns": 544.6631, "model_period_c24_ns": 435.2519})
        return {"code": 14.0, "count": 3185.0, "error": 0.0, "model_period_ns": model_ns,
                "model_freq_mhz": 1e3 / model_ns, **table}

    def transistor_count(work, header, netlist, code, model_period_s):
        if error:
            raise trim.BenchError("the trim logic's watchdog ended the count (error = 1)")
        return {"count": float(count), "code": float(code), "error": 0.0}, dict(count_draws or DRAWS)

    monkeypatch.setattr(trim, "characterise", characterise)
    monkeypatch.setattr(trim, "model_search", model_search)
    monkeypatch.setattr(trim, "transistor_count", transistor_count)
    calls = []
    return calls


def signoff_env(monkeypatch, tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))


def test_main_trim_prints_the_count_figures(tmp_path, monkeypatch, capsys):
    signoff_env(monkeypatch, tmp_path)
    fake_steps(monkeypatch)
    assert trim.main(["trim.py", "trim"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "code = 14" in lines and "count = 3184" in lines
    assert "freq_err_pct = 0.5025" in lines               # 6400 / 3184 = 2.01005 MHz
    assert "model_err_pct = 0.0078" in lines               # 497.5387 ns against 3184 x 10 ns / 64 = 497.5 ns: longer
    # the fit at the characterised codes: (544.6631 - 544.6269) / 544.6269 = +0.0066%, (435.2519 - 435.2873) /
    # 435.2873 = -0.0081%: the larger in magnitude, with its sign
    assert "model_fit_err_pct = -0.0081" in lines


def dac_law(scale=1.0, n0=52):
    """A frequency table that follows the DAC law f(c) = scale * 2.00 MHz * (n0 + c) / (n0 + 16)."""
    return [scale * 2.0 * (n0 + c) / (n0 + 16) for c in range(32)]


def test_run_budget_known_answers_pass_and_fail():
    # f(16) = 2.00 MHz exactly on the DAC law: at code 16 the target side is below it, the step 15->16 is 1/67;
    # with the model's error (sign dropped) and one count of 3216
    budget, lo = trim.run_budget_pct(dac_law(), 16, -0.03, 3216)
    assert lo == 15 and budget == pytest.approx(100 / 67 / 2 + 0.03 + 100 / 3216, rel=1e-9)
    assert budget < 0.9                                        # a run that meets the row
    # a table 30% fast: the search ends at code 0, whose step 0->1 is 1/52: with 0.1% and one count, above 0.9%
    budget, lo = trim.run_budget_pct(dac_law(1.3), 0, 0.1, 3190)
    assert lo == 0 and budget == pytest.approx(100 / 52 / 2 + 0.1 + 100 / 3190, rel=1e-9)
    assert budget > 0.9                                        # a run that misses it


def test_run_budget_takes_the_step_on_the_targets_side_either_way():
    # the two steps around code 16 made unequal both ways; the target's side picks one
    a = dac_law(1.001)        # f(16) just above 2.00 MHz: the step below it, 15->16
    a[15] = 1.96
    b = dac_law(0.999)        # f(16) just below: the step above it, 16->17
    b[17] = 2.05
    assert trim.run_budget_pct(a, 16, 0, 1e12) == (pytest.approx((a[16] / 1.96 - 1) / 2 * 100, rel=1e-6), 15)
    assert trim.run_budget_pct(b, 16, 0, 1e12) == (pytest.approx((2.05 / b[16] - 1) / 2 * 100, rel=1e-6), 16)
    # the ends of the table: code 31 below the target, code 0 above it
    assert trim.run_budget_pct(dac_law(0.5), 31, 0, 1e12)[1] == 30
    assert trim.run_budget_pct(dac_law(2.0), 0, 0, 1e12)[1] == 0


@pytest.mark.parametrize("freqs, code, err, count", [
    ([2.0] * 31, 16, 0.0, 3200),                 # not 32 codes
    (dac_law()[:31] + [-1.0], 16, 0.0, 3200),    # a negative frequency
    (dac_law()[::-1], 16, 0.0, 3200),            # falling with the code
    (dac_law()[:20] + [dac_law()[19]] + dac_law()[21:], 16, 0.0, 3200),   # flat between 19 and 20
    (dac_law(), 32, 0.0, 3200),                  # no such code
    (dac_law(), 16, 0.0, 0),                     # no count
    (dac_law(), 16, float("nan"), 3200),         # a model error that is not a number
])
def test_run_budget_rejects_bad_input(freqs, code, err, count):
    with pytest.raises(trim.BenchError):
        trim.run_budget_pct(freqs, code, err, count)


def test_main_trim_prints_the_runs_budget(tmp_path, monkeypatch, capsys):
    signoff_env(monkeypatch, tmp_path)
    fake_steps(monkeypatch, count=3200, model_ns=500.0)
    assert trim.main(["trim.py", "trim"]) == 0
    figs = trim.parse_figures(capsys.readouterr().out)
    freqs = [1e3 / (624.48 * 68 / (68 + 1.25 * c)) for c in range(32)]
    freqs[8], freqs[24] = 1e3 / 544.6631, 1e3 / 435.2519
    lo = 13 if freqs[14] >= 2.0 else 14
    want = (freqs[lo + 1] / freqs[lo] - 1) / 2 * 100 + 0.0 + 100 / 3200
    assert figs["trim_budget_step_code"] == lo and figs["trim_budget_pct"] == pytest.approx(want, abs=1e-4)


def test_step_pct_known_answer_and_bad_table():
    freqs = [1.5 + 0.03 * c for c in range(32)]
    freqs[20] += 0.02                                       # steps 0.05 then 0.01 around code 20
    assert trim.step_pct(freqs) == pytest.approx(0.05 / freqs[16] * 100, rel=1e-12)
    assert trim.step_pct(list(reversed(freqs))) == pytest.approx(0.05 / freqs[15] * 100, rel=1e-12)
    with pytest.raises(trim.BenchError):
        trim.step_pct(freqs[:31])
    with pytest.raises(trim.BenchError):
        trim.step_pct([0.0] + freqs[1:])


@pytest.mark.parametrize("what", ["draws", "error"])
def test_main_trim_fails_on_other_draws_or_a_watchdog_error(tmp_path, monkeypatch, capsys, what):
    signoff_env(monkeypatch, tmp_path)
    if what == "draws":
        fake_steps(monkeypatch, count_draws=dict(DRAWS, dac_fixed_delvto=1e-4))
    else:
        fake_steps(monkeypatch, error=1)
    assert trim.main(["trim.py", "trim"]) == 1
    out = capsys.readouterr()
    assert out.out == "" and out.err.startswith("trim.py: ") and len(out.err.splitlines()) == 1


@pytest.mark.parametrize("end_draws, said", [
    (None, "model parameters not made"),                        # equal: the check passes, the fit comes next
    ({"cmp_vl_m1_factuo": 1.001}, "mismatch draws differ"),     # a re-draw after the first print
    ("missing", "missing"),                                      # no print after the last analysis
])
def test_characterise_checks_the_draws_after_the_last_analysis(tmp_path, monkeypatch, end_draws, said):
    """DR28: the characterisation fails unless its draws before the first analysis and after the last agree."""
    header, netlist = tmp_path / "h.spice", tmp_path / "n.spice"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")

    def simulate(folder, deck):
        (folder / "run.log").write_text("ngspice stand-in\n")
        (folder / "draws.txt").write_text("".join(f"{k} = {v!r}\n" for k, v in DRAWS.items()))
        if end_draws != "missing":
            end = dict(DRAWS, **(end_draws or {}))
            (folder / "draws_end.txt").write_text("".join(f"{k} = {v!r}\n" for k, v in end.items()))
        return 0
    monkeypatch.setattr(trim, "simulate", simulate)
    with pytest.raises(trim.BenchError, match=said):
        trim.characterise(tmp_path / "work", header, netlist)


DECK = """title line
.param code=16
x1 a b rowramp
.include $ROOT/spice/rowramp.spice
.control
tran 1n 1u
.endc
.end
"""


def test_build_deck_orders_header_netlist_overrides_and_code():
    text = trim.build_deck("/h/header.spice", "/h/cells.spice", 7, DECK, temp=27, vdd=1.2)
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert lines[1] == ".include /h/header.spice" and lines[2] == ".include /h/cells.spice"
    assert lines[3] == ".temp 27" and lines[4] == ".param vdd=1.2"
    # the code is set after the deck's own default, so it wins; the deck ends once
    assert lines.index(".param code=7") > lines.index(".param code=16")
    assert lines[-1] == ".end" and text.count("\n.end\n") == 1
    assert "$ROOT" not in text and str(ROOT / "spice" / "rowramp.spice") in text


def test_build_deck_without_overrides_keeps_header_point():
    text = trim.build_deck("/h/header.spice", "/h/cells.spice", 20, DECK)
    assert ".temp" not in text and ".param vdd=" not in text


def test_build_deck_rejects_deck_without_macro():
    with pytest.raises(trim.BenchError):
        trim.build_deck("/h", "/n", 16, "title\n.end\n")
    with pytest.raises(trim.BenchError):
        trim.build_deck("/h", "/n", 16, "")


def test_parse_figures_reads_and_rejects():
    assert trim.parse_figures("freq_mhz = 2.01\nn_periods = 5\n") == {"freq_mhz": 2.01, "n_periods": 5.0}
    with pytest.raises(trim.BenchError):
        trim.parse_figures("freq_mhz = 2.01\ngarbage here\n")
    with pytest.raises(trim.BenchError):
        trim.parse_figures("freq_mhz = abc\n")


def test_main_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main(["trim.py", "trim"]) == 1
    out = capsys.readouterr()
    assert out.out == "" and "SIGNOFF_HEADER" in out.err
    assert trim.main(["trim.py", "other"]) == 2


# ---------------------------------------------------------------- a run that failed but exited 0
# tests/cases/aborted_run: the log and the record of a ramp-bench run whose transient stopped at 3.1 us of 8 us.
# run.log is written here after the form of a run.log of benches/ramp.sp (ngspice-45, batch, node table shortened)
# with the two lines that ngspice prints when a transient aborts; it has no line starting with "Error", and
# ngspice exits 0 after its .control section. ramp.dat holds the corners of piecewise-linear waveforms: rising
# DCHG edges at 1.2, 1.7, 2.2 and 2.7 us, so that up to its 3.1 us it reads 2.000 MHz (test below); params.txt
# has tstop = 8E-06, as benches/ramp.sp writes it.

ABORTED = ROOT / "tests" / "cases" / "aborted_run"
ABORT_LINE = ('doAnalyses: TRAN:  Timestep too small; time = 3.1e-06, timestep = 1.25e-20: trouble with node '
              '"xdut.xcvl.o3"')


def clean_log():
    """The aborted run's log without its two abort lines."""
    return "".join(ln for ln in (ABORTED / "run.log").read_text().splitlines(True)
                   if "doAnalyses" not in ln and "aborted" not in ln)


def test_log_failure_finds_the_abort():
    text = (ABORTED / "run.log").read_text()
    assert not any(ln.startswith("Error") for ln in text.splitlines())   # the old check passed this log
    assert trim.log_failure(text) == ABORT_LINE


@pytest.mark.parametrize("line", [
    "tran simulation(s) aborted",
    "TRAN SIMULATION(S) ABORTED",
    "doAnalyses: TRAN:  timestep too small; time = 2e-06",
    "Warning: TIMESTEP TOO SMALL",
    "Error: no such vector ph",
    "  error on line 12 of ramp.sp",
])
def test_log_failure_lines(line):
    assert trim.log_failure(clean_log() + line + "\n") == line.strip()


def test_log_failure_clean_log_passes():
    text = clean_log()
    assert "Note: Simulation executed from .control section" in text
    assert trim.log_failure(text) is None
    trim.check_run(0, text, "run")   # no exception


def test_check_run_fails_on_exit_status_or_log():
    with pytest.raises(trim.BenchError, match="exit 1"):
        trim.check_run(1, clean_log(), "run")
    with pytest.raises(trim.BenchError, match="Timestep too small"):
        trim.check_run(0, (ABORTED / "run.log").read_text(), "run")


def test_aborted_record_fails_the_measurement(tmp_path):
    # the partial record is measurable up to its end (2.000 MHz with tstop at its last point), so only its
    # shortfall against tstop = 8 us fails it
    with pytest.raises(trim.BenchError, match="short of tstop"):
        trim.measure_ramp(ABORTED)
    shutil.copy(ABORTED / "ramp.dat", tmp_path / "ramp.dat")
    (tmp_path / "params.txt").write_text((ABORTED / "params.txt").read_text().replace("8E-06", "3.1E-06"))
    assert trim.measure_ramp(tmp_path)["freq_mhz"] == pytest.approx(2.0, rel=1e-9)


def fake_ngspice(log_text, tstop):
    """A stand-in for trim.simulate: writes the aborted run's record, a params.txt with tstop and the log."""
    def simulate(folder, deck):
        assert deck.is_file()
        shutil.copy(ABORTED / "ramp.dat", folder / "ramp.dat")
        (folder / "params.txt").write_text((ABORTED / "params.txt").read_text().replace("8E-06", tstop))
        (folder / "run.log").write_text(log_text)
        return 0
    return simulate


@pytest.mark.parametrize("log,tstop,said", [
    ("aborted", "8E-06", "Timestep too small"),
    ("clean", "8E-06", "short of tstop"),
    ("clean", "3.1E-06", None),
], ids=["aborted_log", "short_record", "complete_record"])
def test_held_run_on_an_aborted_run(tmp_path, monkeypatch, log, tstop, said):
    # the drift bench's held-code run, ngspice replaced by fake_ngspice; the complete record shows that the harness
    # itself passes a good run (2.000 MHz)
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    text = (ABORTED / "run.log").read_text() if log == "aborted" else clean_log()
    monkeypatch.setattr(trim, "simulate", fake_ngspice(text, tstop))
    run = lambda: trim.run_ramp(tmp_path / "held", tmp_path / "header.spice", tmp_path / "cells.spice", 16)
    if said:
        with pytest.raises(trim.BenchError, match=said):
            run()
    else:
        assert run()["freq_mhz"] == pytest.approx(2.0, rel=1e-9)


def test_measure_ramp_fails_when_only_the_frequency_is_missing(tmp_path):
    # a record of which the frequency can't be measured but other figures can: measure.py exits 0, trim fails
    # the record up to the end of its first discharge (1.251 us): a start time and no period
    (tmp_path / "params.txt").write_text((ABORTED / "params.txt").read_text().replace("8E-06", "1.251E-06"))
    lines = (ABORTED / "ramp.dat").read_text().splitlines()
    kept = [lines[0]] + [ln for ln in lines[1:] if float(ln.split()[0]) <= 1.251e-6]
    (tmp_path / "ramp.dat").write_text("\n".join(kept) + "\n")
    p = subprocess.run([sys.executable, str(trim.MEASURE), "ramp", str(tmp_path)], capture_output=True, text=True)
    assert p.returncode == 0 and "freq_mhz" not in p.stdout and "start_us = 1.06" in p.stdout
    with pytest.raises(trim.BenchError, match="no frequency measured"):
        trim.measure_ramp(tmp_path)


@pytest.mark.parametrize("deck", [trim.DECK, trim.CHAR_DECK, trim.COUNT_DECK])
def test_each_bench_deck_builds(deck):
    # the ramp, characterisation and count decks as the bench builds them: the macro included, the code last
    text = trim.build_deck("/h/header.spice", "/h/cells.spice", 21, deck.read_text(), temp=27, vdd=1.2)
    assert str(ROOT / "spice" / "rowramp.spice") in text and "$ROOT" not in text
    assert text.splitlines()[-1] == ".end" and text.count("\n.end\n") == 1
    assert text.index(".param code=21") > text.index(".include /h/cells.spice")



HEADER = """* typ
.lib /kit/cornerMOSlv.lib mos_tt
.option seed=3
.temp 27
.param vdd=1.2
.param vref=0.8
"""


def keyed(tmp_path, header_text, netlist_text="* cells\nx1 a b c\n", name="run"):
    folder = tmp_path / name
    folder.mkdir()
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text(header_text)
    netlist.write_text(netlist_text)
    deck = trim.build_deck(header, netlist, 16, DECK, temp=27, vdd=1.2)
    return trim.char_key(header, netlist, deck)


def test_char_key_same_part_other_point(tmp_path):
    """Two drift points of one corner and sample (header comment, .temp and vdd differ, folders differ) share a key."""
    a = keyed(tmp_path, HEADER, name="a")
    b = keyed(tmp_path, HEADER.replace("* typ", "* typ at -40 C").replace(".temp 27", ".temp -40")
              .replace("vdd=1.2", "vdd=1.08"), name="b")
    assert a == b


@pytest.mark.parametrize("change", [("seed=3", "seed=4"), ("mos_tt", "mos_ss"), ("vref=0.8", "vref=0.81")])
def test_char_key_other_part_or_corner(tmp_path, change):
    assert keyed(tmp_path, HEADER, name="a") != keyed(tmp_path, HEADER.replace(*change), name="b")


def test_char_key_other_netlist(tmp_path):
    assert keyed(tmp_path, HEADER, name="a") != keyed(tmp_path, HEADER, "* cells\nx1 a b d\n", name="b")


def fake_char_sim(calls, fail=False, delay=0.0):
    def simulate(folder, deck):
        calls.append(folder)
        time.sleep(delay)
        (folder / "run.log").write_text("Error: stand-in failure\n" if fail else "ngspice stand-in\n")
        (folder / "dac.dat").write_text("0 1e-6\n")
        return 0
    return simulate


def test_simulate_once_runs_once_and_copies_to_each(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(trim, "simulate", fake_char_sim(calls, delay=0.3))
    folders = [tmp_path / f"run{i}" for i in range(3)]
    for f in folders:
        f.mkdir()
    threads = [threading.Thread(target=trim.simulate_once, args=(tmp_path / "shared", "k1", f, "deck\n"))
               for f in folders]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    assert calls == [tmp_path / "shared" / "k1"]
    for f in folders:
        assert (f / "dac.dat").read_text() == "0 1e-6\n" and (f / "char.sp").read_text() == "deck\n"
        assert "k1" in (f / "shared.txt").read_text() and not (f / "done").exists()


def test_simulate_once_failure_fails_every_run(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(trim, "simulate", fake_char_sim(calls, fail=True))
    for i in range(2):
        (tmp_path / f"run{i}").mkdir()
        with pytest.raises(trim.BenchError, match="stand-in failure"):
            trim.simulate_once(tmp_path / "shared", "k2", tmp_path / f"run{i}", "deck\n")
    assert len(calls) == 1


@pytest.mark.parametrize("mode, shared", [("trim", False), ("model", False), ("drift", True)])
def test_main_shares_the_characterisation_in_drift_only(tmp_path, monkeypatch, mode, shared):
    signoff_env(monkeypatch, tmp_path)
    calls = fake_steps(monkeypatch)
    monkeypatch.setattr(trim, "run_ramp", lambda *a, **k: {"freq_mhz": 2.0})
    trim.main(["trim.py", mode])
    assert calls == [tmp_path / "char_shared" if shared else None]
