"""Tests of benches/trim.py: the search functions (known answers, both orders, bad input), the deck assembly on
text, and the failure of a run whose ngspice log says it aborted or whose record stops short of tstop
(tests/cases/aborted_run, described below; ngspice itself is replaced by a stand-in that writes those files).

The transistor runs themselves are not exercised here.
Expected failures (xfail): none.
"""
import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("trim", ROOT / "benches" / "trim.py")
trim = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trim)


@pytest.mark.parametrize("f16, code", [
    (2.00, 16),            # on target: untrimmed code
    (1.70, 28),            # 68 * 2 / 1.7 - 52 = 28.0: slow die, code up
    (2.20, 10),            # 61.82 - 52 = 9.82 -> 10: fast die, code down
    (1.84, 22),            # 73.91 - 52 = 21.91 -> 22
    (1.0, 31),             # far below range: held at the top code
    (3.0, 0),              # far above range: held at the bottom code
])
def test_dac_law_code_known_answers(f16, code):
    assert trim.dac_law_code(f16) == code


def test_dac_law_code_direction():
    # a factor of 2 or a swapped sign would move these far apart; a slower die needs a higher code
    assert trim.dac_law_code(1.9) > 16 > trim.dac_law_code(2.1)


@pytest.mark.parametrize("bad", [0.0, -2.0, float("nan")])
def test_dac_law_code_rejects_bad_frequency(bad):
    with pytest.raises(trim.BenchError):
        trim.dac_law_code(bad)


def test_neighbour_direction_and_ends():
    assert trim.neighbour(10, 1.98) == 11      # below target: next code up
    assert trim.neighbour(10, 2.02) == 9       # above target: next code down
    assert trim.neighbour(31, 1.98) is None    # no code above 31
    assert trim.neighbour(0, 2.02) is None     # no code below 0
    assert trim.neighbour(5, 2.00) is None     # exactly on target


def test_nearer_picks_smaller_error_in_both_orders():
    a, b = (10, 1.990), (11, 2.004)            # 0.5% below, 0.2% above: 11 is nearer
    assert trim.nearer([a, b]) == b
    assert trim.nearer([b, a]) == b
    c, d = (10, 1.997), (11, 2.012)            # now 10 is nearer
    assert trim.nearer([c, d]) == c
    assert trim.nearer([d, c]) == c
    with pytest.raises(trim.BenchError):
        trim.nearer([])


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


@pytest.mark.parametrize("log,tstop,rc,said", [
    ("aborted", "8E-06", 1, "Timestep too small"),
    ("clean", "8E-06", 1, "short of tstop"),
    ("clean", "3.1E-06", 0, None),
], ids=["aborted_log", "short_record", "complete_record"])
def test_main_exit_on_an_aborted_run(tmp_path, monkeypatch, capsys, log, tstop, rc, said):
    # the whole command, ngspice replaced by fake_ngspice; the complete record shows that the harness itself
    # passes a good run (2.000 MHz at code 16: the DAC law keeps 16, freq_err_pct 0)
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    text = (ABORTED / "run.log").read_text() if log == "aborted" else clean_log()
    monkeypatch.setattr(trim, "simulate", fake_ngspice(text, tstop))
    assert trim.main(["trim.py", "trim"]) == rc
    out = capsys.readouterr()
    if said:
        assert out.out == ""
        assert out.err.startswith("trim.py: ") and said in out.err and len(out.err.splitlines()) == 1
    else:
        assert out.err == ""
        assert "code = 16" in out.out.splitlines() and "freq_err_pct = 0.0000" in out.out.splitlines()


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
