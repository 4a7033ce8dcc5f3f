"""Tests of benches/step.py, the code-step measurement: records with known periods (a step whose first periods are
off by known amounts, in both orders), and inputs that must fail. Records are written here (tests/cases holds no
file for it). Expected failures (xfail): none."""
import subprocess
import sys

import numpy as np
import pytest

from project import ROOT, load  # noqa: E402

step = load("step", "benches/step.py")
VDD = 1.2
T1, T2 = 5e-6, 50e-6


def periods_after(p_settled, offs, n):
    """n periods: the first len(offs) off the settled one by the given shares, then settled."""
    return [p_settled * (1 + (offs[k] if k < len(offs) else 0.0)) for k in range(n)]


def write_record(folder, p0=500e-9, seg1=(520e-9, [0.004, 0.002, 0.0008]), seg2=(500e-9, [-0.003]),
                 tstop=100e-6, params=None, cut=None):
    """step.dat and params.txt: rising DCHG edges every p0 until the first step, then seg1's periods, then seg2's;
    DCHG high for 50 ns from each rising edge, 1 ns edges."""
    edges = [0.3e-6]
    while edges[-1] + p0 < T1:
        edges.append(edges[-1] + p0)
    for t_step, t_end, (ps, offs) in ((T1, T2, seg1), (T2, tstop, seg2)):
        # the first edge after the step comes 0.2 periods after it
        edges.append(t_step + 0.2 * ps)
        for p in periods_after(ps, offs, 200):
            if edges[-1] + p >= t_end:
                break
            edges.append(edges[-1] + p)
    t, v = [0.0], [0.0]
    for r in edges:
        for tt, vv in ((r, 0.0), (r + 1e-9, VDD), (r + 50e-9, VDD), (r + 51e-9, 0.0)):
            if tt > t[-1]:
                t.append(tt)
                v.append(vv)
    t.append(tstop)
    v.append(0.0)
    t, v = np.array(t), np.array(v)
    if cut is not None:
        keep = t <= cut
        t, v = t[keep], v[keep]
    with open(folder / "step.dat", "w") as f:
        f.write(" time              vdd_v             dchg\n")
        for a, b in zip(t, v):
            f.write(f" {a:.12e} {VDD:.6e} {b:.6e}\n")
    p = {"vdd": VDD, "tstop": tstop, "chain": 1, "code_a": 15, "code_b": 16, "t_step1": T1, "t_step2": T2}
    p.update(params or {})
    (folder / "params.txt").write_text("".join(f"{k} = {val}\n" for k, val in p.items() if val is not None))


def test_known_answer(tmp_path):
    write_record(tmp_path)
    f = step.measure(str(tmp_path))
    # step 1: periods 1-3 off by 0.4%, 0.2%, 0.08% (all above 0.05%): 3 whole periods before it stays settled
    assert f["step1_settle_periods"] == 3 and f["step1_settled_period_ns"] == pytest.approx(520, rel=1e-6)
    # the window's 64 periods (edges 10 to 74) are all settled: no error
    assert f["step1_mean_err_pct"] == pytest.approx(0, abs=1e-6)
    # step 2: one period 0.3% short
    assert f["step2_settle_periods"] == 1 and f["step2_settled_period_ns"] == pytest.approx(500, rel=1e-6)
    assert f["settle_periods"] == 3


def test_window_error_known_answer(tmp_path):
    # periods 9..12 after step 1 (inside the window from edge 10) 1% long: 3 of the window's 64 periods
    offs = [0.0] * 9 + [0.01, 0.01, 0.01]
    write_record(tmp_path, seg1=(520e-9, offs))
    f = step.measure(str(tmp_path))
    assert f["step1_mean_err_pct"] == pytest.approx(3 * 1.0 / 64, rel=1e-4)    # 0.0469%
    assert f["step1_settle_periods"] == 12                                      # the last one off is period 12
    # a period before edge 10 (period 9 spans edges 9-10) is outside the window
    write_record(tmp_path, seg1=(520e-9, [0.0] * 8 + [0.05]))
    assert step.measure(str(tmp_path))["step1_mean_err_pct"] == pytest.approx(0, abs=1e-6)


def test_the_larger_error_in_either_order(tmp_path):
    a, b = [0.0] * 9 + [0.02], [0.0] * 9 + [-0.01]
    write_record(tmp_path, seg1=(520e-9, a), seg2=(500e-9, b))
    f = step.measure(str(tmp_path))
    assert f["mean_err_pct"] == pytest.approx(2.0 / 64, rel=1e-4) == f["step1_mean_err_pct"]
    write_record(tmp_path, seg1=(520e-9, b), seg2=(500e-9, a))
    f = step.measure(str(tmp_path))
    assert f["mean_err_pct"] == pytest.approx(2.0 / 64, rel=1e-4) == f["step2_mean_err_pct"]
    # negative and larger: kept with its sign
    write_record(tmp_path, seg1=(520e-9, [0.0] * 9 + [-0.04]), seg2=(500e-9, a))
    assert step.measure(str(tmp_path))["mean_err_pct"] == pytest.approx(-4.0 / 64, rel=1e-4)


@pytest.mark.parametrize("kwargs, said", [
    (dict(params={"t_step2": None}), "missing t_step2"),
    (dict(params={"t_step2": 2e-6}), "t_step1 < t_step2"),
    (dict(cut=80e-6), "short of tstop"),
    (dict(params={"t_step2": 30e-6}), "76 needed"),                       # 48 edges between the steps
    (dict(seg2=(500e-9, [0.0] * 80 + [2e-4 * k for k in range(40)])), "not settled"),   # the tail drifts
])
def test_inputs_that_must_fail(tmp_path, kwargs, said):
    write_record(tmp_path, **kwargs)
    with pytest.raises(step.M.MeasureError, match=said):
        step.measure(str(tmp_path))


def test_garbled_or_missing_files(tmp_path):
    with pytest.raises(step.M.MeasureError, match="cannot read"):
        step.measure(str(tmp_path))
    write_record(tmp_path)
    text = (tmp_path / "step.dat").read_text().splitlines()
    (tmp_path / "step.dat").write_text("\n".join(text[:100] + [" 1.0e-6 x 0.0"] + text[100:]) + "\n")
    with pytest.raises(step.M.MeasureError, match="garbled"):
        step.measure(str(tmp_path))


def test_command_prints_figures_or_fails(tmp_path):
    write_record(tmp_path)
    r = subprocess.run([sys.executable, str(ROOT / "benches" / "step.py"), str(tmp_path)],
                       capture_output=True, text=True)
    assert r.returncode == 0 and "settle_periods = 3" in r.stdout and "mean_err_pct = " in r.stdout
    (tmp_path / "step.dat").unlink()
    r = subprocess.run([sys.executable, str(ROOT / "benches" / "step.py"), str(tmp_path)],
                       capture_output=True, text=True)
    assert r.returncode == 1 and r.stdout == "" and len(r.stderr.strip().splitlines()) == 1
