# Tests of benches/measure.py iref_step: records with known answers (tests/synth.py step_record, written at test time
# into pytest's tmp_path), the worst overshoot with unequal values in both orders, and missing or garbled inputs,
# which must fail (non-zero exit, nothing on stdout). The bad params.txt files are in tests/cases/iref_step_*, written
# as they stand; each pairs with a good step.dat made here.
# Expected failures (xfail): none.

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import measure as m
import synth

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "measure.py"
NS = 1e-9

# Power-up periods (ns), then the whole periods after each step; each step falls at 30% of a partial period as long as
# the last one before it. Step 1 (IREF up) shortens the period 500 -> 490 and goes 1 ns past it (10% of the change);
# step 2 (down) lengthens it back to 500 and goes 5 ns past it on the first period (50%).
PRE = [480, 495, 499.9, 500, 500]
SEG = [((10, 10.2), [492, 489, 490.2, 490, 490]),
       ((10.2, 10), [505, 501, 500.1, 500, 500])]


def record(segments=SEG, pre=PRE, en_peaks=None):
    periods = list(pre)
    steps = []
    for (a, b), seg in segments:
        steps.append((len(periods) - 1, a, b))
        periods += list(seg) + [seg[-1]]
    return synth.step_record(np.array(periods) * NS, steps, en_peaks=en_peaks)


def figures(d, ts):
    return m.iref_step_figures(d, 1.2, ts)


def test_known_answers():
    f = figures(*record(en_peaks=[0.0, 0.7]))
    assert f["settle_1"] == 2
    assert f["settle_2"] == 2
    assert f["period_1_ns"] == pytest.approx(490, rel=1e-9)
    assert f["period_2_ns"] == pytest.approx(500, rel=1e-9)
    assert f["overshoot_1_pct"] == pytest.approx(10.0, rel=1e-6)   # (489 - 490) / (490 - 500)
    assert f["overshoot_2_pct"] == pytest.approx(50.0, rel=1e-6)   # (505 - 500) / (500 - 490)
    assert f["en_max_1_v"] == pytest.approx(0.0, abs=1e-12)
    assert f["en_max_2_v"] == pytest.approx(0.7, rel=1e-9)
    assert (f["settle_periods"], f["overshoot_pct"], f["en_max_v"]) == (2, pytest.approx(50.0), pytest.approx(0.7))


def test_no_overshoot_when_approached_from_the_old_side():
    f = figures(*record([((10, 10.2), [498, 492, 490.1, 490, 490]), ((10.2, 10), [493, 499, 499.9, 500, 500])]))
    assert f["overshoot_1_pct"] == 0.0
    assert f["overshoot_2_pct"] == 0.0
    assert (f["settle_1"], f["settle_2"]) == (2, 2)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_overshoot_in_either_order(order):
    big = [480, 492, 490, 490, 490]     # 10 ns past 490 after a 10 ns change (from 500): 100%
    small = [501, 500, 500, 500]        # 1 ns past 500 after a 10 ns change: 10%
    segs = [((10, 10.2), big), ((10.2, 10), small)] if order == 0 else \
        [((10, 10.2), [490.5, 490, 490, 490]), ((10.2, 10), [510, 500, 500, 500])]
    f = figures(*record(segs))
    assert f["overshoot_pct"] == pytest.approx(100.0, rel=1e-6)


def test_step_that_does_not_move_the_period_fails():
    with pytest.raises(m.MeasureError, match="not more than 0.05%"):
        figures(*record([((10, 10.2), [500.1, 500, 500, 500])]))


def test_unsettled_segment_fails():
    with pytest.raises(m.MeasureError, match="step 1 .* not settled"):
        figures(*record([((10, 10.2), [492, 491, 490.5, 490]), ((10.2, 10), [500, 500, 500, 500])]))


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), "iref_step", str(folder)], capture_output=True, text=True,
                          timeout=60)


def test_cli_known_answers(tmp_path):
    d, ts = record(en_peaks=[0.0, 0.7])
    synth.write_step(tmp_path, d, ts, names=("time", "vdd_v", "dchg", "en"))
    p = run(tmp_path)
    assert p.returncode == 0, p.stderr
    f = dict(line.split(" = ") for line in p.stdout.splitlines())
    assert list(f)[-3:] == ["settle_periods", "overshoot_pct", "en_max_v"]
    assert float(f["overshoot_pct"]) == pytest.approx(50.0, rel=1e-5)


@pytest.mark.parametrize("case", sorted(p.name for p in CASES.glob("iref_step_*")))
def test_cli_bad_params_fail(tmp_path, case):
    d, ts = record()
    synth.write_step(tmp_path, d, ts, names=("time", "vdd_v", "dchg", "en"))
    shutil.copy(CASES / case / "params.txt", tmp_path / "params.txt")
    p = run(tmp_path)
    assert (p.returncode, p.stdout) == (1, "")
    assert p.stderr.count("\n") == 1


def test_cli_missing_column_fails(tmp_path):
    d, ts = record()
    synth.write_step(tmp_path, d, ts)          # pgc, no en
    p = run(tmp_path)
    assert (p.returncode, p.stdout) == (1, "")
    assert "no column en" in p.stderr
