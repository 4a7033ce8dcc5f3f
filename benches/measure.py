"""rowramp waveform and DAC measurements (the sign-off benches' post step).

    python3 benches/measure.py ramp [DIR]
    python3 benches/measure.py dac [DIR]

DIR defaults to $SIGNOFF_DIR, else the current folder. Figures are printed as "name = number" lines. When the
input cannot be read (missing file or name, garbled or too few rows, data that stop short of tstop) nothing is
printed on stdout, a one-line reason goes to stderr and the exit status is 1 (2 for a bad command line). The ramp
figures are measured one by one: a figure that cannot be measured from a readable record (no oscillation, no
settled period, an oscillation that stops before the end of the data, no discharge from the top of the ramp, ...)
is not printed, and its own line on stderr says why ("<name> not measured: <reason>"), so that the row that reads
it fails as not measured while the others keep their figures; a record of which nothing can be measured prints
nothing, one stderr line, and exits 1. No figure is ever printed in place of one not measured.

Inputs
------
DIR/params.txt  lines "name = value"; the ramp figures need vdd (the final supply), vref and tstop (the end of the
                transient, s), each given once (other names are ignored).
DIR/ramp.dat    ngspice wrdata (wr_singlescale, wr_vecnames): a header of names, then rows of numbers. Columns by
                name: time, vdd_v (supply), ramp (V(RAMP)), dchg (V(DCHG), 0..vdd), idd (supply current, A,
                positive drawn), vltap and vhtap (the ladder's VL and VH taps). Time steps need not be uniform.
DIR/dac.dat     32 lines "<code> <charge current in A>", codes 0..31 in any order, each exactly once.

Ramp definitions
----------------
Record        the data must reach tstop: a last time point earlier than tstop * (1 - 1e-6) is a run that stopped
              short (an aborted transient keeps its partial data), and nothing is measured from it (exit 1).
Edges         DCHG crossings of vdd/2 (vdd from params.txt), linearly interpolated between time points. A rising
              edge starts a discharge, a falling edge ends it (starts the charge). Period P_k = r_(k+1) - r_k
              between successive rising edges r_k.
Settling      (DR7) period k is settled when |P_k - P_(k-1)| <= 0.05% of P_(k-1). The measured periods are all
              complete periods after the first settled one; there must be at least one. Each measured period k
              spans [r_k, r_(k+1)] and its falling edge f_k is the first one inside it.
Running       the oscillation must run to the end of the data: the last rising edge of the record may lie at most
              1.5 P before the last time point, P = the mean measured period. Otherwise (a ramp that stops or runs
              away after settling) no per-period figure is measured: freq_mhz, dis_pct, inl_pct, the undershoot
              and overshoot figures, idd_ua, n_periods, settle_us, the tap figures and the delays. The same holds
              for period_change_ppm, which needs no settled period, with P = the mean of its two periods.
freq_mhz      1 / mean(P_k) over the measured periods, in MHz.
dis_pct       mean over the measured periods of (f_k - r_k) / P_k * 100 (the discharge-on share).
inl_pct       for each measured period: RAMP on the window f_k + 5% P_k .. f_k + 85% P_k, resampled at 400
              uniform points by linear interpolation, fitted by a least-squares straight line; the largest
              |residual| divided by the period's RAMP amplitude (max - min over [r_k, r_(k+1)]) * 100. The worst
              (largest) over the measured periods.
undershoot_peak_mv   (VL - min RAMP) * 1000, VL = vref * 4/8, min from the first measured rising edge to the end of
                     the data (the measured periods and the part after the last rising edge; signed).
undershoot_mv        max(0, undershoot_peak_mv).
overshoot_peak_mv    (max RAMP - VH) * 1000, VH = vref * 7/8, max from the first measured rising edge to the end of
                     the data (signed).
overshoot_mv         max(0, overshoot_peak_mv).
idd_ua        mean supply current over the measured periods: the trapezoid integral of idd from their first
              rising edge to their last, divided by that time, in uA.
start_us      t90 = first time vdd_v reaches 90% of vdd (interpolated); the first discharge starts at the first
              rising edge after t90 at which RAMP stands above the middle of its window, (VL + VH) / 2 =
              vref * 11/16 (a DCHG pulse while the ramp is still low is a power-up glitch of the latch, not a
              discharge); the next falling edge ends it; start_us = (that falling edge - t90) in us.
early_dchg_pulses    the number of rising DCHG edges (crossings of vdd/2, counted from time 0) before the first
              discharge from the top of the ramp: the first rising edge at which RAMP stands above the middle of
              its window, (VL + VH) / 2 = vref * 11/16 (RAMP interpolated at the edge), as start_us takes it but
              from time 0. The converter takes DCHG as its clock: a pulse before the first ramp has risen through
              the upper half of its window is a false clock. (The level is not VH itself: the VH comparator may
              trip a few mV below VH by design, so the first real discharge can begin just under it.) Not measured
              when no rising edge finds RAMP above that level.
period_change_ppm    |P_last - P_before_last| / P_before_last * 1e6, the last two complete periods of the record.
n_periods     the number of measured periods.
settle_us     the end of the first settled period (the start of the measured ones), in us.
vl_tap_dev_mv (DR8) the largest |vltap - median(vltap)| over the measured periods, in mV; the median is taken
              over time (each time point weighted by the time it stands for), so that the dense time points
              around a crossing do not pull it.
vh_tap_dev_mv the same for vhtap.
td_vl_ns      (DR9) the VL comparator's delay in the circuit, latch and switch driver included: for each measured
              period, from RAMP's first downward crossing of the nominal VL = vref * 4/8 after the period's rising
              edge to the first falling crossing of vdd/2 by the steering phase PH (the discharge switch's gate)
              after it; the mean over the measured periods, in ns. Needs the optional column ph.
td_vh_ns      the same for VH = vref * 7/8: from RAMP's first upward crossing of VH after the period's falling edge
              to the next rising crossing of vdd/2 by PH. A comparator that trips before RAMP reaches the nominal
              level (no crossing in the phase) leaves the figure not measured.
phase_overlap_ns the longest time, from the supply reaching 90% (as start_us) to the end of the record, for which
              the steering phases PH and PHB are both above vdd/2 (the drivers' crossover at a steering edge, or a
              latch holding both high), in ns; 0 if they never are. Needs the optional columns ph and phb.
Min, max, median and integral over a span use the time points inside it plus the values interpolated at its ends.

DAC definitions (I(c) = charge current at code c)
-------------------------------------------------
step_pct         max over c = 0..30 of |I(c+1) - I(c)| / I(16) * 100.
worst_step_code  the lower code c of that largest step (the first one on a tie).
dnl_carry_lsb    (I(16) - I(15)) / ((I(31) - I(0)) / 31) - 1, the 15 -> 16 carry DNL (DR3).
monotonic        1 if every step I(c+1) - I(c) is positive, else 0.
ichg16_ua        I(16) in uA.
"""

import os
import sys
import warnings

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")  # one small fit at a time; benches run in parallel workers
import numpy as np  # noqa: E402

SETTLE_REL = 5e-4          # DR7: successive periods within 0.05%
END_REL = 1e-6             # the last time point may fall short of tstop by this share (printed digits)
RUNNING_PERIODS = 1.5      # the last rising DCHG edge at most this many periods before the end of the data
INL_WINDOW = (0.05, 0.85)  # share of the period after the falling edge
INL_POINTS = 400
RAMP_COLUMNS = ("time", "vdd_v", "ramp", "dchg", "idd", "vltap", "vhtap")
RAMP_OPTIONAL = ("ph", "phb")  # the steering phases: the in-circuit comparator delays, their overlap


class MeasureError(Exception):
    """A figure that cannot be measured."""


# ---------------------------------------------------------------- reading

def read_params(path, names):
    """The values of `names` from a "name = value" file; a missing or repeated needed name is an error."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e.strerror}")
    found = {}
    for n, line in enumerate(lines, 1):
        if not line.strip():
            continue
        if "=" not in line:
            raise MeasureError(f"{path}:{n}: not 'name = value'")
        name, value = (s.strip() for s in line.split("=", 1))
        if name not in names:
            continue
        if name in found:
            raise MeasureError(f"{path}:{n}: {name} given twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{n}: {name} = {value!r} is not a number")
        if not np.isfinite(found[name]):
            raise MeasureError(f"{path}:{n}: {name} is not finite")
    missing = [n for n in names if n not in found]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return found


def read_table(path, columns, optional=()):
    """The named columns of an ngspice wrdata file (header of names, then rows), as float arrays; the optional
    ones only where the file has them."""
    try:
        with open(path) as f:
            header = f.readline().split()
            if not header:
                raise MeasureError(f"{path}: empty or no header")
            try:
                with warnings.catch_warnings():
                    warnings.simplefilter("ignore", UserWarning)  # no rows: counted below
                    data = np.loadtxt(f, ndmin=2)
            except ValueError as e:
                raise MeasureError(f"{path}: garbled data ({str(e).split(';')[0].strip()})")
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e.strerror}")
    names = [h.lower() for h in header]
    missing = [c for c in columns if c not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column name")
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: {data.shape[0]} rows")
    if data.shape[1] != len(names):
        raise MeasureError(f"{path}: {data.shape[1]} values a row for {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    out = {c: data[:, names.index(c)] for c in list(columns) + [c for c in optional if c in names]}
    t = out[columns[0]]
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise MeasureError(f"{path}: time does not increase")
    return out


def read_dac(path):
    """I(code) for codes 0..31 from "<code> <current>" lines, as an array indexed by code."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e.strerror}")
    i = np.full(32, np.nan)
    for n, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) != 2:
                raise ValueError
            code, cur = float(fields[0]), float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{n}: not '<code> <current>'")
        if not (np.isfinite(code) and code == int(code) and 0 <= code <= 31):
            raise MeasureError(f"{path}:{n}: code {fields[0]} is not one of 0..31")
        if not np.isfinite(cur):
            raise MeasureError(f"{path}:{n}: current is not finite")
        if not np.isnan(i[int(code)]):
            raise MeasureError(f"{path}:{n}: code {int(code)} repeated")
        i[int(code)] = cur
    missing = np.flatnonzero(np.isnan(i))
    if missing.size:
        raise MeasureError(f"{path}: {missing.size} codes missing (first {missing[0]})")
    return i


# ---------------------------------------------------------------- edges and settling

def crossings(t, v, level):
    """Rising and falling crossings of `level`, linearly interpolated: (rising, falling) arrays of times."""
    above = v >= level
    i = np.flatnonzero(above[1:] != above[:-1])
    tc = t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])
    up = above[i + 1]
    return tc[up], tc[~up]


def first_measured(rising):
    """Index into `rising` of the first measured period's rising edge: the end of the first settled period."""
    p = np.diff(rising)
    for k in range(1, len(p)):
        if abs(p[k] - p[k - 1]) <= SETTLE_REL * p[k - 1]:
            if k + 1 < len(p):
                return k + 1
            raise MeasureError("no complete period after the first settled one")
    raise MeasureError(f"no settled period in {len(p)} periods")


def check_record_end(t, tstop):
    """The data must reach tstop (an aborted transient keeps its partial data)."""
    if t[-1] < tstop * (1 - END_REL):
        raise MeasureError(f"the data stop at {t[-1] * 1e6:.6g} us, short of tstop = {tstop * 1e6:.6g} us "
                           "(an aborted run?)")


def check_running(rising, period, t_end):
    """The oscillation runs to the end of the data: the last rising edge at most 1.5 periods before t_end."""
    gap = t_end - rising[-1]
    if gap > RUNNING_PERIODS * period:
        raise MeasureError(f"the oscillation stops: the last rising DCHG edge at {rising[-1] * 1e6:.4f} us is "
                           f"{gap / period:.2f} periods before the end of the data at {t_end * 1e6:.4f} us")


def measured_edges(rising, falling):
    """(rise, fall): the N+1 rising edges that bound the measured periods and the N falling edges inside them."""
    rise = rising[first_measured(rising):]
    j = np.searchsorted(falling, rise[:-1], side="right")
    if np.any(j >= len(falling)) or np.any(falling[np.minimum(j, len(falling) - 1)] >= rise[1:]):
        raise MeasureError("a measured period has no falling DCHG edge")
    return rise, falling[j]


def _span(t, y, t0, t1):
    """Time points of y inside (t0, t1) with the values interpolated at t0 and t1 added."""
    m = (t > t0) & (t < t1)
    ts = np.concatenate(([t0], t[m], [t1]))
    ys = np.concatenate(([np.interp(t0, t, y)], y[m], [np.interp(t1, t, y)]))
    return ts, ys


# ---------------------------------------------------------------- ramp figures

def settle_us(rising):
    return rising[first_measured(rising)] * 1e6


def n_periods(rise):
    return len(rise) - 1


def freq_mhz(rise):
    return n_periods(rise) / (rise[-1] - rise[0]) / 1e6


def dis_pct(rise, fall):
    return float(np.mean((fall - rise[:-1]) / np.diff(rise))) * 100


def inl_pct(t, ramp, rise, fall, points=INL_POINTS):
    worst = 0.0
    for r0, r1, tf in zip(rise[:-1], rise[1:], fall):
        p = r1 - r0
        w0, w1 = tf + INL_WINDOW[0] * p, tf + INL_WINDOW[1] * p
        if w1 > t[-1]:
            raise MeasureError("the nonlinearity window runs past the data")
        tw = np.linspace(w0, w1, points)
        yw = np.interp(tw, t, ramp)
        x = (tw - w0) / (w1 - w0)
        res = yw - np.polyval(np.polyfit(x, yw, 1), x)
        _, yp = _span(t, ramp, r0, r1)
        amp = yp.max() - yp.min()
        if amp <= 0:
            raise MeasureError("RAMP is flat over a measured period")
        worst = max(worst, float(np.max(np.abs(res))) / amp * 100)
    return worst


def undershoot_peak_mv(t, ramp, rise, vref):
    _, y = _span(t, ramp, rise[0], t[-1])
    return (vref * 4 / 8 - y.min()) * 1000


def undershoot_mv(t, ramp, rise, vref):
    return max(0.0, undershoot_peak_mv(t, ramp, rise, vref))


def overshoot_peak_mv(t, ramp, rise, vref):
    _, y = _span(t, ramp, rise[0], t[-1])
    return (y.max() - vref * 7 / 8) * 1000


def overshoot_mv(t, ramp, rise, vref):
    return max(0.0, overshoot_peak_mv(t, ramp, rise, vref))


def idd_ua(t, idd, rise):
    ts, ys = _span(t, idd, rise[0], rise[-1])
    return float(np.sum((ys[1:] + ys[:-1]) / 2 * np.diff(ts))) / (rise[-1] - rise[0]) * 1e6


def t90_s(t, vdd_v, vdd):
    """The time the supply first reaches 90% of vdd (interpolated)."""
    level = 0.9 * vdd
    above = np.flatnonzero(vdd_v >= level)
    if above.size == 0:
        raise MeasureError("the supply never reaches 90%")
    i = above[0]
    return t[0] if i == 0 else t[i - 1] + (level - vdd_v[i - 1]) / (vdd_v[i] - vdd_v[i - 1]) * (t[i] - t[i - 1])


def start_us(t, vdd_v, vdd, rising, falling, ramp, vref):
    t90 = t90_s(t, vdd_v, vdd)
    mid = vref * 11 / 16
    r = [x for x in rising[rising > t90] if np.interp(x, t, ramp) > mid]
    if not r:
        raise MeasureError("no discharge from the top of the ramp starts after the supply reaches 90%")
    f = falling[falling > r[0]]
    if f.size == 0:
        raise MeasureError("the first discharge does not end")
    return (f[0] - t90) * 1e6


def period_change_ppm(rising):
    p = np.diff(rising)
    if len(p) < 2:
        raise MeasureError("fewer than two periods")
    return abs(p[-1] - p[-2]) / p[-2] * 1e6


def early_dchg_pulses(t, ramp, dchg, vdd, vref):
    mid = vref * 11 / 16
    rising, _ = crossings(t, dchg, vdd / 2)
    top = np.flatnonzero(np.interp(rising, t, ramp) > mid)
    if top.size == 0:
        raise MeasureError("no DCHG edge finds RAMP above the middle of its window (no first discharge)")
    return int(top[0])


def _time_median(t, y):
    """Median of y over time: each point weighted by half its two neighbouring intervals."""
    w = np.zeros_like(t)
    dt = np.diff(t) / 2
    w[:-1] += dt
    w[1:] += dt
    order = np.argsort(y, kind="stable")
    c = np.cumsum(w[order])
    return float(y[order][np.searchsorted(c, c[-1] / 2)])


def tap_dev_mv(t, v, rise):
    ts, ys = _span(t, v, rise[0], rise[-1])
    return float(np.max(np.abs(ys - _time_median(ts, ys)))) * 1000


def ramp_figures(d, vdd, vref):
    """Every ramp figure, in print order, or MeasureError with the first one that cannot be measured."""
    figs, missing = ramp_figures_each(d, vdd, vref)
    if missing:
        name, reason = next(iter(missing.items()))
        raise MeasureError(f"{name}: {reason}")
    return figs


def _first_after(times, t0):
    later = times[times > t0]
    return later[0] if later.size else None


def td_vl_ns(t, ramp, ph, rise, fall, vdd, vref):
    _, down = crossings(t, ramp, vref * 4 / 8)
    _, ph_fall = crossings(t, ph, vdd / 2)
    out = []
    for k in range(len(rise) - 1):
        x = _first_after(down, rise[k])
        if x is None or x > rise[k + 1]:
            raise MeasureError(f"RAMP does not fall through VL in the measured period at {rise[k] * 1e6:.3f} us")
        e = _first_after(ph_fall, x)
        if e is None or e > rise[k + 1]:
            raise MeasureError(f"PH does not fall after RAMP crosses VL at {x * 1e6:.3f} us")
        out.append(e - x)
    return float(np.mean(out)) * 1e9


def phase_overlap_ns(t, ph, phb, vdd, t_from=None):
    """The longest time from t_from (default: the record's start) to the end for which PH and PHB are both above
    vdd/2, in ns: the drivers' crossover at a steering edge, or a latch holding both high (0 if they never are)."""
    if t_from is not None:
        keep = t >= t_from
        if keep.sum() < 2:
            raise MeasureError("no data after the start of the overlap's span")
        t0 = np.array([t_from])
        t, ph, phb = (np.concatenate((t0, t[keep])), np.concatenate((np.interp(t0, t, ph), ph[keep])),
                      np.concatenate((np.interp(t0, t, phb), phb[keep])))
    both = np.minimum(ph, phb)
    start, end = crossings(t, both, vdd / 2)
    if both[0] >= vdd / 2:
        start = np.concatenate(([t[0]], start))
    if both[-1] >= vdd / 2:
        end = np.concatenate((end, [t[-1]]))
    if len(start) != len(end) or np.any(end < start):
        raise MeasureError("the overlap of PH and PHB does not pair up")
    return float(np.max(end - start)) * 1e9 if len(start) else 0.0


def td_vh_ns(t, ramp, ph, rise, fall, vdd, vref):
    up, _ = crossings(t, ramp, vref * 7 / 8)
    ph_rise, _ = crossings(t, ph, vdd / 2)
    out = []
    for k in range(len(rise) - 1):
        x = _first_after(up, fall[k])
        e = None if x is None else _first_after(ph_rise, x)
        if x is None or e is None or e > rise[k + 1] + 0.5 * (rise[k + 1] - rise[k]):
            raise MeasureError(f"RAMP does not rise through VH before PH rises, period at {rise[k] * 1e6:.3f} us")
        if _first_after(ph_rise, fall[k]) < x:
            raise MeasureError(f"PH rises before RAMP reaches VH, period at {rise[k] * 1e6:.3f} us")
        out.append(e - x)
    return float(np.mean(out)) * 1e9


def ramp_figures_each(d, vdd, vref):
    """Each ramp figure measured on its own: (figures in print order, {name: reason} of those not measured)."""
    t, ramp = d["time"], d["ramp"]
    rising, falling = crossings(t, d["dchg"], vdd / 2)
    figs, missing = {}, {}

    def edges_needed():
        if len(rising) < 2:
            raise MeasureError(f"no oscillation: {len(rising)} rising DCHG edges")
        rise, fall = measured_edges(rising, falling)
        check_running(rising, (rise[-1] - rise[0]) / n_periods(rise), t[-1])
        return rise, fall

    def last_two_periods():
        if len(rising) >= 3:
            check_running(rising, (rising[-1] - rising[-3]) / 2, t[-1])
        return period_change_ppm(rising)

    def phase():
        if "ph" not in d:
            raise MeasureError("no column ph in ramp.dat")
        return d["ph"]

    def per_period(fn):
        return lambda: fn(*edges_needed())

    def overlap():
        if "phb" not in d:
            raise MeasureError("no column phb in ramp.dat")
        return phase_overlap_ns(t, phase(), d["phb"], vdd, t90_s(t, d["vdd_v"], vdd))

    makers = [
        ("freq_mhz", per_period(lambda rise, fall: freq_mhz(rise))),
        ("dis_pct", per_period(lambda rise, fall: dis_pct(rise, fall))),
        ("inl_pct", per_period(lambda rise, fall: inl_pct(t, ramp, rise, fall))),
        ("undershoot_mv", per_period(lambda rise, fall: undershoot_mv(t, ramp, rise, vref))),
        ("undershoot_peak_mv", per_period(lambda rise, fall: undershoot_peak_mv(t, ramp, rise, vref))),
        ("overshoot_mv", per_period(lambda rise, fall: overshoot_mv(t, ramp, rise, vref))),
        ("overshoot_peak_mv", per_period(lambda rise, fall: overshoot_peak_mv(t, ramp, rise, vref))),
        ("idd_ua", per_period(lambda rise, fall: idd_ua(t, d["idd"], rise))),
        ("start_us", lambda: start_us(t, d["vdd_v"], vdd, rising, falling, ramp, vref)),
        ("early_dchg_pulses", lambda: early_dchg_pulses(t, ramp, d["dchg"], vdd, vref)),
        ("period_change_ppm", last_two_periods),
        ("n_periods", per_period(lambda rise, fall: n_periods(rise))),
        ("settle_us", lambda: (edges_needed(), settle_us(rising))[1]),
        ("vl_tap_dev_mv", per_period(lambda rise, fall: tap_dev_mv(t, d["vltap"], rise))),
        ("vh_tap_dev_mv", per_period(lambda rise, fall: tap_dev_mv(t, d["vhtap"], rise))),
        ("td_vl_ns", per_period(lambda rise, fall: td_vl_ns(t, ramp, phase(), rise, fall, vdd, vref))),
        ("td_vh_ns", per_period(lambda rise, fall: td_vh_ns(t, ramp, phase(), rise, fall, vdd, vref))),
        ("phase_overlap_ns", overlap),
    ]
    for name, make in makers:
        try:
            v = make()
            if not np.isfinite(v):
                raise MeasureError("not finite")
            figs[name] = v
        except MeasureError as e:
            missing[name] = str(e)
    return figs, missing


# ---------------------------------------------------------------- DAC figures

def _i16(i):
    if not i[16] > 0:
        raise MeasureError(f"I(16) = {i[16]:g} A is not positive")
    return i[16]


def step_pct(i):
    return float(np.max(np.abs(np.diff(i)))) / _i16(i) * 100


def worst_step_code(i):
    return int(np.argmax(np.abs(np.diff(i))))


def dnl_carry_lsb(i):
    lsb = (i[31] - i[0]) / 31
    if lsb == 0:
        raise MeasureError("I(31) = I(0): no LSB")
    return (i[16] - i[15]) / lsb - 1


def monotonic(i):
    return int(np.all(np.diff(i) > 0))


def ichg16_ua(i):
    return _i16(i) * 1e6


def dac_figures(i):
    return {
        "step_pct": step_pct(i),
        "worst_step_code": worst_step_code(i),
        "dnl_carry_lsb": dnl_carry_lsb(i),
        "monotonic": monotonic(i),
        "ichg16_ua": ichg16_ua(i),
    }


# ---------------------------------------------------------------- command line

def measure(bench, folder):
    """(figures, {name: reason} of figures not measured); raises MeasureError when the input can't be read or
    nothing at all can be measured."""
    missing = {}
    if bench == "ramp":
        p = read_params(os.path.join(folder, "params.txt"), ("vdd", "vref", "tstop"))
        if p["vdd"] <= 0 or p["vref"] <= 0 or p["tstop"] <= 0:
            raise MeasureError("vdd, vref and tstop must be positive")
        d = read_table(os.path.join(folder, "ramp.dat"), RAMP_COLUMNS, RAMP_OPTIONAL)
        check_record_end(d["time"], p["tstop"])
        figs, missing = ramp_figures_each(d, p["vdd"], p["vref"])
        if not figs:
            name, reason = next(iter(missing.items()))
            raise MeasureError(f"nothing measured: {name}: {reason}")
    else:
        figs = dac_figures(read_dac(os.path.join(folder, "dac.dat")))
    for name, v in figs.items():
        if not np.isfinite(v):
            raise MeasureError(f"{name} is not finite")
    return figs, missing


def guarded(label, fn):
    """(fn(), None) with numpy's warnings and floating-point faults as errors, or (None, one line that says why,
    starting with label) for a MeasureError or any other failure."""
    try:
        with warnings.catch_warnings(), np.errstate(all="raise"):
            warnings.simplefilter("error")
            return fn(), None
    except MeasureError as e:
        return None, f"{label}: {e}"
    except Exception as e:  # any other failure is a figure not measured, still one line
        return None, f"{label}: {type(e).__name__}: {e}".replace("\n", " ")


def post_main(script, argv, measure_folder):
    """The command line of a post measurement (step.py, loop_step.py): [DIR], default $SIGNOFF_DIR, else the current
    folder; "name = number" lines, or one line on stderr and exit 1."""
    if len(argv) > 2:
        print(f"usage: {script} [DIR]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR") or "."
    figs, why = guarded(script, lambda: measure_folder(folder))
    if why is not None:
        print(why, file=sys.stderr)
        return 1
    for name, v in figs.items():
        print(f"{name} = {v:d}" if isinstance(v, int) else f"{name} = {v:.6g}")
    return 0


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in ("ramp", "dac"):
        print("usage: measure.py ramp|dac [DIR]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR") or "."
    result, why = guarded(f"measure.py {argv[1]}", lambda: measure(argv[1], folder))
    if why is not None:
        print(why, file=sys.stderr)
        return 1
    figs, missing = result
    for name, reason in missing.items():
        print(f"measure.py {argv[1]}: {name} not measured: {reason}".replace("\n", " "), file=sys.stderr)
    for name, v in figs.items():
        print(f"{name} = {v:d}" if isinstance(v, int) else f"{name} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
