#!/usr/bin/env python3
"""Trim and held-code drift benches of rowramp (sign-off command benches).

    python3 benches/trim.py trim     characterise, search on the model, count once on transistors at the code
    python3 benches/trim.py drift    characterise, search on the model, then the code held at the row's point
    python3 benches/trim.py model    characterise, search on the model: the model's figures alone

The sign-off command runs this once for each corner, sample and row point, with SIGNOFF_HEADER (models, corner,
temperature, supply, seed), SIGNOFF_NETLIST (the leaf cells, the core as extracted) and SIGNOFF_DIR (the run
folder) set. The search is at 27 C and 1.20 V whatever the row's point (architecture, "Trim logic and model"):
  1. char/: benches/char.sp, the in-place characterisation in one ngspice session on the macro's netlist (the DC
     charge current at every code, transients at two codes); benches/model_params.py turns it into the model's
     parameter file char/model.params;
  2. search/: the trim logic (rtl/rowramp_trim.sv) searches against the model (model/rowramp_model.sv) in Icarus
     (benches/logic/search_top.sv): the code, and the model's period at it;
  3. trim: count/: benches/count.sp, the macro at that code from a supply ramp with the trim logic in ngspice's
     d_cosim (benches/logic/count_top.sv, measure mode) counting tck over 64 periods once. The trimmed error is
     from that count; the model's disagreement is its period at the code against the count's period
     (count x 10 ns / 64). The count deck prints the same two devices' mismatch draws as the characterisation,
     which must be equal (DR1: one draw for model and transistors).
     The trim run also prints the bound of its trimmed error (trim_budget_pct, run_budget_pct): half the step of
     its own model table at the searched code toward the target (trim_budget_step_code: the step's lower code),
     plus its |model_err_pct| and one count.
     drift: held/: benches/ramp.sp at the code, at the row's supply and temperature (settled periods). A part
     is trimmed once and then held, so the nine points of one corner and sample share one characterisation:
     the first run simulates it in char_shared/ beside the run folders, the others wait and copy it.
     model: nothing more; the model's frequency at every code (model_freq_cK_mhz), the largest step between
     adjacent codes as a share of the frequency at code 16 (model_step_pct: the trimmed error can reach half of
     it), and the model's fit at the two characterised codes (model_fit_err_pct: the model's period against the
     characterisation's, the larger of the two).
A run fails (exit 1, one line on stderr) when ngspice exits non-zero or its log says the run failed (log_failure):
ngspice exits 0 after a .control section whatever happened in it, and an aborted transient leaves its partial data
for wrdata; also when Icarus fails, a file that a step writes is missing or unreadable, the count ends in error or
does not come, or the draws differ.
"""
import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

TARGET_MHZ = 2.00
UNTRIMMED = 16
SEARCH_TEMP = 27.0
SEARCH_VDD = 1.20

TCK_HZ = 100e6            # the tester clock of the trim logic
COUNT_PERIODS = 64        # periods in one count
# the count deck's run: the logic applies the code at 15 ns, as the supply starts to rise; the first DCHG edge comes within 2 us of the supply (start_up:
# at most 1.66 us); the RTL skips to the 10th edge and counts to the 74th: the run is 2 us + 76 model periods, two
# periods to spare (a count that has not come by then fails the bench)
COUNT_START_S = 2e-6
COUNT_RUN_PERIODS = 76

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ramp.sp"
CHAR_DECK = ROOT / "benches" / "char.sp"
COUNT_DECK = ROOT / "benches" / "count.sp"
MEASURE = ROOT / "benches" / "measure.py"
MODEL = ROOT / "model" / "rowramp_model.sv"
RTL = ROOT / "rtl" / "rowramp_trim.sv"
SEARCH_TOP = ROOT / "benches" / "logic" / "search_top.sv"
COUNT_TOP = ROOT / "benches" / "logic" / "count_top.sv"
DRAW_NAMES = ("cmp_vl_m1_delvto", "cmp_vl_m1_factuo", "dac_fixed_delvto")
# ngspice log lines of a failed run: "Error..." at the start of a line (a deck or control error), and, anywhere on
# a line, the transient's abort ("doAnalyses: TRAN:  Timestep too small; ...", "tran simulation(s) aborted")
LOG_FAILURES = (re.compile(r"^\s*error", re.I), re.compile(r"timestep too small", re.I),
                re.compile(r"simulation\(s\) aborted", re.I))


class BenchError(Exception):
    """A simulation or a measurement that could not be made."""


def build_deck(header, netlist, code, deck_text, temp=None, vdd=None):
    """A bench deck (benches/ramp.sp, char.sp or count.sp) on the sign-off header and netlist, at a code; temp and
    vdd, if given, override the header's (the search runs at 27 C, 1.20 V whatever the row's point)."""
    lines = deck_text.splitlines()
    if not lines:
        raise BenchError("empty deck")
    title, body = lines[0], lines[1:]
    root_include = ".include $ROOT/spice/rowramp.spice"
    if not any(line.strip() == root_include for line in body):
        raise BenchError("the deck does not include the macro netlist")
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


def read_figures(path):
    """'name = number' lines of a file as a dict; a missing file or an unparsed line is a BenchError."""
    if not Path(path).is_file():
        raise BenchError(f"missing {path}")
    return parse_figures(Path(path).read_text())


def compare_draws(a, b):
    """DR1: two prints of the same devices' draws (the characterisation's and the count's, or the
    characterisation's first and last) must be equal (both dicts hold DRAW_NAMES)."""
    for name in DRAW_NAMES:
        if name not in a or name not in b:
            raise BenchError(f"draw {name} not printed by both runs")
        if a[name] != b[name]:
            raise BenchError(f"the mismatch draws differ: {name} {b[name]!r} against {a[name]!r}")


def count_figures(count, code, model_period_s, target_mhz=TARGET_MHZ):
    """The trimmed error and the model's disagreement from one count of tck over COUNT_PERIODS periods:
    f = COUNT_PERIODS * TCK_HZ / count; model_err_pct = (model period - count period) / count period * 100."""
    if not count > 0:
        raise BenchError(f"count must be positive, got {count!r}")
    if not model_period_s > 0:
        raise BenchError(f"model period must be positive, got {model_period_s!r}")
    t_count = count / TCK_HZ / COUNT_PERIODS
    f_mhz = 1e-6 / t_count
    return {
        "code": code,
        "count": count,
        "freq_mhz": f_mhz,
        "freq_err_pct": (f_mhz - target_mhz) / target_mhz * 100,
        "model_freq_mhz": 1e-6 / model_period_s,
        "model_err_pct": (model_period_s - t_count) / t_count * 100,
    }


def icarus(folder, out, sources, defines=()):
    """iverilog -g2012 of the sources into folder/out; a compile error is a BenchError."""
    cmd = ["iverilog", "-g2012", "-o", str(folder / out), *defines, *map(str, sources)]
    r = subprocess.run(cmd, cwd=folder, capture_output=True, text=True)
    if r.returncode != 0:
        raise BenchError(f"iverilog failed in {folder}: {(r.stderr or r.stdout).strip()[:300]}")


def char_key(header, netlist, deck_text):
    """What a characterisation's result depends on, hashed: its deck without the two include lines, the header
    without its comments and without its own .temp and .param vdd (the deck overrides both), the netlist and the
    macro's top level. Two drift points of one corner and sample have the same key."""
    h = hashlib.sha256()
    point = re.compile(r"^\s*(\*|\.temp\b|\.param\s+vdd\s*=)", re.I)
    h.update("".join(l + "\n" for l in Path(header).read_text().splitlines() if not point.match(l)).encode())
    for path in (netlist, ROOT / "spice" / "rowramp.spice"):
        h.update(b"\0" + Path(path).read_bytes())
    skip = (f".include {header}", f".include {netlist}")
    h.update(b"\0" + "".join(l + "\n" for l in deck_text.splitlines() if l.strip() not in skip).encode())
    return h.hexdigest()[:20]


def simulate_once(shared, key, folder, deck_text):
    """The characterisation deck simulated once for all runs of a bench that share its key: the first run to take
    shared/KEY.lock simulates it in shared/KEY; every run (the first too) then copies that folder's files into its
    own folder. A failed simulation is recorded (shared/KEY/failed) so that the runs that wait fail with it."""
    shared.mkdir(parents=True, exist_ok=True)
    src = shared / key
    with open(shared / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not (src / "done").is_file() and not (src / "failed").is_file():
            src.mkdir(exist_ok=True)
            deck = src / "char.sp"
            deck.write_text(deck_text)
            rc = simulate(src, deck)
            try:
                check_run(rc, (src / "run.log").read_text(errors="replace"), src)
            except BenchError as e:
                (src / "failed").write_text(f"{e}\n")
                raise
            (src / "done").write_text(f"{key}\n")
    if (src / "failed").is_file():
        raise BenchError(f"the shared characterisation failed: {(src / 'failed').read_text().strip()}")
    for f in src.iterdir():
        if f.is_file() and f.name != "done":
            shutil.copy2(f, folder / f.name)
    (folder / "shared.txt").write_text(f"simulated once in {src} for every run with key {key}\n")


def characterise(work, header, netlist, shared=None):
    """benches/char.sp at 27 C, 1.20 V in work/char, then the model's parameters; (params file, figures). The draws
    that the deck prints before its first analysis and after its last must be equal (DR28). With shared (a folder
    of the bench's own), runs whose characterisation would be the same simulate it once (simulate_once)."""
    folder = work / "char"
    folder.mkdir(parents=True, exist_ok=True)
    deck_text = build_deck(header, netlist, UNTRIMMED, CHAR_DECK.read_text(), SEARCH_TEMP, SEARCH_VDD)
    if shared is None:
        deck = folder / "char.sp"
        deck.write_text(deck_text)
        rc = simulate(folder, deck)
        check_run(rc, (folder / "run.log").read_text(errors="replace"), folder)
    else:
        simulate_once(Path(shared), char_key(header, netlist, deck_text), folder, deck_text)
    # DR28: the draws printed before the first analysis and after the last must agree
    compare_draws(read_figures(folder / "draws.txt"), read_figures(folder / "draws_end.txt"))
    r = subprocess.run([sys.executable, str(ROOT / "benches" / "model_params.py"), str(folder)],
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise BenchError(f"model parameters not made in {folder}: {r.stderr.strip()}")
    return folder / "model.params", parse_figures(r.stdout)


def model_search(work, params):
    """The trim logic's search against the model (Icarus); its figures (code, count, error, model_period_ns, ...)."""
    folder = work / "search"
    folder.mkdir(parents=True, exist_ok=True)
    icarus(folder, "search.vvp", [SEARCH_TOP, MODEL, RTL])
    r = subprocess.run(["vvp", "-n", "search.vvp", f"+rowramp_params={params}"], cwd=folder,
                       capture_output=True, text=True)
    (folder / "run.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or "FATAL" in r.stdout + r.stderr:
        raise BenchError(f"the model search failed in {folder}; see run.log")
    figs = parse_figures("\n".join(l for l in r.stdout.splitlines() if "$finish" not in l))
    for name in ("code", "count", "error", "model_period_ns"):
        if name not in figs:
            raise BenchError(f"the model search printed no {name} in {folder}")
    if figs["error"] != 0:
        raise BenchError(f"the model search ended in error in {folder} (the model's ramp stopped?)")
    return figs


def transistor_count(work, header, netlist, code, model_period_s):
    """benches/count.sp at the code with the trim logic in d_cosim; (count figures, its draws)."""
    folder = work / "count"
    folder.mkdir(parents=True, exist_ok=True)
    icarus(folder, "count_top.vvp", [COUNT_TOP, RTL], defines=[f"-Pcount_top.CODE_IN={code}"])
    deck_text = build_deck(header, netlist, code, COUNT_DECK.read_text(), SEARCH_TEMP, SEARCH_VDD)
    tstop = COUNT_START_S + COUNT_RUN_PERIODS * model_period_s
    deck_text = deck_text.replace("\n.end\n", f"\n.param tstop={tstop:.6g}\n.end\n")
    deck = folder / "count.sp"
    deck.write_text(deck_text)
    (folder / "count.txt").unlink(missing_ok=True)
    rc = simulate(folder, deck)
    check_run(rc, (folder / "run.log").read_text(errors="replace"), folder)
    result = read_figures(folder / "count.txt")
    for name in ("count", "code", "error"):
        if name not in result:
            raise BenchError(f"count.txt in {folder} has no {name}")
    if result["error"] != 0:
        raise BenchError(f"the trim logic's watchdog ended the count in {folder} (error = 1)")
    if result["code"] != code:
        raise BenchError(f"the count ran at code {result['code']:g}, not {code}")
    return result, read_figures(folder / "draws.txt")


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set (this runs under the sign-off command)")
    return value


def model_table(found):
    """The model's frequency at every code, MHz, from the search's model_period_cK_ns lines."""
    try:
        return [1e3 / found[f"model_period_c{c}_ns"] for c in range(32)]
    except (KeyError, ZeroDivisionError) as e:
        raise BenchError(f"the model search printed no usable period table ({e})") from None


def step_pct(freqs):
    """The largest |f(c+1) - f(c)| over c = 0..30, as a share of f(16), in %."""
    if len(freqs) != 32 or not all(f > 0 for f in freqs):
        raise BenchError("a frequency table of 32 positive values is needed")
    return max(abs(freqs[c + 1] - freqs[c]) for c in range(31)) / freqs[UNTRIMMED] * 100


def run_budget_pct(freqs, code, model_err_pct, count, target_mhz=TARGET_MHZ):
    """(the trimmed error's bound in %, the lower code of its step): half the step of the run's own model table
    between the searched code and its neighbour on the target's side (f(c+1)/f(c) - 1, c the lower of the two;
    the search keeps the nearer code, so it leaves at most half of it), plus the run's |model_err_pct| and one
    count (100 / count %). At an end of the table the one step there is taken."""
    if len(freqs) != 32 or not all(f > 0 for f in freqs):
        raise BenchError("a frequency table of 32 positive values is needed")
    if any(freqs[c + 1] <= freqs[c] for c in range(31)):
        raise BenchError("the frequency table does not rise with the code")
    if code not in range(32):
        raise BenchError(f"code {code!r} is not 0..31")
    if not count > 0:
        raise BenchError(f"count must be positive, got {count!r}")
    if not abs(model_err_pct) < 100:
        raise BenchError(f"model error {model_err_pct!r}% is not usable")
    lo = code - 1 if freqs[code] >= target_mhz else code
    lo = min(max(lo, 0), 30)
    half = (freqs[lo + 1] / freqs[lo] - 1) / 2 * 100
    return half + abs(model_err_pct) + 100.0 / count, lo


def fit_err_pct(char_figs, found):
    """The larger (by magnitude) of the model's period errors at the characterised codes, in %: the model's
    period (the search's table) against the characterisation's measured one (char_period_cK_ns)."""
    errs = []
    for name, value in char_figs.items():
        if name.startswith("char_period_c") and name.endswith("_ns"):
            code = int(name[len("char_period_c"):-len("_ns")])
            errs.append((found[f"model_period_c{code}_ns"] - value) / value * 100)
    if len(errs) != 2:
        raise BenchError(f"{len(errs)} characterised periods, two expected")
    return max(errs, key=abs)


def main(argv):
    if len(argv) != 2 or argv[1] not in ("trim", "drift", "model"):
        print("usage: trim.py trim|drift|model", file=sys.stderr)
        return 2
    try:
        header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
        work = Path(env("SIGNOFF_DIR"))
        for p in (header, netlist):
            if not Path(p).is_file():
                raise BenchError(f"missing {p}")
        # drift: the part is trimmed once at 27 C, 1.20 V and then held at each point, so the points of one
        # corner and sample share one characterisation (in the bench's folder, beside the runs')
        shared = work.parent / "char_shared" if argv[1] == "drift" else None
        params, char_figs = characterise(work, header, netlist, shared)
        found = model_search(work, params)
        code = int(found["code"])
        model_period_s = found["model_period_ns"] * 1e-9
        lines = [f"code = {code}", f"model_search_count = {found['count']:g}",
                 f"model_fit_err_pct = {fit_err_pct(char_figs, found):.4f}"]
        if argv[1] == "model":
            freqs = model_table(found)
            lines += [f"model_freq_mhz = {found['model_freq_mhz']:.6f}",
                      f"model_freq_err_pct = {(found['model_freq_mhz'] - TARGET_MHZ) / TARGET_MHZ * 100:.4f}",
                      f"model_step_pct = {step_pct(freqs):.4f}"]
            lines += [f"model_freq_c{c}_mhz = {f:.6f}" for c, f in enumerate(freqs)]
            lines += [f"{k} = {v:.6g}" for k, v in char_figs.items()
                      if not k.startswith(("char_period", "model_period", "model_fit"))]
        elif argv[1] == "trim":
            result, draws = transistor_count(work, header, netlist, code, model_period_s)
            compare_draws(read_figures(work / "char" / "draws.txt"), draws)
            figs = count_figures(int(result["count"]), code, model_period_s)
            lines += [f"count = {figs['count']}", f"freq_mhz = {figs['freq_mhz']:.6f}",
                      f"freq_err_pct = {figs['freq_err_pct']:.4f}",
                      f"model_freq_mhz = {figs['model_freq_mhz']:.6f}",
                      f"model_err_pct = {figs['model_err_pct']:.4f}", "draws_equal = 1"]
            budget, lo = run_budget_pct(model_table(found), code, figs["model_err_pct"], figs["count"])
            lines += [f"trim_budget_pct = {budget:.4f}", f"trim_budget_step_code = {lo}"]
        else:
            f = run_ramp(work / f"held_code{code}", header, netlist, code)["freq_mhz"]
            lines += [f"model_freq_mhz = {found['model_freq_mhz']:.6f}", f"freq_mhz = {f:.6f}",
                      f"freq_err_pct = {(f - TARGET_MHZ) / TARGET_MHZ * 100:.4f}"]
    except BenchError as e:
        print(f"trim.py: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
