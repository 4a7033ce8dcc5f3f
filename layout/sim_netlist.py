#!/usr/bin/env python3
"""The extracted core as the macro benches simulate it: build/layout/ramp_core.sim.spice (generated; not committed).

    python3 layout/sim_netlist.py build/extracted/ramp_core.spice build/layout/ramp_core.sim.spice

The input is the core as Magic extracted it (`signoff extract signoff/ramp_core.toml ramp_core`: every unit its own
device, capacitance only). Two changes, and no other:
  - a MOS device whose four terminals are all one net (a dummy of the common-centroid arrays, tied off) is dropped:
    it carries no current and its junctions sit at zero bias on a supply;
  - MOS devices in parallel (same model, w and l, same gate and body, the same two nets at drain and source in
    either order) are merged into one with m = their count and the mean of their junction areas and perimeters.
Every capacitor, resistor and other device is kept as it is, so the wiring capacitance is the extraction's in full.
Each MOS device out is named by its nets, X<model>_<gate>_<drain or source>_<the other> (the two in sorted order;
a suffix _2, _3, ... where that repeats), not by Magic's instance number, which any layout change renumbers: benches
that read a device's draw or operating point (benches/char.sp, benches/count.sp) name it so.
Why: the drawn DAC has 227 unit sources and the mirrors 30 more, each its own instance (the matching needs it and the
DAC step row, signoff/ramp_core.toml, is judged on them one by one); simulated one by one in every macro run they
made the ramp bench six times slower (150 s against 26 s a run at typ), past the CI time. Merged, a group is the
schematic's device with m copies. The kit's models scale the threshold and mobility draws (delvto, factuo) by
1/sqrt(m w l), as for m separate units, but draw the width and length offsets (dw, dl) once for the instance: a
merged group keeps one unit's width and length error (MPR, m = 72: 0.21% where 72 separate units would give
0.05%), so its spread is overstated (pessimistic, never a false pass). What it loses besides is
which unit differs, which only the DAC step row reads, and that row keeps the unmerged extraction.
A line this script does not recognise, or an input with no subcircuit, is an error (exit 1).
"""
import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def si(value):
    """A SPICE number with an optional scale suffix, as a float."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?", value.lower())
    if not m:
        raise NetlistError(f"not a number: {value!r}")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
             "t": 1e12}[m.group(2)]
    return float(m.group(1)) * scale


def parse_mos(fields):
    """(name, d, g, s, b, model, params) of an X line whose model is a MOS, else None."""
    if len(fields) < 6 or fields[5] not in MOS_MODELS:
        return None
    params = OrderedDict()
    for p in fields[6:]:
        if "=" not in p:
            raise NetlistError(f"MOS parameter without '=': {p!r} in {' '.join(fields)}")
        k, v = p.split("=", 1)
        params[k.lower()] = v
    for k in ("w", "l"):
        if k not in params:
            raise NetlistError(f"MOS without {k}: {' '.join(fields)}")
    if "m" in params and si(params["m"]) != 1:
        raise NetlistError(f"MOS already has m: {' '.join(fields)}")
    return fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], params


def reduce(lines):
    out, groups, order = [], {}, []
    in_sub = False
    dropped = 0
    for line in lines:
        text = line.strip()
        low = text.lower()
        if not text or text.startswith("*"):
            out.append(line)
            continue
        if text.startswith("+"):
            raise NetlistError("continuation lines are not expected in this netlist")
        if low.startswith(".subckt"):
            in_sub = True
            out.append(line)
            continue
        if low.startswith(".ends"):
            used = {}
            for key in order:
                out.append(merged(groups[key], used))
            order, groups = [], {}
            in_sub = False
            out.append(line)
            continue
        fields = text.split()
        if fields[0][0] in "xX":
            mos = parse_mos(fields)
            if mos is None:
                out.append(line)
                continue
            name, d, g, s, b, model, params = mos
            if d == g == s == b:
                dropped += 1
                continue
            key = (model, tuple(sorted((d, s))), g, b, si(params["w"]), si(params["l"]))
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append(mos)
            continue
        if fields[0][0] in "cCrR" or low.startswith((".end", ".include", ".param")):
            out.append(line)
            continue
        raise NetlistError(f"unrecognised line: {text!r}")
    if in_sub:
        raise NetlistError("no .ends")
    return out, dropped


def net_name(model, d, g, s, used):
    """X<model>_<gate>_<lower net>_<higher net>, lower case, with a suffix where the name repeats in the cell."""
    lo, hi = sorted((d, s))
    base = re.sub(r"[^a-z0-9_]", "_", f"x{model.replace('sg13_lv_', '')}_{g}_{lo}_{hi}".lower())
    used[base] = used.get(base, 0) + 1
    return base if used[base] == 1 else f"{base}_{used[base]}"


def merged(group, used):
    _, d, g, s, b, model, params = group[0]
    name = net_name(model, d, g, s, used)
    p = OrderedDict(params)
    for k in JUNCTION:
        if k in p:
            p[k] = f"{sum(si(x[6].get(k, '0')) for x in group) / len(group):.6g}"
    p["m"] = str(len(group))
    return " ".join([name, d, g, s, b, model] + [f"{k}={v}" for k, v in p.items()])


def main(argv):
    if len(argv) != 3:
        print("usage: sim_netlist.py EXTRACTED OUT", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as f:
            lines = f.read().splitlines()
        if not any(l.lower().startswith(".subckt") for l in lines):
            raise NetlistError(f"{argv[1]}: no .subckt")
        out, dropped = reduce(lines)
    except (OSError, NetlistError) as e:
        print(f"sim_netlist.py: {e}", file=sys.stderr)
        return 1
    n_in = sum(1 for l in lines if l[:1] in "xX")
    n_out = sum(1 for l in out if l[:1] in "xX")
    header = [f"* generated by layout/sim_netlist.py from {argv[1]}: {n_in} devices in, {dropped} tied-off dummies",
              f"* dropped, parallel MOS units merged (m): {n_out} devices out; every capacitor kept"]
    with open(argv[2], "w") as f:
        f.write("\n".join(header + out) + "\n")
    print(header[0][2:] + " " + header[1][2:])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
