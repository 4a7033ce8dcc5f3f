"""Tests of benches/model_params.py, the model's parameters from the in-place characterisation.

Known answers: a characterisation folder is written from a piecewise-linear ramp built from chosen parameters
(the model's own waveform: RAMP to the trip level, on for the delay to the turn, PH and DCHG at the delay to the
steering phase), at two codes; the fit must give those parameters back, and the model's period equation must give
the record's period. Then: the two codes in either order, a trip offset's sign, a tap kick, a factor of 2 in the
charge current, and missing or garbled files, which must fail.
Expected failures (xfail): none.
"""
import sys
from pathlib import Path

import numpy as np
import pytest

from project import ROOT, load  # noqa: E402
sys.path.insert(0, str(ROOT / "benches"))
P = load("model_params", "benches/model_params.py")

NS = 1e-9
TRUE = dict(C_RAMP=3.3e-12, C_RAMP_PER_CODE=-0.14e-15, KDCHG=8.7, KDCHG_PER_CODE=2.5e-3, VL=0.3997, VH=0.6997,
            X_L=4.0e-3, X_H=-2.0e-3, TDX_L=2.1e-9, TDX_H=3.3e-9, TD_L=2.4e-9, TD_H=3.1e-9)
ICHG = 1.8e-6 + np.arange(32) * 34.5e-9      # a plain DAC table, A


def ramp_record(code, t=TRUE, ichg=ICHG, periods=8, kick_l=0.0, kick_h=0.0, vdd=1.2):
    """Columns of a char_cN.dat: the model's piecewise-linear ramp at a code, from a trough at 1 us.
    kick_l, kick_h: the taps step by this much for 8 ns about the moment RAMP crosses them."""
    sc = ichg[code] / (t["C_RAMP"] + t["C_RAMP_PER_CODE"] * (code - 16))
    sd = (t["KDCHG"] + t["KDCHG_PER_CODE"] * (code - 16)) * sc
    trip_h, trip_l = t["VH"] + t["X_H"], t["VL"] + t["X_L"]
    vtop, vbot = trip_h + sc * t["TDX_H"], trip_l - sd * t["TDX_L"]
    corners = [(0.0, vbot, 0.0, 0.0)]          # (time, ramp, dchg, ph)
    ph_edges, tt = [], 1e-6
    corners.append((tt, vbot, 0.0, 0.0))
    for _ in range(periods):
        t_trip_h = tt + (trip_h - vbot) / sc
        t_top = t_trip_h + t["TDX_H"]
        ph_edges.append((t_trip_h + t["TD_H"], 1))
        t_trip_l = t_top + (vtop - trip_l) / sd
        t_bot = t_trip_l + t["TDX_L"]
        ph_edges.append((t_trip_l + t["TD_L"], 0))
        corners += [(t_top, vtop), (t_bot, vbot)]
        tt = t_bot
    t_end = tt + 50 * NS
    tc = sorted({c[0] for c in corners} | {e[0] for e in ph_edges} | {e[0] + 0.2 * NS for e in ph_edges}
                | {e[0] - 0.2 * NS for e in ph_edges} | set(np.arange(0.0, t_end, 2 * NS)) | {t_end})
    tc = np.array(tc)
    ct = np.array([c[0] for c in corners])
    cv = np.array([c[1] for c in corners])
    ramp = np.interp(tc, ct, cv)
    # PH and DCHG: 0.4 ns edges centred on the steering times
    pt = [0.0]
    pv = [0.0]
    for te, up in ph_edges:
        pt += [te - 0.2 * NS, te + 0.2 * NS]
        pv += [0.0, vdd] if up else [vdd, 0.0]
    ph = np.interp(tc, pt, pv)
    vl = np.full_like(tc, t["VL"])
    vh = np.full_like(tc, t["VH"])
    for level, tap, kick, rising in ((t["VL"], vl, kick_l, False), (t["VH"], vh, kick_h, True)):
        if kick:
            up, dn = P.M.crossings(tc, ramp, level)
            for x in (up if rising else dn):
                tap[(tc >= x - 4 * NS) & (tc <= x + 4 * NS)] += kick
    return {"time": tc, "vdd_v": np.full_like(tc, vdd), "ramp": ramp, "dchg": ph.copy(), "idd": np.full_like(tc, 1e-4),
            "vltap": vl, "vhtap": vh, "ph": ph}, t_end


def write_folder(folder, codes=(8, 24), ichg=ICHG, **kw):
    folder.mkdir(parents=True, exist_ok=True)
    tend = 0.0
    for name, code in zip(("char_c1.dat", "char_c2.dat"), codes):
        d, t_end = ramp_record(code, ichg=ichg, **kw)
        tend = max(tend, t_end)
        cols = list(d)
        rows = np.column_stack([d[c] for c in cols])
        (folder / name).write_text(" ".join(cols) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in r) for r in rows)
                                   + "\n")
    # each record ends at its own t_end; tstop is the shorter one's (both reach it)
    ends = [ramp_record(c, ichg=ichg, **kw)[1] for c in codes]
    (folder / "params.txt").write_text(f"vdd = 1.2\nvref = 0.8\niref = 1e-05\ntstop = {min(ends):.12e}\n"
                                       f"c1 = {codes[0]}\nc2 = {codes[1]}\n")
    (folder / "dac.dat").write_text("".join(f"{c} {i:.9e}\n" for c, i in enumerate(ichg)))
    return folder


def test_fit_gives_the_parameters_back(tmp_path):
    params, rows = P.characterise(write_folder(tmp_path / "a"))
    assert params["C_RAMP"] == pytest.approx(TRUE["C_RAMP"], rel=1e-6)
    assert params["KDCHG"] == pytest.approx(TRUE["KDCHG"], rel=1e-6)
    # C and KDCHG move with the code: each line's slope comes back, sign included
    assert params["C_RAMP_PER_CODE"] == pytest.approx(TRUE["C_RAMP_PER_CODE"], rel=1e-3)
    assert params["KDCHG_PER_CODE"] == pytest.approx(TRUE["KDCHG_PER_CODE"], rel=1e-3)
    assert params["VL_TAP"] == pytest.approx(TRUE["VL"], abs=1e-9)
    assert params["VH_TAP"] == pytest.approx(TRUE["VH"], abs=1e-9)
    assert params["DVTAP_L"] == pytest.approx(0.0, abs=1e-9) and params["DVTAP_H"] == pytest.approx(0.0, abs=1e-9)
    assert params["VOS_L"] == pytest.approx(TRUE["X_L"], abs=2e-6)      # trips 4 mV above VL: positive
    assert params["VOS_H"] == pytest.approx(TRUE["X_H"], abs=2e-6)      # trips 2 mV below VH: negative
    assert params["TD_L"] == pytest.approx(TRUE["TD_L"], abs=2e-12)
    assert params["TD_H"] == pytest.approx(TRUE["TD_H"], abs=2e-12)
    assert params["TD_L"] + params["TSW_L"] == pytest.approx(TRUE["TDX_L"], abs=2e-12)
    assert params["TD_H"] + params["TSW_H"] == pytest.approx(TRUE["TDX_H"], abs=2e-12)
    assert params["ICHG_31"] == pytest.approx(ICHG[31], rel=1e-8)
    # the model's equation gives each record's period, and another code's too
    for r in rows:
        assert P.model_period(params, r["code"]) == pytest.approx(r["period"], rel=2e-6)
    d, _ = ramp_record(16)
    up, _ = P.M.crossings(d["time"], d["dchg"], 0.6)
    assert P.model_period(params, 16) == pytest.approx(np.mean(np.diff(up)), rel=2e-6)


def test_a_constant_c_gives_no_slope_and_a_moving_one_fits_a_third_code(tmp_path):
    flat = dict(TRUE, C_RAMP_PER_CODE=0.0, KDCHG_PER_CODE=0.0)
    params, _ = P.characterise(write_folder(tmp_path / "f", t=flat))
    assert params["C_RAMP_PER_CODE"] == pytest.approx(0.0, abs=1e-21)
    assert params["KDCHG_PER_CODE"] == pytest.approx(0.0, abs=1e-9)
    # C falling 0.14 fF a code and KDCHG rising 0.0025 (as at fast, nominal): the fitted lines give the period at
    # code 2, outside the two characterised codes, as the record has it
    params, _ = P.characterise(write_folder(tmp_path / "m"))
    d, _ = ramp_record(2)
    up, _ = P.M.crossings(d["time"], d["dchg"], 0.6)
    assert P.model_period(params, 2) == pytest.approx(np.mean(np.diff(up)), rel=2e-6)


def test_codes_in_either_order_give_the_same_fit(tmp_path):
    a, _ = P.characterise(write_folder(tmp_path / "a", codes=(8, 24)))
    b, _ = P.characterise(write_folder(tmp_path / "b", codes=(24, 8)))
    for k in ("C_RAMP", "C_RAMP_PER_CODE", "KDCHG", "KDCHG_PER_CODE", "VOS_L", "VOS_H", "TD_L", "TD_H", "TSW_L",
              "TSW_H"):
        assert a[k] == pytest.approx(b[k], rel=1e-9, abs=1e-20)


def test_a_tap_kick_is_a_disturbance_not_an_offset(tmp_path):
    # the VL tap dips 3 mV as RAMP crosses it (the comparator's kickback): DVTAP_L = -3 mV
    params, _ = P.characterise(write_folder(tmp_path / "k", kick_l=-3e-3, kick_h=1e-3))
    assert params["DVTAP_L"] == pytest.approx(-3e-3, abs=2e-4)
    assert params["DVTAP_H"] == pytest.approx(1e-3, abs=2e-4)


def test_a_factor_of_two_in_the_charge_current_shows_in_c(tmp_path):
    # the DC table twice the current that made the ramp: C comes out twice as large, so the period still fits
    folder = write_folder(tmp_path / "x")
    (folder / "dac.dat").write_text("".join(f"{c} {2 * i:.9e}\n" for c, i in enumerate(ICHG)))
    params, _ = P.characterise(folder)
    assert params["C_RAMP"] == pytest.approx(2 * TRUE["C_RAMP"], rel=1e-6)


@pytest.mark.parametrize("damage", ["no_dac", "no_c2", "garbled_dac", "negative_dac", "short_record",
                                    "same_codes", "no_ph"])
def test_missing_or_garbled_input_fails(tmp_path, damage):
    folder = write_folder(tmp_path / "d")
    if damage == "no_dac":
        (folder / "dac.dat").unlink()
    elif damage == "no_c2":
        (folder / "char_c2.dat").unlink()
    elif damage == "garbled_dac":
        (folder / "dac.dat").write_text("0 1e-6\n1 x\n")
    elif damage == "negative_dac":
        (folder / "dac.dat").write_text("".join(f"{c} {-i:.9e}\n" for c, i in enumerate(ICHG)))
    elif damage == "short_record":
        text = (folder / "params.txt").read_text().replace("tstop = ", "tstop = 1")
        (folder / "params.txt").write_text(text)
    elif damage == "same_codes":
        text = (folder / "params.txt").read_text().replace("c2 = 24", "c2 = 8")
        (folder / "params.txt").write_text(text)
    elif damage == "no_ph":
        lines = (folder / "char_c1.dat").read_text().splitlines()
        (folder / "char_c1.dat").write_text("\n".join(" ".join(l.split()[:-1]) for l in lines) + "\n")
    with pytest.raises(P.ParamError):
        P.characterise(folder)


def test_main_writes_nothing_on_bad_input(tmp_path, capsys):
    folder = write_folder(tmp_path / "m")
    (folder / "dac.dat").unlink()
    assert P.main(["model_params.py", str(folder)]) == 1
    assert not (folder / "model.params").exists()
    assert capsys.readouterr().err.startswith("model_params.py: ")


def test_main_writes_a_file_the_model_reads(tmp_path, capsys):
    folder = write_folder(tmp_path / "w")
    assert P.main(["model_params.py", str(folder)]) == 0
    text = (folder / "model.params").read_text().splitlines()
    names = [l.split()[0] for l in text if not l.startswith("#")]
    assert len(names) == len(set(names)) == 49          # the model's NPARAM
    assert "model_fit_err_pct" in capsys.readouterr().out
