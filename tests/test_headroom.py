# Tests of benches/headroom.py: the measurement on a synthetic record with a known answer (each group's smallest
# |Vds| - |vdss| over the measured periods, PMOS with negative Vds and vdss), dips outside the measured periods
# ignored, unequal devices in both orders, and missing or garbled inputs, which must fail (exit 1, nothing on stdout);
# the device finder on a small extracted netlist (drain and source in either order, a group without a device).
# Records are written at test time into pytest's tmp_path; tests/cases/headroom_garbled is a fixed bad record.
# Expected failures (xfail): none.

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import headroom as h

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "headroom.py"
CASES = ROOT / "tests" / "cases"
VDD = 1.2
PERIOD = 500e-9
N_PERIODS = 8
TSTOP = N_PERIODS * PERIOD + 100e-9


def devices(groups=None):
    """Two devices a group, the first NMOS, the second PMOS: (column, group, type, name)."""
    out = []
    for g in groups or h.GROUP_NAMES:
        out += [(f"{g}_a", g, "n", f"x{len(out)}"), (f"{g}_b", g, "p", f"x{len(out) + 1}")]
    return out


def record(devs, margins, dips=(), t_end=TSTOP):
    """time, dchg (10% pulses, period 500 ns, settled from the start) and each device's vds and vdss: vdss 0.15 V,
    vds = vdss + margin (mV), PMOS both negative; dips: (column, time, depth mV) lower vds there by depth."""
    t = np.arange(0, t_end + 0.5e-9, 1e-9)
    phase = (t % PERIOD) / PERIOD
    d = {"time": t, "dchg": np.where(phase < 0.1, VDD, 0.0)}
    for col, _g, typ, _n in devs:
        sign = -1 if typ == "p" else 1
        vdss = np.full_like(t, 0.15)
        vds = vdss + margins[col] * 1e-3
        for dc, td, depth in dips:
            if dc == col:
                vds = vds - depth * 1e-3 * (np.abs(t - td) < 2e-9)
        d[col + "_vds"], d[col + "_vdss"] = sign * vds, sign * vdss
    return d


def write(folder, devs, d, tstop=TSTOP):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "params.txt").write_text(f"vdd = {VDD}\ntstop = {tstop}\n")
    (folder / "devices.txt").write_text("".join(f"{c} {g} {t} {n}\n" for c, g, t, n in devs))
    names = list(d)
    np.savetxt(folder / "headroom.dat", np.column_stack([d[n] for n in names]), header=" ".join(names),
               comments="")
    return folder


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), "measure", str(folder)], capture_output=True, text=True)


def figures(out):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in out.splitlines()}


def test_known_answer(tmp_path):
    devs = devices()
    margins = {c: 80.0 + 10 * i for i, (c, *_r) in enumerate(devs)}
    # a PMOS dip of 37 mV inside a measured period: its group's figure is 80 + 10 - 37 = 53 mV
    d = record(devs, margins, dips=[("dac_ref_b", 5.3 * PERIOD, 37.0)])
    r = run(write(tmp_path, devs, d))
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["hr_dac_ref_mv"] == pytest.approx(53.0, abs=0.05)
    for i, g in enumerate(h.GROUP_NAMES[1:], 1):
        assert f[f"hr_{g}_mv"] == pytest.approx(80.0 + 20 * i, abs=0.05)
    assert f["hr_min_mv"] == pytest.approx(53.0, abs=0.05)


def test_negative_margin_and_unsettled_dip(tmp_path):
    devs = devices()
    margins = {c: 60.0 for c, *_r in devs}
    # a dip in the second period (before the first measured one) is not counted; one of 90 mV later gives -30 mV
    d = record(devs, margins, dips=[("mir_cas_a", 1.5 * PERIOD, 200.0), ("mir_cas_a", 6.5 * PERIOD, 90.0)])
    f = figures(run(write(tmp_path, devs, d)).stdout)
    assert f["hr_mir_cas_mv"] == pytest.approx(-30.0, abs=0.05)
    assert f["hr_mir_bot_mv"] == pytest.approx(60.0, abs=0.05)
    assert f["hr_min_mv"] == pytest.approx(-30.0, abs=0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(tmp_path, order):
    devs = devices()
    margins = {c: 100.0 for c, *_r in devs}
    margins["bias_a"], margins["bias_b"] = 70.0, 120.0
    f = figures(run(write(tmp_path, devs[::order], record(devs, margins))).stdout)
    assert f["hr_bias_mv"] == pytest.approx(70.0, abs=0.05)


def fails(r):
    assert r.returncode == 1
    assert r.stdout == ""
    assert r.stderr.strip()


@pytest.mark.parametrize("missing", ["params.txt", "devices.txt", "headroom.dat"])
def test_missing_file(tmp_path, missing):
    devs = devices()
    folder = write(tmp_path, devs, record(devs, {c: 80.0 for c, *_r in devs}))
    (folder / missing).unlink()
    fails(run(folder))


def test_missing_column_group_and_short_record(tmp_path):
    devs = devices()
    margins = {c: 80.0 for c, *_r in devs}
    d = record(devs, margins)
    del d["mir_p_b_vdss"]
    fails(run(write(tmp_path / "col", devs, d)))
    fewer = [x for x in devs if x[1] != "dac_cas"]
    fails(run(write(tmp_path / "group", fewer, record(fewer, margins))))
    fails(run(write(tmp_path / "short", devs, record(devs, margins, t_end=TSTOP - 300e-9))))


def test_garbled(tmp_path):
    fails(run(CASES / "headroom_garbled"))
    devs = devices()
    folder = write(tmp_path, devs, record(devs, {c: 80.0 for c, *_r in devs}))
    (folder / "devices.txt").write_text("x0 dac_ref\n")
    fails(run(folder))


NETLIST = """* extracted
.subckt ramp_core VDD VSS IREF IOUT
X1 VSS IREF xdac_zr VSS sg13_lv_nmos w=2u l=2u m=2
X2 xdac_zr xdac_ncd IREF VSS sg13_lv_nmos w=2u l=2u m=2
X3 VDD xmir_pb xmir_pc VDD sg13_lv_pmos w=4u l=10u m=2
X4 RAMP VSS cap_cmim l=22.4u w=22.4u
.ends ramp_core
"""


def test_devices_found_by_nets():
    devs = h.core_devices(NETLIST)
    assert [d[0] for d in devs] == ["x1", "x2", "x3"]
    found = {}
    for grp, gt, gd, gg, gs in h.GROUPS:
        for name, typ, d, g, s in devs:
            if typ == gt and g == gg and {d, s} == {gd, gs}:
                found[name] = grp
    assert found == {"x1": "dac_ref", "x2": "dac_cas", "x3": "mir_p"}
    with pytest.raises(h.HeadroomError, match="no device in group"):
        h.group_devices(devs)
    with pytest.raises(h.HeadroomError, match="no .subckt"):
        h.core_devices(NETLIST.replace("ramp_core", "other"))


PARALLEL = """* extracted
.subckt ramp_core VDD VSS IREF IOUT
X1 VDD xdac_pg xdac_d0 VDD sg13_lv_pmos w=1u l=4u
X2 xdac_d0 xdac_pg VDD VDD sg13_lv_pmos w=1u l=4u
X3 VDD xdac_pg xdac_d1 VDD sg13_lv_pmos w=1u l=4u
.ends ramp_core
"""


def test_parallel_devices_once_without_mismatch(monkeypatch):
    # X1 and X2 share their nets (drain and source swapped): one reading per_nets, both without; X3 has its own drain
    monkeypatch.setattr(h, "GROUP_NAMES", ["dac_unit"])
    devs = h.core_devices(PARALLEL)
    assert [n for _g, _t, n in h.group_devices(devs)] == ["x1", "x2", "x3"]
    assert [n for _g, _t, n in h.group_devices(devs, per_nets=True)] == ["x1", "x3"]


def test_run_needs_the_rows_code(tmp_path):
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_HEADER": str(tmp_path / "h.spice"),
           "SIGNOFF_NETLIST": str(tmp_path / "n.spice"), "SIGNOFF_DIR": str(tmp_path)}
    r = subprocess.run([sys.executable, str(SCRIPT), "run"], capture_output=True, text=True, env=env)
    fails(r)
    assert "SIGNOFF_CODE" in r.stderr
