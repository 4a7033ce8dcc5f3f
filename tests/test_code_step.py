# Tests of benches/measure.py code_step: records with known answers (tests/synth.py step_record, written at test time
# into pytest's tmp_path), worst-of figures with unequal values in both orders, and missing or garbled inputs, which
# must fail (non-zero exit, nothing on stdout). The bad params.txt files are in tests/cases/code_step_*, written as
# they stand; each pairs with a good step.dat made here.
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

# Power-up periods, then per step the whole periods after it (ns). Each step falls at 30% of a partial period as long
# as the last one before it (the last of PRE is that of the first step). Settle counts: 16 -> 15: 2 (560, 540
# outside 530 +- 0.265); 15 -> 16: 1; 16 -> 0: 2, approached from below.
PRE = [480, 495, 499.9, 500, 500]
SEG = [((16, 15), [560, 540, 530.2, 530, 530]),
       ((15, 16), [500.5, 500, 500, 500]),
       ((16, 0), [640, 650, 655, 654.8, 655])]


def record(segments=SEG, pre=PRE, dis=0.1, kicks=None, ripple=0.0):
    periods = list(pre)
    steps = []
    for (a, b), seg in segments:
        steps.append((len(periods) - 1, a, b))
        periods += list(seg) + [seg[-1]]
    return synth.step_record(np.array(periods) * NS, steps, dis=dis, kicks=kicks, ripple=ripple)


def figures(d, ts):
    return m.code_step_figures(d, 1.2, ts)


# ---------------------------------------------------------------- known answers

def test_known_answers():
    d, ts = record(kicks=[0.1, -0.2, 0.05])
    f = figures(d, ts)
    assert f["settle_16_15"] == 2
    assert f["settle_15_16"] == 1
    assert f["settle_16_0"] == 2
    assert f["period_16_15_ns"] == pytest.approx(530, rel=1e-9)
    assert f["period_15_16_ns"] == pytest.approx(500, rel=1e-9)
    assert f["period_16_0_ns"] == pytest.approx(655, rel=1e-9)
    assert f["resid_16_15_pct"] == pytest.approx(0.2 / 530 * 100, rel=1e-6)
    assert f["resid_15_16_pct"] == pytest.approx(0.0, abs=1e-9)
    assert f["resid_16_0_pct"] == pytest.approx(0.2 / 655 * 100, rel=1e-6)
    assert f["pgc_kick_16_15_mv"] == pytest.approx(100, rel=1e-9)
    assert f["pgc_kick_15_16_mv"] == pytest.approx(200, rel=1e-9)   # a downward kick counts by its size
    assert f["pgc_kick_16_0_mv"] == pytest.approx(50, rel=1e-9)
    assert f["settle_periods"] == 2
    assert f["resid_pct"] == pytest.approx(0.2 / 530 * 100, rel=1e-6)


def pgc_settle_expected(h):
    """The synthetic kick of height h: up over 20 ns, back over 80 ns; inside 10 mV from 20 + 80 (1 - 10 mV/|h|) ns."""
    return 20 + 80 * (1 - 0.01 / abs(h)) if abs(h) > 0.01 else 0.0


def test_pgc_settle_and_ripple_known():
    d, ts = record(kicks=[0.1, -0.2, 0.008], ripple=0.004)
    f = figures(d, ts)
    assert f["pgc_settle_16_15_ns"] == pytest.approx(pgc_settle_expected(0.1), rel=1e-6)
    assert f["pgc_settle_15_16_ns"] == pytest.approx(pgc_settle_expected(-0.2), rel=1e-6)
    assert f["pgc_settle_16_0_ns"] == 0.0      # an 8 mV kick stays inside the band
    assert f["pgc_settle_ns"] == pytest.approx(pgc_settle_expected(-0.2), rel=1e-6)
    assert f["pgc_ripple_mv"] == pytest.approx(4.0, rel=1e-6)
    assert figures(*record())["pgc_ripple_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("kicks", [[0.1, 0.05, 0.0], [0.05, 0.0, 0.1]])
def test_pgc_settle_worst_in_either_order(kicks):
    f = figures(*record(kicks=kicks))
    assert f["pgc_settle_ns"] == pytest.approx(pgc_settle_expected(0.1), rel=1e-6)


def test_pgc_not_back_fails():
    d, ts = record(kicks=[0.1, 0.0, 0.0])
    d["pgc"][d["time"] > ts[-1][0] + 50e-9] += 0.02     # PGC stays 20 mV off after the last step
    with pytest.raises(m.MeasureError, match="PGC is not back"):
        figures(d, ts)


def test_settle_zero_when_the_first_whole_period_is_settled():
    d, ts = record([((16, 15), [530, 530, 530, 530]), ((15, 16), [500.2, 500, 500, 500])])
    f = figures(d, ts)
    assert f["settle_16_15"] == 0
    assert f["settle_15_16"] == 0   # 0.04% off: inside 0.05%


def test_the_partial_period_of_the_step_is_not_counted():
    # the period the step falls into is 900 ns long: neither the power-up's last whole period nor the step's first
    d, ts = record([((16, 15), [530, 530, 530, 530])], pre=[500, 500, 500, 900])
    assert figures(d, ts)["settle_16_15"] == 0
    # one whole period of 900 before the step: the power-up did not settle
    d, ts = record([((16, 15), [530, 530, 530, 530])], pre=[500, 500, 500, 900, 500])
    with pytest.raises(m.MeasureError, match="before the first step: not settled"):
        figures(d, ts)


def test_rising_edges_not_falling():
    # the discharge share changes in the periods after 15 -> 16: periods between falling edges would be 10 ns off
    # there (2%) and give a count of 3, not 1
    pre_dis = [0.1] * (len(PRE) + 6)
    dis = pre_dis + [0.1, 0.12, 0.1, 0.1] + [0.1] * 7
    d, ts = record(dis=dis)
    f = figures(d, ts)
    assert f["settle_15_16"] == 1
    assert f["period_15_16_ns"] == pytest.approx(500, rel=1e-9)


def test_late_excursion_counts():
    # settled, then off again in the fourth whole period: the count runs to it
    d, ts = record([((16, 15), [560, 530, 530, 531, 530, 530])])
    f = figures(d, ts)
    assert f["settle_16_15"] == 4
    assert f["resid_16_15_pct"] == pytest.approx(1 / 530 * 100, rel=1e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_step_in_either_order(order):
    slow = [560, 545, 532, 530.1, 530]      # count 3, residue from the third: 2 ns
    fast = [530.5, 530, 530, 530]           # count 1, residue 0
    segs = [((16, 15), slow), ((15, 16), [500, 500, 500, 500]), ((16, 15), fast)]
    if order:
        segs = [((16, 15), fast), ((15, 16), [500, 500, 500, 500]), ((16, 15), slow)]
    d, ts = record(segs)
    f = figures(d, ts)
    assert f["settle_periods"] == 3
    assert f["resid_pct"] == pytest.approx(2 / 530 * 100, rel=1e-6)


# ---------------------------------------------------------------- records that must fail

def test_unsettled_segment_fails():
    d, ts = record([((16, 15), [560, 540, 531, 530]), ((15, 16), [500, 500, 500, 500])])
    with pytest.raises(m.MeasureError, match="16 -> 15.*not settled"):
        figures(d, ts)


@pytest.mark.parametrize("n", [2, 3])
def test_short_segment_fails(n):
    # three whole periods cannot show a count of 2 failing: four are needed
    d, ts = record([((16, 15), [530] * n), ((15, 16), [500, 500, 500, 500])])
    with pytest.raises(m.MeasureError, match=f"{n} whole periods, fewer than 4"):
        figures(d, ts)


def test_unsettled_power_up_fails():
    d, ts = record(pre=[400, 450, 480, 500])
    with pytest.raises(m.MeasureError, match="before the first step"):
        figures(d, ts)


def test_power_up_needs_two_whole_periods():
    d, ts = record(pre=[500, 500, 500])
    assert figures(d, ts)["settle_16_15"] == 2
    d, ts = record(pre=[500, 500])
    with pytest.raises(m.MeasureError, match="before the first step: 1 whole periods, fewer than 2"):
        figures(d, ts)


def test_stopped_oscillation_fails():
    d, ts = record()
    d["dchg"][d["time"] > ts[-1][0] + 1.5e-6] = 0.0
    with pytest.raises(m.MeasureError):
        figures(d, ts)


# ---------------------------------------------------------------- command line

def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), "code_step", str(folder)], capture_output=True, text=True,
                          timeout=60)


def test_cli_known_answers(tmp_path):
    d, ts = record(kicks=[0.1, -0.2, 0.05])
    synth.write_step(tmp_path, d, ts)
    p = run(tmp_path)
    assert p.returncode == 0, p.stderr
    f = dict(line.split(" = ") for line in p.stdout.splitlines())
    assert list(f)[:4] == ["settle_16_15", "period_16_15_ns", "resid_16_15_pct", "pgc_kick_16_15_mv"]
    assert list(f)[-4:] == ["settle_periods", "resid_pct", "pgc_settle_ns", "pgc_ripple_mv"]
    assert f["settle_periods"] == "2"
    assert float(f["period_16_0_ns"]) == pytest.approx(655, rel=1e-5)
    assert float(f["pgc_kick_15_16_mv"]) == pytest.approx(200, rel=1e-5)


@pytest.mark.parametrize("case", sorted(p.name for p in CASES.glob("code_step_*")))
def test_cli_bad_params_fail(tmp_path, case):
    d, ts = record()
    synth.write_step(tmp_path, d, ts)
    shutil.copy(CASES / case / "params.txt", tmp_path / "params.txt")
    p = run(tmp_path)
    assert p.returncode == 1
    assert p.stdout == ""
    assert p.stderr.count("\n") == 1


def test_cli_missing_record_fails(tmp_path):
    d, ts = record()
    synth.write_step(tmp_path, d, ts)
    (tmp_path / "step.dat").unlink()
    p = run(tmp_path)
    assert (p.returncode, p.stdout) == (1, "")


def test_cli_missing_column_fails(tmp_path):
    d, ts = record()
    synth.write_step(tmp_path, d, ts, names=("time", "vdd_v", "dchg"))
    p = run(tmp_path)
    assert (p.returncode, p.stdout) == (1, "")
    assert "no column pgc" in p.stderr


def test_cli_garbled_record_fails(tmp_path):
    d, ts = record()
    synth.write_step(tmp_path, d, ts)
    text = (tmp_path / "step.dat").read_text().splitlines()
    text[100] = text[100].replace("e-", "x-", 1)
    (tmp_path / "step.dat").write_text("\n".join(text) + "\n")
    p = run(tmp_path)
    assert (p.returncode, p.stdout) == (1, "")


def test_cli_record_short_of_tstop_fails(tmp_path):
    d, ts = record()
    synth.write_step(tmp_path, d, ts, tstop=float(d["time"][-1]) * 1.01)
    p = run(tmp_path)
    assert (p.returncode, p.stdout) == (1, "")
    assert "short of tstop" in p.stderr
