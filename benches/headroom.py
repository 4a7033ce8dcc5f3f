#!/usr/bin/env python3
"""Headroom of the ramp core's mirror, reference, cascode and unit devices over settled periods (a sign-off command
bench, and its measurement).

    python3 benches/headroom.py run            simulate (under the sign-off command) and measure
    python3 benches/headroom.py measure [DIR]  measure a run folder (default $SIGNOFF_DIR, else the current one)

run: the sign-off command runs this once for each corner, sample and code, with SIGNOFF_HEADER, SIGNOFF_NETLIST
(the leaf cells, the core as extracted) and SIGNOFF_DIR set, and the row's code in SIGNOFF_CODE. The core's
devices are found in the extracted netlist by their terminal nets (Magic numbers them anew on every layout change),
each put into its group (GROUPS); the deck is benches/ramp.sp at the code with its .control section replaced by one
that saves Vds and PSP's saturation voltage vdss of each grouped device and writes them with DCHG
(DIR/headroom.dat), the device list (DIR/devices.txt) and DIR/params.txt. Fails (exit 1, one line on stderr) when
a group finds no device, when ngspice fails (its log, as benches/trim.py reads it) or when the measurement fails.

measure: for each group, the smallest Vds - vdss (magnitudes: |Vds| - |vdss| for PMOS as for NMOS) over its devices
and over every measured period of the record (the periods after the first settled one, benches/measure.py's
definition: DCHG's rising edges at vdd/2, successive periods within 0.05%), in mV, printed as hr_<group>_mv; and
hr_min_mv, the smallest of them. Inputs:
  DIR/params.txt    vdd and tstop, as benches/ramp.sp writes them;
  DIR/devices.txt   lines "<column> <group> <n|p> <device>", one a device; <column> names the device's columns
                    <column>_vds and <column>_vdss in headroom.dat;
  DIR/headroom.dat  ngspice wrdata with names: time, dchg, and the two columns of each device.
Any missing, garbled or short input, a device without its columns, a group without a device, a record that stops
short of tstop or has no settled period prints nothing on stdout and exits 1 with one line on stderr.
"""
import fnmatch
import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import measure as m  # noqa: E402
import numpy as np  # noqa: E402

ROOT = HERE.parent
DECK = HERE / "ramp.sp"

# Groups: (group, type, drain, gate, source), nets as the extracted core names them (lower case; fnmatch patterns).
# Not rated: the slew assist's sensor (MSS on SN, its sink MNS2/MNS/MNSC) and switched leg (MNA on ZA, drain at 0 V
# while idle), the steering and dump switches, the bit inverters, and the steering's keep-alive diodes on KC and KD:
# switches and logic, no mirror, reference or cascode device.
GROUPS = [
    # trim_dac
    ("dac_ref", "n", "xdac_zr", "iref", "vss"),        # MNR, the IREF diode
    ("dac_ref", "n", "xdac_zp", "iref", "vss"),        # MNP, the PG leg
    ("dac_ref", "n", "xdac_zl", "iref", "vss"),        # MNL
    ("dac_ref", "n", "xdac_zh", "iref", "vss"),        # MNH
    ("dac_ref", "n", "xdac_zq", "iref", "vss"),        # MNQ
    ("dac_cas", "n", "iref", "xdac_ncd", "xdac_zr"),   # MNRC
    ("dac_cas", "n", "xdac_pg", "xdac_ncd", "xdac_zp"),  # MNPC
    ("dac_cas", "n", "ibl", "xdac_ncd", "xdac_zl"),    # MNLC
    ("dac_cas", "n", "ibh", "xdac_ncd", "xdac_zh"),    # MNHC
    ("dac_cas", "n", "xdac_pgc", "xdac_ncd", "xdac_zq"),  # MNQC
    ("dac_unit", "p", "xdac_pg", "xdac_pg", "vdd"),    # MPR, the reference diode
    ("dac_unit", "p", "xdac_df", "xdac_pg", "vdd"),    # MF, the fixed units
    ("dac_unit", "p", "xdac_d[0-4]", "xdac_pg", "vdd"),  # MB0..MB4, the binary groups
    ("dac_unit_cas", "p", "iout", "xdac_pgc", "xdac_df"),  # MFC, the fixed units' cascode
    # ramp_mirror
    ("mir_bot", "n", "xmir_z[0-2]", "iout", "vss"),    # N0, N1, N2
    ("mir_cas", "n", "iout", "xmir_ncas", "xmir_z0"),  # N0C
    ("mir_cas", "n", "xmir_pb", "xmir_ncas", "xmir_z1"),  # N1C
    ("mir_cas", "n", "xmir_nd", "xmir_ncas", "xmir_z2"),  # N2C
    ("mir_p", "p", "xmir_pb", "xmir_pb", "vdd"),       # P1
    ("mir_p", "p", "xmir_pc", "xmir_pb", "vdd"),       # P2
    # the cascode and PGC lines' diodes under their rhigh dividers
    ("bias", "n", "xdac_ncd", "xdac_ncd", "xdac_nds"),  # NCD's diode
    ("bias", "n", "xmir_ncas", "xmir_ncas", "xmir_nbs"),  # NCAS's diode
    ("bias", "p", "xdac_pgc", "xdac_pgc", "xdac_psr"),  # MBP, PGC's diode
]
GROUP_NAMES = list(dict.fromkeys(g[0] for g in GROUPS))
MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
INNER = {"n": "nsg13_lv_nmos", "p": "nsg13_lv_pmos"}   # the PSP instance inside the kit's subcircuit
CORE_PATH = "xdut.xcore"                               # the core in benches/ramp.sp's macro


class HeadroomError(Exception):
    """A run or a measurement that could not be made."""


# ---------------------------------------------------------------- devices of the extracted core

def core_devices(netlist_text, cell="ramp_core"):
    """[(name, type, drain, gate, source)] of the MOS devices in the .subckt `cell`, nets in lower case."""
    lines, inside, found = [], False, False
    for raw in netlist_text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines and inside:
            lines[-1] += " " + line[1:]
            continue
        low = line.lower()
        if low.startswith(".subckt"):
            inside = len(low.split()) > 1 and low.split()[1] == cell
            found = found or inside
        elif low.startswith(".ends"):
            inside = False
        elif inside and low[:1] == "x":
            lines.append(low)
    if not found:
        raise HeadroomError(f"no .subckt {cell} in the netlist")
    devs = []
    for line in lines:
        f = line.split()
        model = next((w for w in f[1:] if w in MODELS), None)
        if model is None or len(f) < 6:
            continue
        devs.append((f[0], MODELS[model], f[1], f[2], f[3]))
    return devs


def group_devices(devs, per_nets=False):
    """[(group, type, name)] for each device that matches a group (the first that does), drain and source in
    either order (the extraction does not tell them apart); every group must find at least one device. per_nets:
    only the first of the parallel devices on the same nets (the same Vds, and without mismatch the same vdss)."""
    out, seen = [], set()
    for name, typ, d, g, s in devs:
        for grp, gt, gd, gg, gs in GROUPS:
            if typ == gt and fnmatch.fnmatchcase(g, gg) and any(
                    fnmatch.fnmatchcase(a, gd) and fnmatch.fnmatchcase(b, gs) for a, b in ((d, s), (s, d))):
                key = (typ, g, frozenset((d, s)))
                if per_nets and key in seen:
                    break
                seen.add(key)
                out.append((grp, typ, name))
                break
    empty = [g for g in GROUP_NAMES if not any(o[0] == g for o in out)]
    if empty:
        raise HeadroomError(f"no device in group {', '.join(empty)}")
    return out


def control_block(grouped):
    """The deck's .control section: save and write DCHG and each device's vds and vdss."""
    saves, lets, cols = [], [], []
    for _, typ, name in grouped:
        dev = f"@{INNER[typ][0]}.{CORE_PATH}.{name}.{INNER[typ]}"
        saves.append(f"{dev}[vds] {dev}[vdss]")
        lets.append(f"let {name}_vds = {dev}[vds]")
        lets.append(f"let {name}_vdss = {dev}[vdss]")
        cols.append(f"{name}_vds {name}_vdss")
    out = [".control", "save v(dchg) v(vdd)"]
    out += [f"save {s}" for s in saves]
    out += ["tran 0.5n $&tstop_p 0 5n", "let dchg = v(dchg)"] + lets
    out += ["set wr_singlescale", "set wr_vecnames", "option numdgt=7",
            "shell rm -f headroom.dat params.txt",
            "wrdata headroom.dat dchg " + " ".join(cols),
            'echo "vdd = $&vdd_p" > params.txt', 'echo "tstop = $&tstop_p" >> params.txt', ".endc"]
    return "\n".join(out)


def build_deck(header, netlist, code, grouped):
    """benches/ramp.sp on the sign-off header and netlist at a code, its .control section replaced."""
    text = DECK.read_text()
    body = re.sub(r"(?ms)^\.control\s*$.*?^\.endc\s*$", lambda _: control_block(grouped), text)
    if body == text:
        raise HeadroomError("benches/ramp.sp has no .control section")
    import trim
    return trim.build_deck(header, netlist, code, body)


# ---------------------------------------------------------------- measurement

def read_devices(path):
    """[(column, group, type, name)] from devices.txt."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as e:
        raise HeadroomError(f"cannot read {path}: {e.strerror}")
    out = []
    for n, line in enumerate(lines, 1):
        f = line.split()
        if not f:
            continue
        if len(f) != 4 or f[1] not in GROUP_NAMES or f[2] not in ("n", "p"):
            raise HeadroomError(f"{path}:{n}: not '<column> <group> <n|p> <device>'")
        out.append(tuple(f))
    if not out:
        raise HeadroomError(f"{path}: no device")
    empty = [g for g in GROUP_NAMES if not any(o[1] == g for o in out)]
    if empty:
        raise HeadroomError(f"{path}: no device in group {', '.join(empty)}")
    return out


def headroom_mv(t, dchg, vdd, cols, data):
    """{group: smallest |vds| - |vdss| in mV over its devices and the measured periods}, with the device that
    sets it: {group: (mv, column)}."""
    rising, _ = m.crossings(t, dchg, vdd / 2)
    k = m.first_measured(rising)
    t0, t1 = rising[k], rising[-1]
    worst = {}
    for col, grp, _typ, _name in cols:
        _, vds = m._span(t, data[col + "_vds"], t0, t1)
        _, vdss = m._span(t, data[col + "_vdss"], t0, t1)
        mv = float(np.min(np.abs(vds) - np.abs(vdss))) * 1e3
        if grp not in worst or mv < worst[grp][0]:
            worst[grp] = (mv, col)
    return worst


def measure(folder):
    """The figure lines of a run folder."""
    folder = Path(folder)
    try:
        par = m.read_params(folder / "params.txt", ("vdd", "tstop"))
        cols = read_devices(folder / "devices.txt")
        names = ["time", "dchg"] + [c[0] + s for c in cols for s in ("_vds", "_vdss")]
        d = m.read_table(folder / "headroom.dat", names)
        m.check_record_end(d["time"], par["tstop"])
        worst = headroom_mv(d["time"], d["dchg"], par["vdd"], cols, d)
    except (m.MeasureError, HeadroomError) as e:
        raise HeadroomError(str(e)) from None
    lines = [f"hr_{g}_mv = {worst[g][0]:.2f}" for g in GROUP_NAMES]
    lines.append(f"hr_min_mv = {min(v[0] for v in worst.values()):.2f}")
    notes = [f"{g}: {worst[g][1]}" for g in GROUP_NAMES]
    return lines, "headroom.py: worst device of each group: " + ", ".join(notes)


def run(folder):
    header, netlist = (os.environ.get(v) for v in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    if not header or not netlist:
        raise HeadroomError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (this runs under the sign-off command)")
    if not os.environ.get("SIGNOFF_CODE"):
        raise HeadroomError("SIGNOFF_CODE must be set (the row's code)")
    code = int(float(os.environ["SIGNOFF_CODE"]))
    # without mismatch (no *_mismatch library in the header) parallel devices on the same nets are one reading
    nominal = "_mismatch" not in Path(header).read_text()
    grouped = group_devices(core_devices(Path(netlist).read_text()), per_nets=nominal)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "devices.txt").write_text("".join(f"{n} {g} {t} {n}\n" for g, t, n in grouped))
    deck = folder / "headroom.sp"
    deck.write_text(build_deck(header, netlist, code, grouped))
    import trim
    rc = trim.simulate(folder, deck)
    try:
        trim.check_run(rc, (folder / "run.log").read_text(errors="replace"), folder)
    except trim.BenchError as e:
        raise HeadroomError(str(e)) from None
    return measure(folder)


def main(argv):
    if len(argv) < 2 or argv[1] not in ("run", "measure") or len(argv) > 3 or (argv[1] == "run" and len(argv) > 2):
        print("usage: headroom.py run | headroom.py measure [DIR]", file=sys.stderr)
        return 2
    try:
        if argv[1] == "run":
            lines, note = run(Path(os.environ.get("SIGNOFF_DIR", ".")))
        else:
            lines, note = measure(Path(argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", ".")))
    except HeadroomError as e:
        print(f"headroom.py: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(note, file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
