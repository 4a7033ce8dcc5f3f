#!/usr/bin/env python3
"""The loop-step measurement of rowramp (benches/loop_step.sp): how the bias loops settle after IREF and VDD steps.

    python3 benches/loop_step.py [DIR]

DIR defaults to $SIGNOFF_DIR, else the current folder. Reads DIR/params.txt (vdd, tstop, t_step1 to t_step4) and
DIR/loop.dat (ngspice wrdata with the columns time, dchg, en and the loop nodes iref, ncd, ncas, pg, pgc, iout) and
prints "name = number" lines. Input that cannot be read or measured (a missing file or name, garbled data, a record
short of tstop, an oscillation that stops, too few periods in a segment, a tail that has not settled, no node that a
step moves): nothing on stdout, one line on stderr, exit 1.

Definitions, for each step j (at t_stepJ; its segment ends at the next step or at tstop; the power-up's segment runs
from 0 to t_step1) and each loop node N:
  edges        DCHG's rising crossings of vdd/2 (benches/measure.py)
  m_k          N's mean over the k-th whole period after the step (edge k to edge k+1, both inside the segment):
               its time integral over the period divided by the period
  settled      the mean of the m_k of a segment's last TAIL (3) whole periods; "before" is the previous segment's
  stepJ_N_change_mv       settled after - settled before, in mV
  band         max(5% of |change|, 0.2 mV); the TAIL periods of both segments must lie within the band of their
               settled value, or the step is not measured
  stepJ_N_settle_periods  the whole periods after the step before every later m_k of the segment stays within the
               band of the settled value (0: the first is already there)
  stepJ_N_overshoot_pct   the largest excursion of the m_k beyond the settled value in the direction of the change,
               as % of |change| (0 if none); not printed where |change| < 0.2 mV: a node that the step does not move
               has no overshoot to scale, and its disturbance is judged by its settle_periods against the 0.2 mV band
  en_max_v     the largest value of the slew assist's enable EN from t_step1 to the end of the data, in V (the assist
               is a one-way loop that acts once at power-up; a step that set it off again shows here)
  loop_overshoot_pct, loop_settle_periods   the largest over every node and step
A segment needs at least MIN_PERIODS (5) whole periods, and the oscillation must run to its end (the last rising
edge at most 1.5 periods before it).
"""
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as M  # noqa: E402

NODES = ("iref", "ncd", "ncas", "pg", "pgc", "iout")
STEPS = ("t_step1", "t_step2", "t_step3", "t_step4")
TAIL = 3                # whole periods at the end of a segment that give the settled value
MIN_PERIODS = 5         # whole periods a segment needs: the tail and two before it
BAND_REL = 0.05         # settling band: 5% of the change ...
BAND_FLOOR = 0.2e-3     # ... but never under 0.2 mV


def segment_edges(rising, t0, t1):
    """The rising edges inside (t0, t1]: the bounds of the segment's whole periods."""
    r = rising[(rising > t0) & (rising <= t1)]
    if len(r) < MIN_PERIODS + 1:
        raise M.MeasureError(f"{max(len(r) - 1, 0)} whole periods between {t0 * 1e6:.4g} and {t1 * 1e6:.4g} us, "
                             f"{MIN_PERIODS} needed")
    M.check_running(r, float(np.mean(np.diff(r))), t1)
    return r


def period_means(t, y, r):
    """y's mean over each whole period between successive edges r (trapezoids, ends interpolated)."""
    out = np.empty(len(r) - 1)
    for k, (a, b) in enumerate(zip(r[:-1], r[1:])):
        ts, ys = M._span(t, y, a, b)
        out[k] = np.sum((ys[1:] + ys[:-1]) / 2 * np.diff(ts)) / (b - a)
    return out


def check_tail(m, settled, band, node, where):
    """The last TAIL period means must lie within the band of their mean."""
    spread = float(np.max(np.abs(m[-TAIL:] - settled)))
    if spread > band:
        raise M.MeasureError(f"{node}: the last {TAIL} periods {where} lie up to {spread * 1e3:.4g} mV from their "
                             f"mean, outside the {band * 1e3:.4g} mV band: not settled")


def step_figures(before, after, node, t_step):
    """(change in V, settle_periods, overshoot_pct or None) from the period means of the segments before and after
    the step."""
    s0, s1 = float(np.mean(before[-TAIL:])), float(np.mean(after[-TAIL:]))
    change = s1 - s0
    band = max(BAND_REL * abs(change), BAND_FLOOR)
    check_tail(before, s0, band, node, f"before the step at {t_step * 1e6:.4g} us")
    check_tail(after, s1, band, node, f"after the step at {t_step * 1e6:.4g} us")
    off = np.flatnonzero(np.abs(after - s1) > band)
    settle = int(off[-1] + 1) if off.size else 0
    if abs(change) < BAND_FLOOR:
        return change, settle, None
    excursion = max(0.0, float(np.max(np.sign(change) * (after - s1))))
    return change, settle, excursion / abs(change) * 100


def measure(folder):
    p = M.read_params(os.path.join(folder, "params.txt"), ("vdd", "tstop") + STEPS)
    times = [p[s] for s in STEPS]
    if not (p["vdd"] > 0 and 0 < times[0] and all(a < b for a, b in zip(times, times[1:] + [p["tstop"]]))):
        raise M.MeasureError("vdd must be positive and 0 < t_step1 < t_step2 < t_step3 < t_step4 < tstop")
    d = M.read_table(os.path.join(folder, "loop.dat"), ("time", "dchg", "en") + NODES)
    t = d["time"]
    M.check_record_end(t, p["tstop"])
    rising, _ = M.crossings(t, d["dchg"], p["vdd"] / 2)
    bounds = [0.0] + times + [t[-1]]
    edges = [segment_edges(rising, a, b) for a, b in zip(bounds[:-1], bounds[1:])]
    figs = {}
    overshoots, settles = [], []
    for node in NODES:
        means = [period_means(t, d[node], r) for r in edges]
        for j in range(1, len(STEPS) + 1):
            change, settle, over = step_figures(means[j - 1], means[j], node, times[j - 1])
            figs[f"step{j}_{node}_change_mv"] = change * 1e3
            figs[f"step{j}_{node}_settle_periods"] = settle
            settles.append(settle)
            if over is not None:
                figs[f"step{j}_{node}_overshoot_pct"] = over
                overshoots.append(over)
    if not overshoots:
        raise M.MeasureError(f"no step moves any node by {BAND_FLOOR * 1e3:g} mV or more")
    _, en = M._span(t, d["en"], times[0], t[-1])
    figs["en_max_v"] = float(np.max(en))
    figs["loop_overshoot_pct"] = max(overshoots)
    figs["loop_settle_periods"] = max(settles)
    return figs


def main(argv):
    return M.post_main("loop_step.py", argv, measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
