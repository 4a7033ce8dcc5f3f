# Tests of benches/measure.py: each figure on a signal with a known answer, worst-of figures with unequal values in
# both orders, and missing or garbled inputs, which must fail (non-zero exit, nothing on stdout).
# Ramp signals come from tests/synth.py at test time (into pytest's tmp_path for the command-line tests): among
# them a ramp that stops oscillating after settling and runs away to vdd, and records that end short of tstop.
# Files in tests/cases/ are written as they stand (no generator): small bad ramp and params inputs (each params.txt
# carries a tstop equal to its data's last time point, so that each fails for its own fault alone; params_no_tstop
# lacks it), and dac_law/dac.dat, I(c) = (52 + c) x 0.1 uA in shuffled code order; the bad DAC inputs are edits of
# it made in the tests below. tests/cases/aborted_run is tested in tests/test_trim.py.
# Expected failures (xfail): none.

import os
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

# Periods k = 0..5 settle (k = 5 is the first within 0.05% of the one before); k = 6.. are measured. The values of
# the unsettled periods differ from the measured ones, so that counting them would move each figure.
PRE = [430, 470, 490, 497, 499.8, 500]
PRE_VALUES = dict(dis=0.3, vmin=0.30, vmax=0.76, bow=0.02, vl_kick=0.01, vh_kick=0.01)
W = 0.4 / 0.9  # inl window half-width as a share of the charge phase (discharge share 10%)


def make(meas=(500, 500, 500, 500), **kw):
    """A record with PRE then the measured periods (ns); keyword values are scalars or per-measured-period lists
    (one entry more: the last is the partial period's after the last rising edge)."""
    n = len(meas)
    per = {}
    for key, pre in PRE_VALUES.items():
        v = kw.pop(key, synth_default(key))
        v = list(v) if np.ndim(v) == 1 and len(v) == n + 1 else list(np.broadcast_to(v, n))
        pre_list = [pre] * len(PRE)
        if key == "vmax":  # the settled period's top is at the first measured rising edge: keep it in range
            pre_list[-1] = min(v)
        per[key] = pre_list + v
    return synth.record(np.array(PRE + list(meas)) * NS, **per, **kw)


def synth_default(key):
    return dict(dis=0.1, vmin=0.38, vmax=0.705, bow=0.003, vl_kick=0.5e-3, vh_kick=0.3e-3)[key]


def edges(d, vdd=1.2):
    rising, falling = m.crossings(d["time"], d["dchg"], vdd / 2)
    return rising, falling, *m.measured_edges(rising, falling)


def params(d, **over):
    """params.txt as benches/ramp.sp writes it, tstop at the record's last time point."""
    return {"vdd": 1.2, "vref": 0.8, "code": 16, "trise": 2e-07, "tstop": float(d["time"][-1]), **over}


def r_last(meas=(500, 500, 500, 500)):
    """The last rising edge of make(meas), in s."""
    return 1.2e-6 + (sum(PRE) + sum(meas)) * NS


def inl_expected(bow, amp):
    """Largest residual of a straight-line fit to a parabola of depth bow*4*W^2 over the window: 2/3 of it."""
    return 8 / 3 * bow * W**2 / amp * 100


# ---------------------------------------------------------------- edges and settling

def test_crossings_interpolated_and_directed():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.4, 1.0, 0.2, 0.0])
    r, f = m.crossings(t, v, 0.5)
    assert r == pytest.approx([1 + 0.1 / 0.6])
    assert f == pytest.approx([2 + 0.5 / 0.8])


def test_settling_skips_unsettled_periods():
    d, truth = make()
    rising, _, rise, fall = edges(d)
    assert rise == pytest.approx(truth["rise"][6:], abs=1e-15)
    assert fall == pytest.approx(truth["fall"][6:10], abs=1e-15)
    assert m.n_periods(rise) == 4
    assert m.settle_us(rising) == pytest.approx(truth["rise"][6] * 1e6, rel=1e-12)


def test_no_settled_period_fails():
    d, _ = synth.record(np.array([400 * 1.01**k for k in range(12)]) * NS)
    with pytest.raises(m.MeasureError, match="no settled period"):
        m.ramp_figures(d, 1.2, 0.8)


def test_settled_period_without_one_after_fails():
    d, _ = synth.record(np.array([400, 450, 500, 500]) * NS)
    with pytest.raises(m.MeasureError, match="no complete period after"):
        m.ramp_figures(d, 1.2, 0.8)


def test_no_oscillation_fails():
    d, _ = make()
    d["dchg"][:] = 0.0
    with pytest.raises(m.MeasureError, match="no oscillation"):
        m.ramp_figures(d, 1.2, 0.8)


def test_measured_period_without_falling_edge_fails():
    rising = np.arange(8) * 500 * NS
    falling = np.delete(rising[:-1] + 50 * NS, 6)   # period 6 (measured) has none
    rising[1:] += np.array([-9, -4, -1, 0, 0, 0, 0]) * NS
    with pytest.raises(m.MeasureError, match="no falling"):
        m.measured_edges(rising, falling)


# ---------------------------------------------------------------- frequency, discharge share, period change

def test_freq_two_mhz():
    d, _ = make()
    *_, rise, _ = edges(d)
    assert m.freq_mhz(rise) == pytest.approx(2.0, rel=1e-9)


def test_freq_is_mean_of_measured_periods():
    d, _ = make(meas=(500, 505, 495, 510))
    *_, rise, _ = edges(d)
    assert m.freq_mhz(rise) == pytest.approx(4 / 2010e-9 / 1e6, rel=1e-9)


def test_dis_pct_ten_percent():
    d, _ = make()
    *_, rise, fall = edges(d)
    assert m.dis_pct(rise, fall) == pytest.approx(10.0, rel=1e-9)   # 90 if the edges were swapped


def test_dis_pct_is_mean_share():
    d, _ = make(meas=(500, 600, 500, 400), dis=[0.09, 0.12, 0.10, 0.11])
    *_, rise, fall = edges(d)
    assert m.dis_pct(rise, fall) == pytest.approx(10.5, rel=1e-9)


def test_period_change_ppm():
    d, _ = make(meas=(500, 500, 500, 500.1))
    rising, *_ = edges(d)
    assert m.period_change_ppm(rising) == pytest.approx(200.0, rel=1e-6)


# ---------------------------------------------------------------- nonlinearity

def test_inl_straight_ramp_is_zero():
    d, _ = make(bow=0.0)
    _, _, rise, fall = edges(d)
    assert m.inl_pct(d["time"], d["ramp"], rise, fall) < 1e-6


def test_inl_known_bow():
    d, _ = make(bow=0.003)
    _, _, rise, fall = edges(d)
    assert m.inl_pct(d["time"], d["ramp"], rise, fall) == pytest.approx(inl_expected(0.003, 0.325), rel=5e-3)


@pytest.mark.parametrize("bows", [[0.006, 0.003, 0.003, 0.003], [0.003, 0.003, 0.003, 0.006]])
def test_inl_worst_period_in_either_order(bows):
    d, _ = make(bow=bows)
    _, _, rise, fall = edges(d)
    assert m.inl_pct(d["time"], d["ramp"], rise, fall) == pytest.approx(inl_expected(0.006, 0.325), rel=5e-3)


def test_inl_divides_by_the_period_amplitude():
    d, _ = make(bow=0.003, vmin=0.40, vmax=0.70)
    _, _, rise, fall = edges(d)
    assert m.inl_pct(d["time"], d["ramp"], rise, fall) == pytest.approx(inl_expected(0.003, 0.30), rel=5e-3)


# ---------------------------------------------------------------- undershoot and overshoot

def test_undershoot_overshoot_known():
    d, _ = make(vmin=0.38, vmax=0.705)
    _, _, rise, _ = edges(d)
    t, y = d["time"], d["ramp"]
    assert m.undershoot_mv(t, y, rise, 0.8) == pytest.approx(20.0, abs=1e-9)
    assert m.undershoot_peak_mv(t, y, rise, 0.8) == pytest.approx(20.0, abs=1e-9)
    assert m.overshoot_mv(t, y, rise, 0.8) == pytest.approx(5.0, abs=1e-9)
    assert m.overshoot_peak_mv(t, y, rise, 0.8) == pytest.approx(5.0, abs=1e-9)


def test_peaks_signed_when_inside_the_taps():
    d, _ = make(vmin=0.41, vmax=0.69)
    _, _, rise, _ = edges(d)
    t, y = d["time"], d["ramp"]
    assert m.undershoot_mv(t, y, rise, 0.8) == 0.0
    assert m.undershoot_peak_mv(t, y, rise, 0.8) == pytest.approx(-10.0, abs=1e-9)
    assert m.overshoot_mv(t, y, rise, 0.8) == 0.0
    assert m.overshoot_peak_mv(t, y, rise, 0.8) == pytest.approx(-10.0, abs=1e-9)


def test_taps_follow_vref():
    d, _ = make(vmin=0.38, vmax=0.705)
    _, _, rise, _ = edges(d)
    # vref 0.76: VL 0.38, VH 0.665
    assert m.undershoot_peak_mv(d["time"], d["ramp"], rise, 0.76) == pytest.approx(0.0, abs=1e-9)
    assert m.overshoot_peak_mv(d["time"], d["ramp"], rise, 0.76) == pytest.approx(40.0, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_undershoot_overshoot_worst_in_either_order(order):
    d, _ = make(vmin=[0.37, 0.39, 0.385, 0.39][::order], vmax=[0.709, 0.705, 0.707, 0.705][::order])
    _, _, rise, _ = edges(d)
    assert m.undershoot_mv(d["time"], d["ramp"], rise, 0.8) == pytest.approx(30.0, abs=1e-9)
    assert m.overshoot_mv(d["time"], d["ramp"], rise, 0.8) == pytest.approx(9.0, abs=1e-9)


@pytest.mark.parametrize("tail,expect", [(0.36, 40.0), (0.39, 30.0)], ids=["tail_deeper", "periods_deeper"])
def test_undershoot_to_the_end_of_the_data(tail, expect):
    # the part after the last rising edge (one more discharge) counts, in either order against the periods
    d, _ = make(vmin=[0.37, 0.38, 0.38, 0.38, tail])
    _, _, rise, _ = edges(d)
    assert m.undershoot_peak_mv(d["time"], d["ramp"], rise, 0.8) == pytest.approx(expect, abs=1e-9)


def test_overshoot_to_the_end_of_the_data():
    # the last charge does not trip: RAMP runs on past VH at its slope (0.325 V in 450 ns) until the data end
    # 600 ns after the last rising edge, 550 ns after that period's falling edge (still within 1.5 periods)
    d, _ = make(bow=0.0, stop_at=r_last() + 600 * NS)
    _, _, rise, _ = edges(d)
    expect = (0.38 + 0.325 * 550 / 450 - 0.7) * 1000
    assert m.overshoot_peak_mv(d["time"], d["ramp"], rise, 0.8) == pytest.approx(expect, rel=1e-9)
    assert m.ramp_figures_each(d, 1.2, 0.8)[0]["overshoot_mv"] == pytest.approx(expect, rel=1e-9)


# ---------------------------------------------------------------- a ramp that stops, a record cut short

PER_PERIOD = ["freq_mhz", "dis_pct", "inl_pct", "undershoot_mv", "undershoot_peak_mv", "overshoot_mv",
              "overshoot_peak_mv", "idd_ua", "period_change_ppm", "n_periods", "settle_us", "vl_tap_dev_mv",
              "vh_tap_dev_mv", "td_vl_ns", "td_vh_ns"]


def test_running_limit_is_one_and_a_half_mean_measured_periods():
    # measured periods of 600 ns after a settled one of 500 ns: the limit is 1.5 x 600 = 900 ns after the last
    # rising edge (1.5 x 500 = 750 ns would fail the first record, 3 x 600 would pass the second)
    meas = (600,) * 4
    alive, _ = m.ramp_figures_each(make(meas, stop_at=r_last(meas) + 1.45 * 600 * NS)[0], 1.2, 0.8)
    assert alive["freq_mhz"] == pytest.approx(1 / 0.6, rel=1e-9)
    figs, missing = m.ramp_figures_each(make(meas, stop_at=r_last(meas) + 1.55 * 600 * NS)[0], 1.2, 0.8)
    assert sorted(missing) == sorted(PER_PERIOD)
    assert missing["freq_mhz"].startswith("the oscillation stops")
    assert "1.55 periods" in missing["freq_mhz"]
    assert set(figs) == {"start_us", "early_dchg_pulses", "phase_overlap_ns"}


def test_period_change_needs_the_oscillation_to_the_end():
    # unsettled periods (no measured ones): period_change_ppm takes P from its own two periods, 400 x 1.01^10 and
    # ^11 ns; the data end 1.4 or 1.6 of them after the last rising edge
    periods = np.array([400 * 1.01**k for k in range(12)]) * NS
    first_rise = 1.2e-6
    last = first_rise + periods.sum()
    p = (periods[-1] + periods[-2]) / 2
    for share, ok in ((1.4, True), (1.6, False)):
        d, _ = synth.record(periods, stop_at=last + share * p)
        figs, missing = m.ramp_figures_each(d, 1.2, 0.8)
        if ok:
            assert figs["period_change_ppm"] == pytest.approx(1e4, rel=1e-6)
        else:
            assert missing["period_change_ppm"].startswith("the oscillation stops")


def test_cli_ramp_that_stops_after_settling_gives_no_period_figure(tmp_path):
    # periods settle, then (at 6.1 us of 8) the last charge does not trip: RAMP runs to vdd and DCHG stays low to
    # the end of the data. Taken up to the last rising edge, the periods would read 2.000 MHz and pass a frequency
    # row; no per-period figure may be printed, each has its reason, and only the start and the early pulses stand
    d, truth = make(stop_at=8e-6)
    assert truth["rise"][-1] == pytest.approx(6.0868e-6, rel=1e-12)   # r_last(): 1.2 us + 2886.8 ns + 4 x 500 ns
    assert d["ramp"][-1] == pytest.approx(1.2) and d["dchg"][-1] == 0.0
    synth.write(tmp_path, d, params(d, tstop=8e-6))
    p = run("ramp", tmp_path)
    assert p.returncode == 0, p.stderr
    printed = figures(p.stdout)
    assert set(printed) == {"start_us", "early_dchg_pulses", "phase_overlap_ns"}
    assert printed["start_us"] == pytest.approx(1.139, rel=1e-6)
    lines = p.stderr.splitlines()
    assert len(lines) == len(PER_PERIOD)
    for name, line in zip([n for n in RAMP_NAMES if n in PER_PERIOD], lines):
        assert line.startswith(f"measure.py ramp: {name} not measured: the oscillation stops: the last rising "
                               "DCHG edge at 6.0868 us is 3.83 periods before the end of the data at 8.0000 us")


@pytest.mark.parametrize("short", [10e-6, 2e-6])
def test_cli_ramp_record_short_of_tstop_fails(tmp_path, short):
    # a good record whose data end before tstop (an aborted run keeps its partial data): nothing is measured;
    # a relative shortfall of 2e-6 fails, 0.5e-6 passes (next test)
    d, _ = make()
    synth.write(tmp_path, d, params(d, tstop=float(d["time"][-1]) * (1 + short)))
    assert_fails(run("ramp", tmp_path), "short of tstop")


def test_cli_ramp_record_within_tstop_tolerance_passes(tmp_path):
    d, _ = make()
    synth.write(tmp_path, d, params(d, tstop=float(d["time"][-1]) * (1 + 0.5e-6)))
    p = run("ramp", tmp_path)
    assert p.returncode == 0 and p.stderr == ""
    assert figures(p.stdout)["freq_mhz"] == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("change,reason", [
    (lambda prm: prm.pop("tstop"), "missing tstop"),
    (lambda prm: prm.update(tstop=0.0), "must be positive"),
    (lambda prm: prm.update(tstop=-8e-6), "must be positive"),
    (lambda prm: prm.update(tstop="8u"), "not a number"),
], ids=["missing", "zero", "negative", "unit_suffix"])
def test_cli_ramp_needs_tstop(tmp_path, change, reason):
    # a good, complete record: tstop alone decides
    d, _ = make()
    prm = params(d)
    change(prm)
    synth.write(tmp_path, d, prm)
    assert_fails(run("ramp", tmp_path), reason)


# ---------------------------------------------------------------- DCHG pulses before the first ramp

T_MID = 1.2e-6 * 0.55 / 0.76   # make(): RAMP rises linearly from 0 at t = 0 to 0.76 V at the first rising edge;
                               # it passes the middle of the window, vref * 11/16 = 0.55 V, here


def early(d, vdd=1.2, vref=0.8):
    return m.early_dchg_pulses(d["time"], d["ramp"], d["dchg"], vdd, vref)


def test_early_pulses_none():
    d, _ = make()
    assert early(d) == 0


def test_early_pulses_two():
    # one while the supply is still rising (counted from time 0, not from t90) and one after it, RAMP at 0.51 V
    d, _ = make(pulses=[(50e-9, 150e-9), (0.8e-6, 0.85e-6)])
    assert early(d) == 2


@pytest.mark.parametrize("offset,count", [(0.1e-9, 0), (-0.1e-9, 1)], ids=["just_above_mid", "just_below_mid"])
def test_early_pulses_edge_at_the_middle_of_the_window(offset, count):
    # a pulse that starts 0.1 ns after RAMP passes the middle of its window is the first discharge; 0.1 ns before,
    # it is early (and the regular edge at 1.2 us is then the first discharge)
    d, _ = make(pulses=[(T_MID + offset, T_MID + 40e-9)])
    assert early(d) == count


def test_early_pulses_level_is_the_middle_from_vref():
    # pulses at 0.3 and 0.8 us: the middle is 0.55 V (vref 0.8), reached at 0.868 us (both early), or 0.275 V
    # (vref 0.4), reached at 0.434 us (one early); counting to VL (0.632 us) would give 1 at vref 0.8
    d, _ = make(pulses=[(0.3e-6, 0.35e-6), (0.8e-6, 0.85e-6)])
    assert early(d, vref=0.8) == 2
    assert early(d, vref=0.4) == 1


def test_early_pulses_level_is_not_vh():
    # a pulse at 0.95 us finds RAMP at 0.60 V: above the middle (0.55 V), below VH (0.70 V): the first discharge of
    # a VH comparator that trips early; only the pulse at 0.3 us is early (counting to VH would give 2)
    d, _ = make(pulses=[(0.3e-6, 0.35e-6), (0.95e-6, 1.0e-6)])
    assert early(d) == 1


def test_early_pulses_threshold_is_half_the_final_supply():
    # a glitch to 0.55 V: below vdd/2 at vdd = 1.2 V, above it at vdd = 1.0 V
    d, _ = make()
    t = d["time"]
    d["dchg"] = np.maximum(d["dchg"], np.interp(t, [0.5e-6, 0.51e-6, 0.54e-6, 0.55e-6], [0, 0.55, 0.55, 0],
                                               left=0, right=0))
    assert early(d, vdd=1.2) == 0
    assert early(d, vdd=1.0) == 1


def test_early_pulses_ramp_starting_high():
    # RAMP above the middle at the first edge: no pulse is early; RAMP at 0.5 V at the first edge (0.5 s), 0.65 V at
    # the second (2.5 s): one
    t = np.array([0.0, 1.0, 2.0, 3.0])
    assert m.early_dchg_pulses(t, np.full(4, 0.71), np.array([0.0, 1.2, 0.0, 1.2]), 1.2, 0.8) == 0
    assert m.early_dchg_pulses(t, np.array([0.5, 0.5, 0.5, 0.8]), np.array([0.0, 1.2, 0.0, 1.2]), 1.2, 0.8) == 1


def test_early_pulses_not_measured_without_a_first_discharge():
    d, _ = make(pulses=[(0.3e-6, 0.35e-6)])
    with pytest.raises(m.MeasureError, match="no first discharge"):
        early(d, vref=1.2)   # middle 0.825 V, above the ramp's 0.76 V top


def test_cli_ramp_early_pulses(tmp_path):
    d, _ = make(pulses=[(0.3e-6, 0.35e-6), (0.8e-6, 0.85e-6)])
    synth.write(tmp_path, d, params(d))
    p = run("ramp", tmp_path)
    assert p.returncode == 0 and p.stderr == ""
    assert "early_dchg_pulses = 2" in p.stdout.splitlines()


# ---------------------------------------------------------------- supply current, start-up, taps

def test_idd_mean_over_measured_periods():
    d, _ = make()
    _, _, rise, _ = edges(d)
    # 100 uA + 45 uA while discharging (10%); the 2 mA inrush and the 30% discharges before settling are left out
    assert m.idd_ua(d["time"], d["idd"], rise) == pytest.approx(104.5, rel=1e-9)


def test_idd_weights_by_time():
    d, _ = make(meas=(500, 600, 500, 400), dis=[0.09, 0.12, 0.10, 0.11])
    _, _, rise, _ = edges(d)
    share = (45 + 72 + 50 + 44) / 2000
    assert m.idd_ua(d["time"], d["idd"], rise) == pytest.approx(100 + 45 * share, rel=1e-9)


def test_start_end_of_first_discharge():
    d, truth = make()
    rising, falling, *_ = edges(d)
    # t90 = 10 ns + 0.9 x 200 ns; the first discharge ends at 1.2 us + 30% of 430 ns
    expect = (1.2e-6 + 0.3 * 430e-9 - 190e-9) * 1e6
    assert m.start_us(d["time"], d["vdd_v"], 1.2, rising, falling, d["ramp"], 0.8) == pytest.approx(expect, rel=1e-9)


@pytest.mark.parametrize("pulse", [(50e-9, 150e-9), (150e-9, 400e-9), (300e-9, 350e-9)],
                         ids=["before_t90", "across_t90", "glitch_after_t90"])
def test_start_ignores_a_discharge_begun_before_t90(pulse):
    d, _ = make(pulses=[pulse])
    rising, falling, *_ = edges(d)
    expect = (1.2e-6 + 0.3 * 430e-9 - 190e-9) * 1e6
    assert m.start_us(d["time"], d["vdd_v"], 1.2, rising, falling, d["ramp"], 0.8) == pytest.approx(expect, rel=1e-9)


def test_start_glitch_after_t90_is_skipped_but_a_real_first_discharge_is_not():
    # a DCHG pulse after t90 while RAMP is still low (power-up glitch of the latch) is no discharge; the ramp
    # of the synthetic record reaches the window's middle only near the first rise, so the answer is unchanged,
    # and a record whose first discharge begins earlier gives the earlier answer
    d, _ = make(pulses=[(300e-9, 350e-9)])
    rising, falling, *_ = edges(d)
    with_glitch = m.start_us(d["time"], d["vdd_v"], 1.2, rising, falling, d["ramp"], 0.8)
    d2, _ = make(first_rise=0.9e-6)
    r2, f2, *_ = edges(d2)
    earlier = m.start_us(d2["time"], d2["vdd_v"], 1.2, r2, f2, d2["ramp"], 0.8)
    assert with_glitch == pytest.approx((1.2e-6 + 0.3 * 430e-9 - 190e-9) * 1e6, rel=1e-9)
    assert earlier == pytest.approx((0.9e-6 + 0.3 * 430e-9 - 190e-9) * 1e6, rel=1e-9)


def test_start_fails_without_a_discharge_from_the_top():
    d, _ = make(pulses=[(300e-9, 350e-9)])
    rising, falling, *_ = edges(d)
    low = np.minimum(d["ramp"], 0.3)      # the ramp never reaches the window's middle
    with pytest.raises(m.MeasureError, match="top of the ramp"):
        m.start_us(d["time"], d["vdd_v"], 1.2, rising, falling, low, 0.8)


def test_start_fails_when_supply_stays_low():
    d, _ = make(vdd_top=1.0)
    rising, falling, *_ = edges(d)
    with pytest.raises(m.MeasureError, match="90%"):
        m.start_us(d["time"], d["vdd_v"], 1.2, rising, falling, d["ramp"], 0.8)


@pytest.mark.parametrize("order", [1, -1])
def test_tap_dev_worst_in_either_order(order):
    d, _ = make(vl_kick=[0.8e-3, 0.5e-3, 0.6e-3, 0.5e-3][::order], vh_kick=[0.3e-3, 0.2e-3, 0.45e-3, 0.2e-3][::order])
    _, _, rise, _ = edges(d)
    assert m.tap_dev_mv(d["time"], d["vltap"], rise) == pytest.approx(0.8, rel=1e-6)
    assert m.tap_dev_mv(d["time"], d["vhtap"], rise) == pytest.approx(0.45, rel=1e-6)


def test_tap_median_is_over_time():
    # points packed into the kicks would pull a median over points, not one over time
    # (0.400 V for 1 s over 11 points, 0.401 V for 0.1 s over 100 points, one point at 0.403 V: over points the
    # median would be 0.401 V and the figure 2 mV)
    t = np.concatenate((np.linspace(0, 1, 11), np.linspace(1.001, 1.1, 100)))
    v = np.where(t > 1, 0.401, 0.400)
    v[50] = 0.403
    assert m.tap_dev_mv(t, v, np.array([0.0, 1.1])) == pytest.approx(3.0, rel=1e-6)


# ---------------------------------------------------------------- DAC

def law(extra=()):
    i = (52 + np.arange(32)) * 1e-7
    for code, units in extra:
        i[code:] += units * 1e-7
    return i


def test_dac_law():
    i = law()
    assert m.step_pct(i) == pytest.approx(100 / 68, rel=1e-9)
    assert m.dnl_carry_lsb(i) == pytest.approx(0.0, abs=1e-9)
    assert m.monotonic(i) == 1
    assert m.ichg16_ua(i) == pytest.approx(6.8, rel=1e-12)


@pytest.mark.parametrize("early,late,worst", [(0.6, 0.3, 3), (0.3, 0.6, 26)])
def test_dac_worst_step_in_either_order(early, late, worst):
    i = law([(4, early), (27, late)])   # steps 3->4 and 26->27 grow
    assert m.worst_step_code(i) == worst
    assert m.step_pct(i) == pytest.approx(160 / i[16] * 1e-7, rel=1e-9)


def test_dac_worst_step_tie_is_the_first():
    i = np.arange(52.0, 84.0)
    i[4:] += 0.5
    i[27:] += 0.5   # steps 3->4 and 26->27 are both exactly 1.5
    assert m.worst_step_code(i) == 3


def test_dac_falling_step_counts_and_is_not_monotonic():
    i = law([(10, -2.5)])   # step 9->10 is -1.5 LSB
    assert m.step_pct(i) == pytest.approx(150 / i[16] * 1e-7, rel=1e-9)
    assert m.worst_step_code(i) == 9
    assert m.monotonic(i) == 0


@pytest.mark.parametrize("msb,dnl", [(0.5, 1.5 * 31 / 31.5 - 1), (-0.5, 0.5 * 31 / 30.5 - 1)])
def test_dnl_carry_sign(msb, dnl):
    i = law([(16, msb)])
    assert m.dnl_carry_lsb(i) == pytest.approx(dnl, rel=1e-9)


def test_dac_nonpositive_i16_fails():
    i = law()
    i[16] = 0.0
    with pytest.raises(m.MeasureError):
        m.step_pct(i)
    with pytest.raises(m.MeasureError):
        m.ichg16_ua(i)


# ---------------------------------------------------------------- command line

def run(*args, cwd=ROOT, env=None):
    e = dict(os.environ)
    e.pop("SIGNOFF_DIR", None)
    e.update(env or {})
    p = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=cwd, env=e,
                       capture_output=True, text=True, timeout=60)
    return p


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        out[name] = float(value)
    return out


RAMP_NAMES = ["freq_mhz", "dis_pct", "inl_pct", "undershoot_mv", "undershoot_peak_mv", "overshoot_mv",
              "overshoot_peak_mv", "idd_ua", "start_us", "early_dchg_pulses", "period_change_ppm", "n_periods",
              "settle_us",
              "vl_tap_dev_mv", "vh_tap_dev_mv", "td_vl_ns", "td_vh_ns", "phase_overlap_ns"]


def td_vh_expected(bows, vmin=0.38, vmax=0.705, vh=0.7, charge_ns=450.0):
    """Mean delay from RAMP's VH crossing to the next rising edge, on the synthetic charge phase with a bow b:
    vmin + (vmax - vmin) s + 4 b s (1 - s) = vh, solved for s in 0..1."""
    out = []
    for b in bows:
        a, bb, c = -4 * b, (vmax - vmin) + 4 * b, vmin - vh
        s = -c / bb if a == 0 else (-bb + np.sqrt(bb * bb - 4 * a * c)) / (2 * a)
        out.append((1 - s) * charge_ns)
    return float(np.mean(out))


@pytest.fixture(scope="module")
def ramp_dir(tmp_path_factory):
    d, truth = make(meas=(500,) * 5, bow=[0.003, 0.003, 0.006, 0.003, 0.003], vmin=0.38, vmax=0.705,
                    vl_kick=0.5e-3, vh_kick=0.3e-3)
    folder = tmp_path_factory.mktemp("ramp")
    synth.write(folder, d, params(d, iref=1e-05))
    return folder, truth


def test_cli_ramp_known_answers(ramp_dir):
    folder, truth = ramp_dir
    p = run("ramp", folder)
    assert p.returncode == 0, p.stderr
    assert p.stderr == ""
    f = figures(p.stdout)
    assert list(f) == RAMP_NAMES
    expect = {"freq_mhz": 2.0, "dis_pct": 10.0, "inl_pct": inl_expected(0.006, 0.325), "undershoot_mv": 20.0,
              "undershoot_peak_mv": 20.0, "overshoot_mv": 5.0, "overshoot_peak_mv": 5.0, "idd_ua": 104.5,
              "start_us": 1.139, "early_dchg_pulses": 0, "period_change_ppm": 0.0, "n_periods": 5,
              "settle_us": truth["rise"][6] * 1e6, "vl_tap_dev_mv": 0.5, "vh_tap_dev_mv": 0.3,
              # fall 0.705 -> 0.38 V in 50 ns crosses 0.40 V 3.077 ns before the edge; the rise crosses 0.70 V near
              # its top, moved by each period's bow
              "td_vl_ns": 50 * 0.02 / 0.325, "td_vh_ns": td_vh_expected([0.003, 0.003, 0.006, 0.003, 0.003])}
    for name, v in expect.items():
        tol = 5e-3 if name == "inl_pct" else 1e-5
        # td_vh: linear interpolation between time points on the bowed rise is good to about 0.1 ps
        absolute = 1e-3 if name in ("period_change_ppm", "td_vh_ns") else 0
        assert f[name] == pytest.approx(v, rel=tol, abs=absolute), name


def test_cli_ramp_folder_from_signoff_dir_then_cwd(ramp_dir):
    folder, _ = ramp_dir
    expect = run("ramp", folder).stdout
    assert run("ramp", env={"SIGNOFF_DIR": str(folder)}).stdout == expect
    assert run("ramp", cwd=folder).stdout == expect


def test_cli_dac_law():
    p = run("dac", CASES / "dac_law")
    assert p.returncode == 0, p.stderr
    f = figures(p.stdout)
    assert list(f) == ["step_pct", "worst_step_code", "dnl_carry_lsb", "monotonic", "ichg16_ua"]
    assert f["step_pct"] == pytest.approx(100 / 68, rel=1e-5)
    assert f["dnl_carry_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert f["monotonic"] == 1
    assert f["ichg16_ua"] == pytest.approx(6.8, rel=1e-6)


def assert_fails(p, reason=None):
    assert p.returncode != 0
    assert p.stdout == ""
    lines = p.stderr.splitlines()
    assert len(lines) == 1 and lines[0].strip()
    if reason:
        assert reason in lines[0]


@pytest.mark.parametrize("case,reason", [
    ("ramp_short", "no oscillation"),
    ("ramp_garbled", "garbled"),
    ("ramp_truncated", "garbled"),
    ("ramp_no_idd", "no column idd"),
    ("ramp_header_only", "0 rows"),
    ("ramp_empty", "no header"),
    ("ramp_nan", "non-finite"),
    ("ramp_time_back", "time does not increase"),
    ("ramp_no_params", "params.txt"),
    ("ramp_no_data", "ramp.dat"),
    ("params_no_vdd", "missing vdd"),
    ("params_bad_vdd", "not a number"),
    ("params_garbled", "not 'name = value'"),
    ("params_no_tstop", "missing tstop"),
])
def test_cli_ramp_bad_input_fails(case, reason):
    assert_fails(run("ramp", CASES / case), reason)


def test_cli_ramp_missing_folder_fails(tmp_path):
    assert_fails(run("ramp", tmp_path / "absent"), "cannot read")


def test_cli_ramp_unsettled_prints_only_what_it_can(tmp_path):
    # no settled period: every per-period figure is missing, each with its own reason on stderr, and is never
    # printed; the start time, which needs no settled period, is still measured
    d, _ = synth.record(np.array([400 * 1.01**k for k in range(12)]) * NS)
    synth.write(tmp_path, d, params(d))
    p = run("ramp", tmp_path)
    assert p.returncode == 0
    printed = dict(line.split(" = ") for line in p.stdout.splitlines())
    assert set(printed) == {"start_us", "early_dchg_pulses", "period_change_ppm", "phase_overlap_ns"}
    assert "freq_mhz not measured: no settled period" in p.stderr
    assert len(p.stderr.splitlines()) == 14


def test_cli_ramp_no_top_discharge_keeps_frequency(tmp_path):
    # a ramp that never reaches the middle of its window (a stuck comparator) still has a frequency, but no start
    d, _ = synth.record(np.full(8, 500.0) * NS, vmax=0.5)   # tops out below vref * 11/16 = 0.55 V
    synth.write(tmp_path, d, params(d))
    p = run("ramp", tmp_path)
    assert p.returncode == 0
    printed = dict(line.split(" = ") for line in p.stdout.splitlines())
    assert "start_us" not in printed and float(printed["freq_mhz"]) == pytest.approx(2.0, rel=1e-9)
    lines = p.stderr.splitlines()
    assert lines[0] == ("measure.py ramp: start_us not measured: no discharge from the top of the ramp starts "
                        "after the supply reaches 90%")
    assert lines[1] == ("measure.py ramp: early_dchg_pulses not measured: no DCHG edge finds RAMP above the middle "
                        "of its window (no first discharge)")
    assert lines[2].startswith("measure.py ramp: td_vh_ns not measured: RAMP does not rise through VH")
    assert len(lines) == 3
    assert float(printed["td_vl_ns"]) == pytest.approx(50 * (0.4 - 0.38) / (0.5 - 0.38), rel=1e-6)


def test_td_known_answers_lag_and_sign():
    # bow-free record: td_vl = 50 ns * 0.02 / 0.325, td_vh = 450 ns * 0.005 / 0.325; PH 1 ns later adds 1 ns to
    # both (a swapped PH edge would give about -47 or +443 ns, a swapped level the other figure)
    for lag in (0.0, 1e-9):
        d, _ = make(bow=0.0, ph_lag=lag)
        _, _, rise, fall = edges(d)
        vl = m.td_vl_ns(d["time"], d["ramp"], d["ph"], rise, fall, 1.2, 0.8)
        vh = m.td_vh_ns(d["time"], d["ramp"], d["ph"], rise, fall, 1.2, 0.8)
        assert vl == pytest.approx(50 * 0.02 / 0.325 + lag * 1e9, rel=1e-6)
        assert vh == pytest.approx(450 * 0.005 / 0.325 + lag * 1e9, rel=1e-6)


def test_td_vl_fails_when_ramp_stays_above_vl():
    d, _ = make(bow=0.0, vmin=0.41)
    _, _, rise, fall = edges(d)
    with pytest.raises(m.MeasureError, match="does not fall through VL"):
        m.td_vl_ns(d["time"], d["ramp"], d["ph"], rise, fall, 1.2, 0.8)


def test_cli_ramp_without_ph_column_leaves_only_the_delays(tmp_path):
    d, _ = make()
    synth.write(tmp_path, d, params(d),
                names=("time", "vdd_v", "ramp", "dchg", "idd", "vltap", "vhtap"))
    p = run("ramp", tmp_path)
    assert p.returncode == 0
    assert p.stderr.splitlines() == ["measure.py ramp: td_vl_ns not measured: no column ph in ramp.dat",
                                     "measure.py ramp: td_vh_ns not measured: no column ph in ramp.dat",
                                     "measure.py ramp: phase_overlap_ns not measured: no column phb in ramp.dat"]
    assert len(p.stdout.splitlines()) == len(RAMP_NAMES) - 3


def test_cli_ramp_without_phb_column_leaves_only_the_overlap(tmp_path):
    d, _ = make()
    synth.write(tmp_path, d, params(d),
                names=("time", "vdd_v", "ramp", "dchg", "idd", "vltap", "vhtap", "ph"))
    p = run("ramp", tmp_path)
    assert p.returncode == 0
    assert p.stderr.splitlines() == ["measure.py ramp: phase_overlap_ns not measured: no column phb in ramp.dat"]


def test_cli_phase_overlap_counts_from_the_supply_at_90_percent(tmp_path):
    # both phases high for 30 ns while the supply is still rising (from 100 to 130 ns; the synthetic supply reaches
    # 90% at 190 ns): not counted; the 0.3 ns crossovers are
    d, _ = make()
    t = d["time"]
    d["ph"] = np.where((t > 100e-9) & (t < 130e-9), 1.2, d["ph"])
    d["phb"] = np.where((t > 100e-9) & (t < 130e-9), 1.2, d["phb"])
    assert m.phase_overlap_ns(t, d["ph"], d["phb"], 1.2) > 25
    synth.write(tmp_path, d, params(d))
    p = run("ramp", tmp_path)
    assert figures(p.stdout)["phase_overlap_ns"] == pytest.approx(0.3, rel=1e-3)


def test_phase_overlap_known_answer_from_the_record():
    # PHB falls 0.3 ns after PH rises and rises 0.3 ns before PH falls (synth); 0.6 ns would be twice it
    for ov in (0.3e-9, 0.6e-9):
        d, _ = make(overlap=ov)
        assert m.phase_overlap_ns(d["time"], d["ph"], d["phb"], 1.2) == pytest.approx(ov * 1e9, rel=1e-6)


def square(t, edges, start_high=False):
    """A 0/1.2 V signal on t that toggles at each time in edges (0.01 ns ramps)."""
    v = np.full_like(t, 1.2 if start_high else 0.0)
    level = start_high
    for e in edges:
        level = not level
        v = np.where(t >= e, 1.2 if level else 0.0, v)
    return v


@pytest.mark.parametrize("first,second", [(0.2, 0.5), (0.5, 0.2)])
def test_phase_overlap_takes_the_longest_in_either_order(first, second):
    t = np.linspace(0, 400e-9, 400001)
    # PH high 100-200 ns and 300-350 ns; PHB low while PH is high, late by `first` ns at the first rise and by
    # `second` ns at the second
    ph = square(t, [100e-9, 200e-9, 300e-9, 350e-9])
    phb = square(t, [100e-9 + first * 1e-9, 200e-9, 300e-9 + second * 1e-9, 350e-9], start_high=True)
    assert m.phase_overlap_ns(t, ph, phb, 1.2) == pytest.approx(max(first, second), abs=2e-3)


def test_phase_overlap_of_a_held_start_and_of_none():
    t = np.linspace(0, 400e-9, 400001)
    # both high from the start to 40 ns (a latch that holds both phases high), then complementary
    ph = square(t, [40e-9, 100e-9], start_high=True)
    phb = square(t, [100e-9], start_high=True)
    assert m.phase_overlap_ns(t, ph, phb, 1.2) == pytest.approx(40.0, abs=2e-3)
    # counted from 30 ns (the supply at 90%): the 10 ns left of it; from 50 ns: none
    assert m.phase_overlap_ns(t, ph, phb, 1.2, 30e-9) == pytest.approx(10.0, abs=2e-3)
    assert m.phase_overlap_ns(t, ph, phb, 1.2, 50e-9) == 0.0
    # complementary with a 0.1 ns gap at each edge: no overlap
    ph = square(t, [100e-9, 200e-9])
    phb = square(t, [99.9e-9, 200.1e-9], start_high=True)
    assert m.phase_overlap_ns(t, ph, phb, 1.2) == 0.0


def dac_lines():
    return (CASES / "dac_law" / "dac.dat").read_text().splitlines()


def edit(lines, code, new):
    """Replace the line of `code` by `new` (None drops it)."""
    out = [ln for ln in lines if ln.split()[0] != str(code)]
    return out + ([new] if new is not None else [])


@pytest.mark.parametrize("name,make_lines,reason", [
    ("empty", lambda ls: [], "missing"),
    ("text", lambda ls: edit(ls, 5, "5 5.7e-O6"), "not '<code> <current>'"),
    ("three_fields", lambda ls: edit(ls, 5, "5 5.7e-06 1"), "not '<code> <current>'"),
    ("code_missing", lambda ls: edit(ls, 5, None), "missing"),
    ("code_repeated", lambda ls: ls + ["7 5.9e-06"], "repeated"),
    ("code_32", lambda ls: ls + ["32 8.4e-06"], "not one of"),
    ("code_negative", lambda ls: edit(ls, 0, "-1 5.2e-06"), "not one of"),
    ("code_fraction", lambda ls: edit(ls, 16, "16.5 6.8e-06"), "not one of"),
    ("i16_zero", lambda ls: edit(ls, 16, "16 0"), "I(16)"),
    ("i16_negative", lambda ls: edit(ls, 16, "16 -6.8e-06"), "I(16)"),
])
def test_cli_dac_bad_input_fails(tmp_path, name, make_lines, reason):
    (tmp_path / "dac.dat").write_text("".join(ln + "\n" for ln in make_lines(dac_lines())))
    assert_fails(run("dac", tmp_path), reason)


def test_cli_dac_missing_file_fails(tmp_path):
    assert_fails(run("dac", tmp_path), "cannot read")


def test_cli_usage():
    p = run("spectrum", ROOT)
    assert p.returncode == 2 and p.stdout == ""
