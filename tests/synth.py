"""Synthetic ramp-bench waveforms with known answers, for the measurement tests.

A record is built period by period from per-period lists (index k = period k, which starts at its rising DCHG
edge r_k): period length, discharge share, the ramp's bottom (reached at the falling edge f_k) and top (reached at
r_(k+1)), a parabolic bow on the charge phase that is zero at both its ends and `bow` at its middle, and kicks on
the VL tap (at f_k, downwards) and the VH tap (at r_k, upwards). One more partial period follows the last rising
edge, with the last period's values or, where a list has one entry more than there are periods, that last entry's;
the record ends half a period after the last rising edge. With stop_at, the oscillation stops instead: after the
partial period's discharge, RAMP charges on at that period's slope up to vdd and stays there, DCHG stays low, and
the record ends at stop_at. The supply ramps from 0 to vdd, with an inrush current. Time points are random steps
of 0.5..4 ns (fixed seed) plus every corner of the piecewise-linear parts, so linear interpolation between points
is exact there.
"""

import numpy as np

NS = 1e-9
TR = 2 * NS           # DCHG edge: 0 <-> vdd over TR, centred on the edge time
KICK = (3 * NS, 30 * NS)  # tap kick: peak after 3 ns, back at 30 ns


def _per_period(x, n):
    """n + 1 values: the n periods' and the partial period's after them."""
    x = np.atleast_1d(np.asarray(x, float))
    if x.size == 1:
        return np.full(n + 1, x[0])
    if x.size == n:
        return np.append(x, x[-1])
    if x.size == n + 1:
        return x
    raise ValueError(f"{x.size} values for {n} periods")


def record(periods, dis=0.1, vmin=0.38, vmax=0.705, bow=0.0, vl_kick=0.0, vh_kick=0.0,
           vdd=1.2, vref=0.8, first_rise=1.2e-6, supply=(10 * NS, 210 * NS), vdd_top=None,
           idd_base=100e-6, idd_dis=45e-6, idd_inrush=2e-3, pulses=(), seed=1, ph_lag=0.0, stop_at=None, overlap=0.3e-9):
    """Columns of a ramp.dat (dict of arrays). periods in s; vmin, vmax, bow, kicks in V; pulses: extra DCHG
    high pulses (t_up, t_down) before first_rise. The steering phase PH has DCHG's edges, ph_lag (s) later;
    PHB is its complement, high from the supply on, and both are high for `overlap` (s) at each of PH's edges.
    stop_at (s): the oscillation stops after the partial period's discharge and the record runs to stop_at."""
    p = np.asarray(periods, float)
    n = p.size
    # one partial period after the last rising edge
    dis, vmin, vmax, bow, vl_kick, vh_kick = (_per_period(x, n) for x in (dis, vmin, vmax, bow, vl_kick, vh_kick))
    p_ext = np.append(p, p[-1])
    r = first_rise + np.concatenate(([0.0], np.cumsum(p_ext)))   # r[0..n+1]; r[n+1] is beyond the end
    f = r[:-1] + dis * p_ext                                       # f[0..n]
    t_end = r[n] + 0.5 * p[-1]
    if stop_at is not None:
        if not stop_at > f[n] + TR:
            raise ValueError("stop_at must fall after the last discharge")
        t_end = stop_at
    s0, s1 = supply
    top = vdd if vdd_top is None else vdd_top

    # DCHG, RAMP base, taps as piecewise-linear corner lists
    dchg = [(0.0, 0.0)]
    for a, b in pulses:
        dchg += [(a - TR / 2, 0.0), (a + TR / 2, vdd), (b - TR / 2, vdd), (b + TR / 2, 0.0)]
    for k in range(n + 1):
        dchg += [(r[k] - TR / 2, 0.0), (r[k] + TR / 2, vdd), (f[k] - TR / 2, vdd), (f[k] + TR / 2, 0.0)]
    ramp = [(0.0, 0.0), (r[0], vmax[0])]
    for k in range(n + 1):
        ramp += [(f[k], vmin[k]), (r[k + 1], vmax[k])]
    if stop_at is not None:   # the last charge runs on at its slope to vdd, then RAMP stays at vdd
        slope = (vmax[n] - vmin[n]) / (r[n + 1] - f[n])
        ramp[-1] = (f[n] + (vdd - vmin[n]) / slope, vdd)
    vl, vh = vref * 4 / 8, vref * 7 / 8
    vlt = [(0.0, 0.0), (s1, vl)]
    vht = [(0.0, 0.0), (s1, vh)]
    for k in range(n + 1):
        vlt += [(f[k], vl), (f[k] + KICK[0], vl - vl_kick[k]), (f[k] + KICK[1], vl)]
        vht += [(r[k], vh), (r[k] + KICK[0], vh + vh_kick[k]), (r[k] + KICK[1], vh)]
    vsup = [(0.0, 0.0), (s0, 0.0), (s1, top)]
    ph = [(0.0, 0.0)] + [(x + ph_lag, y) for x, y in dchg[1:]]
    # PHB: falls `overlap` after PH rises, rises `overlap` before PH falls
    phb = [(0.0, 0.0), (s1, vdd)]
    for k in range(1, len(ph) - 1, 2):
        (x0, y0), (x1, y1) = ph[k], ph[k + 1]
        shift = overlap if y1 > y0 else -overlap
        phb += [(x0 + shift, vdd - y0), (x1 + shift, vdd - y1)]

    corners = np.array([c[0] for c in dchg + ramp + vlt + vht + vsup + ph + phb])
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5 * NS, 4 * NS, int(t_end / (0.5 * NS)) + 10)
    grid = np.cumsum(np.concatenate(([0.0], steps)))
    t = np.unique(np.concatenate((grid[grid < t_end], corners[corners < t_end], [t_end])))

    def pwl(pts):
        x, y = zip(*pts)
        return np.interp(t, x, y)

    d = {"time": t, "vdd_v": pwl(vsup), "dchg": pwl(dchg), "ramp": pwl(ramp), "vltap": pwl(vlt), "vhtap": pwl(vht),
         "ph": pwl(ph), "phb": pwl(phb)}
    for k in range(n + 1 if stop_at is None else n):
        m = (t > f[k]) & (t < r[k + 1])
        s = (t[m] - f[k]) / (r[k + 1] - f[k])
        d["ramp"][m] += 4 * bow[k] * s * (1 - s)
    d["idd"] = idd_base + idd_dis * d["dchg"] / vdd + np.where(t < s1, idd_inrush, 0.0)
    return d, {"rise": r[: n + 1], "fall": f}


def write(folder, d, params, names=("time", "vdd_v", "ramp", "dchg", "idd", "vltap", "vhtap", "ph", "phb")):
    """ramp.dat as ngspice wrdata writes it (header of names, rows of numbers) and params.txt."""
    folder.mkdir(parents=True, exist_ok=True)
    rows = np.column_stack([d[c] for c in names])
    np.savetxt(folder / "ramp.dat", rows, fmt="%.10e", header=" ".join(names), comments="")
    (folder / "params.txt").write_text("".join(f"{k} = {v}\n" for k, v in params.items()))
