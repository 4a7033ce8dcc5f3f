#!/usr/bin/env python3
"""The real-number model's parameters from the in-place characterisation (benches/char.sp).

    python3 benches/model_params.py DIR [OUT]

reads DIR/params.txt, DIR/dac.dat, DIR/char_c1.dat and DIR/char_c2.dat (written by benches/char.sp) and writes the
parameter file of model/rowramp_model.sv to OUT (default DIR/model.params), then prints "name = number" lines of
what it measured. Unreadable or incomplete input: nothing written, one line on stderr, exit 1.

Definitions (each transient: the settled periods of benches/measure.py, DCHG edges at vdd/2; per period, then the
mean over the measured periods). RAMP need not reach the taps themselves (the VH comparator may trip below VH,
design note 3), so the parts are timed at two levels inside the window, LH = VH - 10 mV and LL = VL + 10 mV:
  VL, VH       the taps' time-weighted mean over the measured periods (vltap, vhtap)
  t_rise       RAMP rising through LL to rising through LH        s_c = (LH - LL) / t_rise  (charging slope)
  t_over       RAMP rising through LH to falling through LH
  t_fall       RAMP falling through LH to falling through LL      s_d = (LH - LL) / t_fall  (discharging slope)
  t_under      RAMP falling through LL to rising through LL       (the four parts make the period)
  td_h, td_l   RAMP through LH (rising) to PH rising; RAMP through LL (falling) to PH falling (the steering phase;
               PH's first rising edge after RAMP rises through LL, its first falling edge after RAMP falls
               through LH)
  dvtap_h/_l   the tap at that PH edge minus its mean (the input pair's kickback as the comparator trips, DR8)
The model (rowramp_model.sv) turns at Vtop = VH + X_H + s_c*TDX_H and Vbot = VL + X_L - s_d*TDX_L, X the trip
level's distance above the tap and TDX the time from the trip to the turn; the time above LH and below LL are
  t_over  = (Vtop - LH) * (1/s_c + 1/s_d),   so  t_over / (1/s_c + 1/s_d) - (VH - LH) = X_H + s_c * TDX_H
  t_under = (LL - Vbot) * (1/s_c + 1/s_d),   so  t_under / (1/s_c + 1/s_d) - (LL - VL) = -X_L + s_d * TDX_L
Each is a straight line in the slope; the two codes give TDX and X exactly. Then
  DVTAP = mean of the measured kickbacks,   VOS = X - DVTAP
  TD    = mean over the codes of the delay from the trip to PH: td_h - (VH + X_H - LH)/s_c and
          td_l - (LL - VL - X_L)/s_d
  TSW   = TDX - TD (RAMP runs on after PH while the switches change over: the switching charge, DR8)
  C = Ichg(code) / s_c and KDCHG = s_d / s_c at each code, as a straight line in the code through the two:
               C_RAMP and KDCHG at code 16, C_RAMP_PER_CODE and KDCHG_PER_CODE their change a code (the DC
               current is taken with RAMP held at 0.38 V, the ramp's with RAMP moving through its window, and the
               two differ by a share that changes with the code)
  ICHG_k = Ichg(k) from dac.dat, the whole table (the sum of the bits' weights misses the DAC's slight
           superlinearity, 0.05% at code 31)
Printed besides: each code's measured period and the model's (model_fit_err_pct, the larger of the two; the
model is fitted at these codes, so this shows only what the fit leaves, the taps' mean over the codes), and the
parts.
"""
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as M  # noqa: E402

PARAMS_NEEDED = ("vdd", "vref", "iref", "tstop", "c1", "c2")
INSET = 10e-3          # V: the timing levels LH = VH - INSET and LL = VL + INSET
CHAR_FILES = ("char_c1.dat", "char_c2.dat")


class ParamError(Exception):
    """The characterisation cannot be read or does not give a model."""


def _first_after(times, t0):
    later = times[times > t0]
    return later[0] if later.size else None


def _mean_level(t, v, t0, t1):
    """Time-weighted mean of v over [t0, t1]."""
    ts, ys = M._span(t, v, t0, t1)
    integral = np.trapezoid(ys, ts) if hasattr(np, "trapezoid") else np.trapz(ys, ts)
    return float(integral / (t1 - t0))


def period_parts(d, vdd):
    """The measured periods' parts (see the module's text), each the mean over the measured periods, as a dict
    of floats in SI units: vl, vh, ll, lh, t_rise, t_over, t_fall, t_under, period, td_h, td_l, dvtap_h, dvtap_l."""
    t, ramp, ph = d["time"], d["ramp"], d["ph"]
    rising, falling = M.crossings(t, d["dchg"], vdd / 2)
    if len(rising) < 2:
        raise ParamError(f"no oscillation: {len(rising)} rising DCHG edges")
    try:
        rise, _ = M.measured_edges(rising, falling)
        M.check_running(rising, (rise[-1] - rise[0]) / (len(rise) - 1), t[-1])
    except M.MeasureError as e:
        raise ParamError(str(e)) from None
    vl = _mean_level(t, d["vltap"], rise[0], rise[-1])
    vh = _mean_level(t, d["vhtap"], rise[0], rise[-1])
    ll, lh = vl + INSET, vh - INSET
    if not lh > ll:
        raise ParamError(f"VH tap {vh} not above VL tap {vl} by more than {2 * INSET} V")
    l_up, l_dn = M.crossings(t, ramp, ll)
    h_up, h_dn = M.crossings(t, ramp, lh)
    ph_up, ph_dn = M.crossings(t, ph, vdd / 2)
    parts = {k: [] for k in ("t_rise", "t_over", "t_fall", "t_under", "period", "td_h", "td_l",
                             "dvtap_h", "dvtap_l")}
    # one period from RAMP rising through LL (after a measured period's start) to the next time it does; the last
    # measured period's would end after its own end, so each starts in the period before
    if len(rise) < 3:
        raise ParamError(f"{len(rise) - 1} measured period(s): two are needed")
    for k in range(len(rise) - 2):
        a = _first_after(l_up, rise[k])
        b = None if a is None else _first_after(h_up, a)
        c = None if b is None else _first_after(h_dn, b)
        e = None if c is None else _first_after(l_dn, c)
        f = None if e is None else _first_after(l_up, e)
        if f is None or f > rise[k + 1] + (rise[k + 1] - rise[k]):
            raise ParamError(f"RAMP does not pass LL, LH, LH, LL, LL in turn after {rise[k] * 1e6:.4f} us")
        # PH rises once on the way up and falls once on the way down
        p_up, p_dn = _first_after(ph_up, a), _first_after(ph_dn, c)
        if p_up is None or p_up > e or p_dn is None or p_dn > f + (f - a):
            raise ParamError(f"the steering phase PH does not switch once each way, period at {rise[k] * 1e6:.4f} us")
        parts["t_rise"].append(b - a)
        parts["t_over"].append(c - b)
        parts["t_fall"].append(e - c)
        parts["t_under"].append(f - e)
        parts["period"].append(f - a)
        parts["td_h"].append(p_up - b)
        parts["td_l"].append(p_dn - e)
        parts["dvtap_h"].append(float(np.interp(p_up, t, d["vhtap"])) - vh)
        parts["dvtap_l"].append(float(np.interp(p_dn, t, d["vltap"])) - vl)
    out = {k: float(np.mean(v)) for k, v in parts.items()}
    out.update(vl=vl, vh=vh, ll=ll, lh=lh)
    return out


def fit(parts, ichg):
    """The model's parameters from the parts at two codes: parts = {code: period_parts(...)}, ichg = the DC table
    (32 currents, A). Returns a dict of the model's names (without VDD_CHAR, VREF_CHAR, IREF_CHAR)."""
    if len(parts) != 2:
        raise ParamError(f"two codes needed, got {sorted(parts)}")
    (c1, p1), (c2, p2) = sorted(parts.items())
    if c1 == c2:
        raise ParamError("the two codes are the same")
    rows = []
    for c, p in ((c1, p1), (c2, p2)):
        dv = p["lh"] - p["ll"]
        sc, sd = dv / p["t_rise"], dv / p["t_fall"]
        k = 1 / sc + 1 / sd
        # X_H + s_c TDX_H and -X_L + s_d TDX_L (the module's text)
        rows.append(dict(code=c, sc=sc, sd=sd, y_h=p["t_over"] / k - (p["vh"] - p["lh"]),
                         y_l=p["t_under"] / k - (p["ll"] - p["vl"]), **p))
    r1, r2 = rows
    tdx_h = (r1["y_h"] - r2["y_h"]) / (r1["sc"] - r2["sc"])
    x_h = r1["y_h"] - r1["sc"] * tdx_h
    tdx_l = (r1["y_l"] - r2["y_l"]) / (r1["sd"] - r2["sd"])
    x_l = -(r1["y_l"] - r1["sd"] * tdx_l)
    dvtap_h = float(np.mean([r["dvtap_h"] for r in rows]))
    dvtap_l = float(np.mean([r["dvtap_l"] for r in rows]))
    td_h = float(np.mean([r["td_h"] - (r["vh"] + x_h - r["lh"]) / r["sc"] for r in rows]))
    td_l = float(np.mean([r["td_l"] - (r["ll"] - r["vl"] - x_l) / r["sd"] for r in rows]))
    # C (Ichg / rising slope) and KDCHG (falling / rising slope) at each code, and a straight line through the two
    # in the code, held by its value at code 16 and its change a code
    cs = [ichg[r["code"]] / r["sc"] for r in rows]
    ks = [r["sd"] / r["sc"] for r in rows]
    c_per, k_per = (cs[1] - cs[0]) / (c2 - c1), (ks[1] - ks[0]) / (c2 - c1)
    params = {
        "C_RAMP": float(cs[0] + c_per * (16 - c1)),
        "C_RAMP_PER_CODE": float(c_per),
        "KDCHG": float(ks[0] + k_per * (16 - c1)),
        "KDCHG_PER_CODE": float(k_per),
        "VL_TAP": float(np.mean([r["vl"] for r in rows])),
        "VH_TAP": float(np.mean([r["vh"] for r in rows])),
        "DVTAP_L": dvtap_l, "DVTAP_H": dvtap_h,
        "VOS_L": x_l - dvtap_l, "VOS_H": x_h - dvtap_h,
        "TD_L": td_l, "TD_H": td_h,
        "TSW_L": tdx_l - td_l, "TSW_H": tdx_h - td_h,
    }
    for c in range(32):
        params[f"ICHG_{c}"] = float(ichg[c])
    return params, rows


def c_ramp(params, code):
    """C at a code (F): the model's straight line in the code."""
    return params["C_RAMP"] + params["C_RAMP_PER_CODE"] * (code - 16)


def kdchg(params, code):
    """KDCHG at a code: the model's straight line in the code."""
    return params["KDCHG"] + params["KDCHG_PER_CODE"] * (code - 16)


def model_period(params, code, vref_ratio=1.0, iref_ratio=1.0):
    """The period of model/rowramp_model.sv (period_s) at a code, from its parameters, in seconds."""
    i = params[f"ICHG_{code}"] * iref_ratio
    sc = i / c_ramp(params, code)
    sd = kdchg(params, code) * sc
    vtop = params["VH_TAP"] * vref_ratio + params["DVTAP_H"] + params["VOS_H"] + sc * (params["TD_H"] + params["TSW_H"])
    vbot = params["VL_TAP"] * vref_ratio + params["DVTAP_L"] + params["VOS_L"] - sd * (params["TD_L"] + params["TSW_L"])
    return (vtop - vbot) * (1 / sc + 1 / sd)


def check_params(params):
    """The checks the model makes on reading its file, so that a file this writes is one the model takes."""
    bad = [k for k, v in params.items() if not np.isfinite(v)]
    if bad:
        raise ParamError(f"not finite: {', '.join(bad)}")
    if not (min(c_ramp(params, 0), c_ramp(params, 31)) > 0 and min(kdchg(params, 0), kdchg(params, 31)) > 0
            and params["VH_TAP"] > params["VL_TAP"]
            and params["ICHG_0"] > 0 and params["TD_L"] + params["TSW_L"] >= 0
            and params["TD_H"] + params["TSW_H"] >= 0):
        raise ParamError("parameters out of range: " + ", ".join(f"{k} = {params[k]:.6g}" for k in
                         ("C_RAMP", "C_RAMP_PER_CODE", "KDCHG", "KDCHG_PER_CODE", "VL_TAP", "VH_TAP", "ICHG_0",
                          "TD_L", "TSW_L", "TD_H", "TSW_H")))


def write_params(path, params, header):
    """The model's parameter file: a header of comment lines, then one "NAME value" line each."""
    lines = [f"# {h}" for h in header]
    lines += [f"{k} {v:.10g}" for k, v in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def characterise(folder):
    """(params, rows) from a characterisation folder."""
    folder = Path(folder)
    try:
        p = M.read_params(folder / "params.txt", PARAMS_NEEDED)
        ichg = M.read_dac(folder / "dac.dat")
        data = {}
        for name, key in zip(CHAR_FILES, ("c1", "c2")):
            d = M.read_table(folder / name, M.RAMP_COLUMNS + ("ph",))
            M.check_record_end(d["time"], p["tstop"])
            data[int(round(p[key]))] = d
    except M.MeasureError as e:
        raise ParamError(str(e)) from None
    if not np.all(ichg > 0):
        raise ParamError("a charge current in dac.dat is not positive (sign or fixture)")
    parts = {c: period_parts(d, p["vdd"]) for c, d in data.items()}
    params, rows = fit(parts, ichg)
    full = {"VDD_CHAR": p["vdd"], "VREF_CHAR": p["vref"], "IREF_CHAR": p["iref"], **params}
    check_params(full)
    return full, rows


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: model_params.py DIR [OUT]", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    out = Path(argv[2]) if len(argv) == 3 else folder / "model.params"
    try:
        params, rows = characterise(folder)
    except ParamError as e:
        print(f"model_params.py: {e}", file=sys.stderr)
        return 1
    write_params(out, params, [
        "rowramp model parameters (model/rowramp_model.sv), SI units; generated by benches/model_params.py",
        f"from the in-place characterisation in {folder.name}/ (benches/char.sp): DC charge currents at every code, "
        f"transients at codes {rows[0]['code']} and {rows[1]['code']}"])
    errs = []
    for r in rows:
        tm = model_period(params, r["code"])
        errs.append((tm - r["period"]) / r["period"] * 100)
        print(f"char_period_c{r['code']}_ns = {r['period'] * 1e9:.4f}")
        print(f"model_period_c{r['code']}_ns = {tm * 1e9:.4f}")
    print(f"model_fit_err_pct = {max(errs, key=abs):.4f}")
    for k in ("C_RAMP", "C_RAMP_PER_CODE", "KDCHG", "KDCHG_PER_CODE", "VOS_L", "VOS_H", "DVTAP_L", "DVTAP_H",
              "TD_L", "TD_H", "TSW_L", "TSW_H"):
        scale, unit = {"C_RAMP": (1e12, "pf"), "C_RAMP_PER_CODE": (1e15, "ff"), "KDCHG": (1, ""),
                       "KDCHG_PER_CODE": (1, ""), "TD_L": (1e9, "ns"), "TD_H": (1e9, "ns"),
                       "TSW_L": (1e9, "ns"), "TSW_H": (1e9, "ns")}.get(k, (1e3, "mv"))
        print(f"{k.lower()}{'_' + unit if unit else ''} = {params[k] * scale:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
