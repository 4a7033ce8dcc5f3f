"""Tests of benches/loop_step.py, the loop-step measurement: records whose period means are set period by period
(a known overshoot and settling count, worst cases in both orders, a node that a step does not move) and inputs that
must fail. Records are written here (tests/cases holds no file for it). Expected failures (xfail): none."""
import subprocess
import sys

import numpy as np
import pytest

from project import ROOT, load  # noqa: E402

loop = load("loop_step", "benches/loop_step.py")
VDD = 1.2
STEPS = (5e-6, 10e-6, 15e-6, 20e-6)
TSTOP = 25e-6
PERIODS = (500e-9, 490e-9, 500e-9, 480e-9, 500e-9)   # by segment: the power-up's, then after each step
DIS = 0.1               # DCHG high for the first 10% of each period
RIPPLE = 5e-3           # a sine over each period (mean zero over it), as the mirrors' switching puts on the lines
POINTS = 40             # time points a period
DT = 1e-13              # the gap at a period's end: the next period's value starts at its rising edge


def node(levels, offs=None, first=0.05):
    """A node: its settled level in each of the 5 segments (V), and by step (1..4) a list of offsets (V) of the
    whole periods after it from the new level. The period that holds a step has the value `first` (V) above the old
    level: it is no whole period after the step, and must not count."""
    return {"levels": levels, "offs": offs or {}, "first": first}


def quiet_nodes():
    return {
        "iref": node([0.406, 0.408, 0.406, 0.4053, 0.406]),
        "ncd": node([0.597] * 3 + [0.605, 0.597]),
        "ncas": node([0.578] * 3 + [0.586, 0.578]),
        "pg": node([0.6976, 0.6957, 0.6976, 0.7217, 0.6976]),
        "pgc": node([0.509, 0.502, 0.509, 0.533, 0.509]),
        "iout": node([0.3804, 0.3824, 0.3804, 0.3801, 0.3804]),
    }


def edges_of(steps=STEPS, tstop=TSTOP):
    """Rising DCHG edges: every PERIODS[0] from 0.3 us, and in each segment after a step every PERIODS[j] from 0.3
    of a period after it."""
    r = [0.3e-6]
    bounds = list(steps) + [tstop]
    j = 0
    while True:
        nxt = r[-1] + PERIODS[j]
        if j < len(steps) and nxt > bounds[j]:
            j += 1
            nxt = bounds[j - 1] + 0.3 * PERIODS[j]
        if nxt > tstop:
            return np.array(r)
        r.append(nxt)


def period_value(spec, seg, k):
    """The value of a node over the k-th whole period of segment seg (k = 0: the period that holds the step)."""
    lv = spec["levels"]
    if seg == 0:
        return lv[0]
    if k == 0:
        return lv[seg - 1] + spec["first"]
    offs = spec["offs"].get(seg, [])
    return lv[seg] + (offs[k - 1] if k - 1 < len(offs) else 0.0)


def write_record(folder, nodes=None, en=None, steps=STEPS, tstop=TSTOP, params=None, cut=None):
    """loop.dat and params.txt for the nodes (quiet_nodes() by default); en: (t, value) points of EN, linear between
    them (default: 1.2 V until 1 us, then 0)."""
    nodes = nodes or quiet_nodes()
    r = edges_of(steps, tstop)
    seg_of = np.searchsorted(np.array(steps), r, side="left")       # the segment in which edge r_k lies
    cols = {n: [] for n in ("time", "dchg") + tuple(nodes)}
    counters = {}

    def add(times, dchg, values):
        cols["time"].extend(times)
        cols["dchg"].extend(dchg)
        for n in nodes:
            cols[n].extend(values[n])

    first_vals = {n: period_value(s, 0, 0) for n, s in nodes.items()}
    add([0.0, r[0] - DT], [0.0, 0.0], {n: [v, v] for n, v in first_vals.items()})
    for i in range(len(r)):
        a = r[i]
        b = r[i + 1] if i + 1 < len(r) else tstop
        seg = int(seg_of[i + 1]) if i + 1 < len(r) else len(steps)     # the segment in which the period ends
        if seg != int(seg_of[i]):
            k = 0                                                           # the period holds a step
        else:
            k = counters.get(seg, 0) + 1
        counters[seg] = k
        p = PERIODS[seg] if i + 1 < len(r) else PERIODS[-1]
        ts = np.concatenate(([a], a + np.arange(1, POINTS) * (p / POINTS)))
        ts = ts[ts < b - DT]
        ts = np.append(ts, b - DT)
        dchg = np.where(ts - a <= DIS * p, VDD, 0.0)
        dchg[-1] = 0.0
        ripple = RIPPLE * np.sin(2 * np.pi * (ts - a) / p)
        add(ts, dchg, {n: period_value(s, seg, k) + ripple for n, s in nodes.items()})
    t = np.array(cols["time"])
    en_pts = en or [(0.0, 1.2), (1e-6, 1.2), (1.2e-6, 0.0), (tstop, 0.0)]
    cols["en"] = np.interp(t, [x for x, _ in en_pts], [y for _, y in en_pts])
    names = ["time", "vdd_v", "dchg"] + list(nodes) + ["en"]
    cols["vdd_v"] = np.full(len(t), VDD)
    data = np.column_stack([np.asarray(cols[n], float) for n in names])
    if cut is not None:
        data = data[data[:, 0] <= cut]
    with open(folder / "loop.dat", "w") as f:
        f.write(" " + " ".join(f"{n:<17s}" for n in names) + "\n")
        for row in data:
            f.write(" " + " ".join(f"{x: .12e}" for x in row) + "\n")
    p = {"vdd": VDD, "tstop": tstop}
    p.update({f"t_step{j}": t for j, t in enumerate(steps, 1)})
    p.update(params or {})
    (folder / "params.txt").write_text("".join(f"{k} = {val}\n" for k, val in p.items() if val is not None))


def test_known_answer(tmp_path):
    nodes = quiet_nodes()
    # PG, IREF step down by 1.9 mV: period 1 lags by 1 mV, period 2 overshoots by 0.38 mV (20% of the change),
    # period 3 is 0.25 mV off (outside the band, 0.2 mV: 5% of the change is less), period 4 0.15 mV (inside):
    # 3 periods to settle
    nodes["pg"]["offs"] = {1: [1.0e-3, -0.38e-3, 0.25e-3, 0.15e-3]}
    # PGC, VDD step up by 24 mV: period 1 beyond it by 1.5 mV (6.25%, outside the 1.2 mV band), then settled
    nodes["pgc"]["offs"] = {3: [1.5e-3]}
    write_record(tmp_path, nodes)
    f = loop.measure(str(tmp_path))
    assert f["step1_pg_change_mv"] == pytest.approx(-1.9, rel=1e-4)
    assert f["step1_pg_overshoot_pct"] == pytest.approx(20.0, rel=1e-3)
    assert f["step1_pg_settle_periods"] == 3
    assert f["step3_pgc_change_mv"] == pytest.approx(24.0, rel=1e-4)
    assert f["step3_pgc_overshoot_pct"] == pytest.approx(6.25, rel=1e-3)
    assert f["step3_pgc_settle_periods"] == 1
    # a lag is no overshoot; the 50 mV spike in the period that holds a step (step 2: in the direction of the
    # change) counts for neither figure
    nodes = quiet_nodes()
    nodes["pg"]["offs"] = {1: [1.0e-3, 0.3e-3]}
    write_record(tmp_path, nodes)
    f = loop.measure(str(tmp_path))
    assert f["step1_pg_overshoot_pct"] == pytest.approx(0.0, abs=1e-3)
    assert f["step1_pg_settle_periods"] == 2
    assert f["step2_pg_overshoot_pct"] == pytest.approx(0.0, abs=1e-3) and f["step2_pg_settle_periods"] == 0


def test_en_max_after_power_up(tmp_path):
    # 1.2 V during the power-up, then 3 mV for 0.1 us in the VDD step's segment
    en = [(0.0, 1.2), (1e-6, 1.2), (1.2e-6, 0.0), (12e-6, 0.0), (12.05e-6, 3e-3), (12.15e-6, 3e-3), (12.2e-6, 0.0),
          (TSTOP, 0.0)]
    write_record(tmp_path, en=en)
    assert loop.measure(str(tmp_path))["en_max_v"] == pytest.approx(3e-3, rel=1e-6)
    # high during the power-up only: 0
    write_record(tmp_path)
    assert loop.measure(str(tmp_path))["en_max_v"] == pytest.approx(0.0, abs=1e-12)


def test_node_not_moved_has_no_overshoot(tmp_path):
    # NCD does not follow the IREF step: a 0.3 mV disturbance in period 1 is outside the 0.2 mV band (1 period to
    # settle); no overshoot is scaled to its zero change
    nodes = quiet_nodes()
    nodes["ncd"]["offs"] = {1: [-0.3e-3]}
    write_record(tmp_path, nodes)
    f = loop.measure(str(tmp_path))
    assert f["step1_ncd_change_mv"] == pytest.approx(0.0, abs=1e-6)
    assert f["step1_ncd_settle_periods"] == 1
    assert "step1_ncd_overshoot_pct" not in f and "step3_ncd_overshoot_pct" in f


@pytest.mark.parametrize("swap", [False, True])
def test_worst_over_nodes_and_steps_either_order(tmp_path, swap):
    nodes = quiet_nodes()
    # NCAS, VDD up by 8 mV (band 0.4 mV); PGC, IREF down by 7 mV (band 0.35 mV)
    ncas_20 = {3: [1.6e-3, 0.5e-3, 0.5e-3, 0.45e-3, 0.1e-3]}     # 20%, 4 periods
    ncas_10 = {3: [0.8e-3]}                                     # 10%, 1 period
    pgc_20 = {1: [-1.4e-3, 0.4e-3, -0.4e-3, 0.4e-3]}            # 20%, 4 periods
    pgc_10 = {1: [-0.7e-3]}                                     # 10%, 1 period
    nodes["ncas"]["offs"], nodes["pgc"]["offs"] = (ncas_20, pgc_10) if not swap else (ncas_10, pgc_20)
    write_record(tmp_path, nodes)
    f = loop.measure(str(tmp_path))
    assert f["loop_overshoot_pct"] == pytest.approx(20.0, rel=1e-3)
    assert f["loop_settle_periods"] == 4
    worst, other = ("step3_ncas", "step1_pgc") if not swap else ("step1_pgc", "step3_ncas")
    assert f[f"{worst}_overshoot_pct"] == pytest.approx(20.0, rel=1e-3) and f[f"{worst}_settle_periods"] == 4
    assert f[f"{other}_overshoot_pct"] == pytest.approx(10.0, rel=1e-3) and f[f"{other}_settle_periods"] == 1


@pytest.mark.parametrize("kwargs, said", [
    (dict(params={"t_step3": None}), "missing t_step3"),
    (dict(params={"t_step3": 9e-6}), "t_step2 < t_step3"),
    (dict(cut=23e-6), "short of tstop"),
    (dict(steps=(5e-6, 7e-6, 15e-6, 20e-6)), "5 needed"),              # 3 whole periods after step 1
    (dict(nodes={**quiet_nodes(), "iout": node([0.3804, 0.3824, 0.3804, 0.3801, 0.3804],
                                               {4: [0, 0, 0, 0, 0, 1e-3, 2e-3]})}), "not settled"),
    (dict(nodes={"iref": node([0.406] * 5)}), "no column ncd"),
    (dict(nodes={n: node([0.5] * 5) for n in ("iref", "ncd", "ncas", "pg", "pgc", "iout")}), "no step moves"),
])
def test_inputs_that_must_fail(tmp_path, kwargs, said):
    write_record(tmp_path, **kwargs)
    with pytest.raises(loop.M.MeasureError, match=said):
        loop.measure(str(tmp_path))


def test_oscillation_that_stops(tmp_path):
    write_record(tmp_path)
    text = (tmp_path / "loop.dat").read_text().splitlines()
    rows = [text[0]]
    for line in text[1:]:
        v = line.split()
        if float(v[0]) > 24e-6:
            v[2] = "0.0"                            # DCHG stays low from 24 us: 1.35 us after the last edge
        rows.append(" ".join(v))
    (tmp_path / "loop.dat").write_text("\n".join(rows) + "\n")
    with pytest.raises(loop.M.MeasureError, match="oscillation stops"):
        loop.measure(str(tmp_path))


def test_garbled_or_missing_files(tmp_path):
    with pytest.raises(loop.M.MeasureError, match="cannot read"):
        loop.measure(str(tmp_path))
    write_record(tmp_path)
    text = (tmp_path / "loop.dat").read_text().splitlines()
    (tmp_path / "loop.dat").write_text("\n".join(text[:100] + [" 1.0e-6 x 0.0"] + text[100:]) + "\n")
    with pytest.raises(loop.M.MeasureError, match="garbled"):
        loop.measure(str(tmp_path))
    (tmp_path / "loop.dat").write_text("\n".join(text[:3]) + "\n")
    with pytest.raises(loop.M.MeasureError, match="short of tstop"):
        loop.measure(str(tmp_path))


def test_command_prints_figures_or_fails(tmp_path):
    write_record(tmp_path)
    cmd = [sys.executable, str(ROOT / "benches" / "loop_step.py"), str(tmp_path)]
    r = subprocess.run(cmd, capture_output=True, text=True)
    assert r.returncode == 0 and "loop_settle_periods = 0" in r.stdout and "loop_overshoot_pct = " in r.stdout
    assert "en_max_v = " in r.stdout
    (tmp_path / "loop.dat").unlink()
    r = subprocess.run(cmd, capture_output=True, text=True)
    assert r.returncode == 1 and r.stdout == "" and len(r.stderr.strip().splitlines()) == 1
