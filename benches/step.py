#!/usr/bin/env python3
"""The code-step measurement of rowramp (benches/step.sp): how the period settles after a code step.

    python3 benches/step.py [DIR]

DIR defaults to $SIGNOFF_DIR, else the current folder. Reads DIR/params.txt (vdd, tstop, t_step1, t_step2) and
DIR/step.dat (ngspice wrdata with the columns time and dchg) and prints "name = number" lines. Input that cannot
be read or measured (a missing file or name, garbled data, a record short of tstop, too few periods after a step,
a tail that has not settled): nothing on stdout, one line on stderr, exit 1.

Definitions, for each step j (at t_step1, then t_step2; its segment ends at the next step or at tstop):
  edges        DCHG's rising crossings of vdd/2 (benches/measure.py); edge n is the n-th after the step
  P_k          the k-th whole period after the step: edge k to edge k+1
  settled      P_s, the mean of the segment's last TAIL whole periods, which must lie within 0.05% of each other
  stepJ_settle_periods   the whole periods after the step before every later one of the segment stays within
               0.05% of P_s (0: the first is already there)
  stepJ_mean_err_pct     the mean period over edges 10 to 74 (the trim logic's count window after a code is
               applied) against P_s: ((edge 74 - edge 10) / 64 - P_s) / P_s * 100
  settle_periods, mean_err_pct   the step with the most periods, and the one with the larger magnitude (signed)
A segment needs at least EDGES_NEEDED (76) rising edges after its step.
"""
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as M  # noqa: E402

SETTLE_REL = 5e-4       # 0.05% of the settled period
WINDOW = (10, 74)       # the trim logic counts from the 10th to the 74th edge after applying a code
TAIL = 8                # whole periods at the end of a segment that give the settled period
EDGES_NEEDED = 76       # edges after a step: the window, and a tail that reaches past it


def step_figures(rising, t_step, t_end):
    """(settle_periods, mean_err_pct, settled period in s) for one step from the rising edges of the record."""
    r = rising[(rising > t_step) & (rising < t_end)]
    if len(r) < EDGES_NEEDED:
        raise M.MeasureError(f"{len(r)} rising DCHG edges between {t_step * 1e6:.4g} and {t_end * 1e6:.4g} us, "
                             f"{EDGES_NEEDED} needed")
    p = np.diff(r)                       # p[k-1] = P_k
    tail = p[-TAIL:]
    ps = float(np.mean(tail))
    if np.max(tail) - np.min(tail) > SETTLE_REL * ps:
        raise M.MeasureError(f"the last {TAIL} periods after the step at {t_step * 1e6:.4g} us spread "
                             f"{(np.max(tail) - np.min(tail)) / ps * 100:.4f}%, not settled")
    off = np.flatnonzero(np.abs(p - ps) > SETTLE_REL * ps)
    settle = int(off[-1] + 1) if off.size else 0
    lo, hi = WINDOW
    mean = (r[hi - 1] - r[lo - 1]) / (hi - lo)
    return settle, (mean - ps) / ps * 100, ps


def measure(folder):
    p = M.read_params(os.path.join(folder, "params.txt"), ("vdd", "tstop", "t_step1", "t_step2"))
    if not (p["vdd"] > 0 and 0 < p["t_step1"] < p["t_step2"] < p["tstop"]):
        raise M.MeasureError("vdd must be positive and 0 < t_step1 < t_step2 < tstop")
    d = M.read_table(os.path.join(folder, "step.dat"), ("time", "dchg"))
    M.check_record_end(d["time"], p["tstop"])
    rising, _ = M.crossings(d["time"], d["dchg"], p["vdd"] / 2)
    figs = {}
    for j, (t0, t1) in enumerate(((p["t_step1"], p["t_step2"]), (p["t_step2"], d["time"][-1])), 1):
        settle, err, ps = step_figures(rising, t0, t1)
        figs[f"step{j}_settle_periods"] = settle
        figs[f"step{j}_mean_err_pct"] = err
        figs[f"step{j}_settled_period_ns"] = ps * 1e9
    figs["settle_periods"] = max(figs["step1_settle_periods"], figs["step2_settle_periods"])
    figs["mean_err_pct"] = max(figs["step1_mean_err_pct"], figs["step2_mean_err_pct"], key=abs)
    return figs


def main(argv):
    return M.post_main("step.py", argv, measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
