#!/usr/bin/env python3
"""Trim and held-code drift benches of rowramp (sign-off command benches).

    python3 benches/trim.py trim     the code found at 27 C, 1.20 V; prints freq_err_pct at that code
    python3 benches/trim.py drift    the same search, then the code held at the row's supply and temperature

The sign-off command runs this once for each corner, sample and row point, with SIGNOFF_HEADER (models, corner,
temperature, supply, seed), SIGNOFF_NETLIST (the leaf cells) and SIGNOFF_DIR (the run folder) set. Every
simulation here is benches/ramp.sp, the whole macro from a supply ramp, built on that header and netlist; its
figures come from benches/measure.py.

The search (until the real-number model exists; architecture, "Trim logic and model"):
  1. f(16), the untrimmed frequency, at 27 C and 1.20 V;
  2. the one-count estimate by the DAC law, I(c) = (52 + c) ILSB:  c = round(68 * 2.00 MHz / f(16) - 52);
  3. the estimate and its neighbour on the other side of 2.00 MHz are simulated (settled periods), and the code
     whose frequency lies nearer 2.00 MHz is kept.
trim then reports that code's frequency error at 27 C, 1.20 V; drift simulates the held code at the row's point.
All runs of one invocation use the same header, so one mismatch sample (same seed, same netlist order) throughout.

A run fails (exit 1, one line on stderr) when ngspice exits non-zero or its log says the run failed (log_failure):
ngspice exits 0 after a .control section whatever happened in it, and an aborted transient leaves its partial data
for wrdata. The measurement then fails a record that stops short of tstop as well.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

TARGET_MHZ = 2.00
FIXED_UNITS = 52          # trim DAC: I(c) = (52 + c) ILSB
UNTRIMMED = 16
CODES = range(0, 32)
SEARCH_TEMP = 27.0
SEARCH_VDD = 1.20

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ramp.sp"
MEASURE = ROOT / "benches" / "measure.py"
# ngspice log lines of a failed run: "Error..." at the start of a line (a deck or control error), and, anywhere on
# a line, the transient's abort ("doAnalyses: TRAN:  Timestep too small; ...", "tran simulation(s) aborted")
LOG_FAILURES = (re.compile(r"^\s*error", re.I), re.compile(r"timestep too small", re.I),
                re.compile(r"simulation\(s\) aborted", re.I))


class BenchError(Exception):
    """A simulation or a measurement that could not be made."""


def dac_law_code(f16_mhz, target_mhz=TARGET_MHZ):
    """The code whose DAC current puts the frequency at target, from the code-16 frequency: the frequency is
    proportional to the charge current (52 + c) ILSB, so c = (52 + 16) * target / f(16) - 52, rounded and
    held inside 0..31."""
    if not f16_mhz > 0:
        raise BenchError(f"untrimmed frequency must be positive, got {f16_mhz!r}")
    c = round((FIXED_UNITS + UNTRIMMED) * target_mhz / f16_mhz - FIXED_UNITS)
    return min(max(c, CODES[0]), CODES[-1])


def neighbour(code, f_mhz, target_mhz=TARGET_MHZ):
    """The other candidate code: one up when the frequency is below target (the frequency rises with the code),
    one down when above. None at the ends of the range, or when the code hits the target exactly."""
    if f_mhz < target_mhz:
        other = code + 1
    elif f_mhz > target_mhz:
        other = code - 1
    else:
        return None
    return other if other in CODES else None


def nearer(candidates, target_mhz=TARGET_MHZ):
    """(code, f_mhz) of the candidate nearest the target; on a tie, the lower code."""
    if not candidates:
        raise BenchError("no candidate code to choose from")
    return min(candidates, key=lambda cf: (abs(cf[1] - target_mhz), cf[0]))


def build_deck(header, netlist, code, deck_text, temp=None, vdd=None):
    """benches/ramp.sp on the sign-off header and netlist, at a code; temp and vdd, if given, override the
    header's (the search runs at 27 C, 1.20 V whatever the row's point)."""
    lines = deck_text.splitlines()
    if not lines:
        raise BenchError("empty ramp deck")
    title, body = lines[0], lines[1:]
    root_include = ".include $ROOT/spice/rowramp.spice"
    if not any(line.strip() == root_include for line in body):
        raise BenchError("ramp deck does not include the macro netlist")
    out = [title, f".include {header}", f".include {netlist}"]
    if temp is not None:
        out.append(f".temp {temp:g}")
    if vdd is not None:
        out.append(f".param vdd={vdd:g}")
    for line in body:
        if line.strip() == root_include:
            line = f".include {ROOT / 'spice' / 'rowramp.spice'}"
        if line.strip().lower() == ".end":
            continue
        out.append(line)
    out.append(f".param code={code:d}")
    out.append(".end")
    return "\n".join(out) + "\n"


def parse_figures(text):
    """'name = number' lines of a measurement's output."""
    figures = {}
    for line in text.splitlines():
        m = re.match(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*$", line)
        if not m:
            raise BenchError(f"unparsed measurement line: {line!r}")
        try:
            figures[m.group(1)] = float(m.group(2))
        except ValueError:
            raise BenchError(f"not a number: {line!r}") from None
    return figures


def log_failure(text):
    """The first line of an ngspice log that says the run failed (LOG_FAILURES), stripped; None if there is none."""
    for line in text.splitlines():
        if any(p.search(line) for p in LOG_FAILURES):
            return line.strip()
    return None


def check_run(rc, logtext, folder):
    """A simulation that exited non-zero or whose log says it failed is a BenchError."""
    if rc != 0:
        raise BenchError(f"ngspice failed in {folder} (exit {rc}); see run.log")
    line = log_failure(logtext)
    if line is not None:
        raise BenchError(f"ngspice failed in {folder}: {line!r}; see run.log")


def simulate(folder, deck):
    """ngspice on the deck in folder, its output in folder/run.log; the exit status."""
    with open(folder / "run.log", "w") as log:
        return subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT).returncode


def measure_ramp(folder):
    """benches/measure.py ramp on a run folder; figures as a dict. A failed measurement, or one without a
    frequency, is a BenchError."""
    meas = subprocess.run([sys.executable, str(MEASURE), "ramp", str(folder)],
                          capture_output=True, text=True)
    if meas.returncode != 0:
        raise BenchError(f"measurement failed in {folder}: {meas.stderr.strip()}")
    figures = parse_figures(meas.stdout)
    if "freq_mhz" not in figures:
        reasons = "; ".join(meas.stderr.strip().splitlines())
        raise BenchError(f"no frequency measured in {folder}: {reasons}")
    return figures


def run_ramp(folder, header, netlist, code, temp=None, vdd=None):
    """Simulate the ramp bench in folder and measure it; figures as a dict."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "ramp.sp"
    deck.write_text(build_deck(header, netlist, code, DECK.read_text(), temp, vdd))
    rc = simulate(folder, deck)
    check_run(rc, (folder / "run.log").read_text(errors="replace"), folder)
    return measure_ramp(folder)


def search(work, header, netlist):
    """The code for 2.00 MHz at 27 C, 1.20 V: DAC-law estimate from f(16), refined on transistors.
    Returns (code, f_mhz at that code, f16_mhz)."""
    done = {}

    def freq(code):
        if code not in done:
            figs = run_ramp(work / f"search_code{code}", header, netlist, code, SEARCH_TEMP, SEARCH_VDD)
            done[code] = figs["freq_mhz"]
        return done[code]

    f16 = freq(UNTRIMMED)
    est = dac_law_code(f16)
    candidates = [(est, freq(est))]
    other = neighbour(est, candidates[0][1])
    if other is not None:
        candidates.append((other, freq(other)))
    code, f = nearer(candidates)
    return code, f, f16


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set (this runs under the sign-off command)")
    return value


def main(argv):
    if len(argv) != 2 or argv[1] not in ("trim", "drift"):
        print("usage: trim.py trim|drift", file=sys.stderr)
        return 2
    try:
        header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
        work = Path(env("SIGNOFF_DIR"))
        for p in (header, netlist):
            if not Path(p).is_file():
                raise BenchError(f"missing {p}")
        code, f_code, f16 = search(work, header, netlist)
        lines = [f"code = {code}", f"f16_mhz = {f16:.6f}"]
        if argv[1] == "trim":
            f = f_code
        else:
            temp, vdd = float(env("SIGNOFF_TEMP")), float(env("SIGNOFF_VDD"))
            if abs(temp - SEARCH_TEMP) < 1e-9 and abs(vdd - SEARCH_VDD) < 1e-9:
                f = f_code
            else:
                f = run_ramp(work / f"held_code{code}", header, netlist, code)["freq_mhz"]
            lines.append(f"search_freq_mhz = {f_code:.6f}")
        lines.append(f"freq_mhz = {f:.6f}")
        lines.append(f"freq_err_pct = {(f - TARGET_MHZ) / TARGET_MHZ * 100:.4f}")
    except BenchError as e:
        print(f"trim.py: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
