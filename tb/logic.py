#!/usr/bin/env python3
"""Trim logic benches of rowramp (sign-off command benches): compile with Icarus, run, read the log.

    python3 tb/logic.py            both, printing failures = N and unknown_outputs = N
    python3 tb/logic.py bench      the self-checking bench around the model (tb/rowramp_logic_tb.sv): failures = N
    python3 tb/logic.py reset      the reset test (tb/rowramp_trim_reset_tb.sv): unknown_outputs = N

Options: --rtl, --model, --params (default rtl/rowramp_trim.sv, model/rowramp_model.sv and
tests/cases/model/typ.params, relative to the project root) and --timeout (seconds for each simulation).
Work files and logs go to $SIGNOFF_DIR, or build/logic when it is unset.

A run that cannot be judged prints no figure and exits 1, with one line on stderr: a missing tool or file, a
compile error, a simulation that exits non-zero, times out or stops before its end marker, a summary that disagrees
with the checks above it, a check line that cannot be read, or a case of the list below that did not run.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

BENCH_TOP = "rowramp_logic_tb"
RESET_TOP = "rowramp_trim_reset_tb"

# every case of the bench, in its order; one that did not print its CASE line (or made no check) fails the run
BENCH_CASES = (
    "reset_values", "powerup", "first_edge_late", "nvm_clock_stopped", "measure",
    "search_code_0", "search_code_1", "search_code_2", "search_code_16", "search_code_29", "search_code_30",
    "search_code_31", "out_of_range_fast", "out_of_range_slow", "reset_mid_search", "start_while_busy",
    "ramp_stops_search", "ramp_stops_measure", "test_mode_switch", "tie_keeps_lower_r0", "tie_keeps_lower_r10",
    "nearer_upper_r10", "tie_keeps_lower_r11", "nearer_upper_r11",
    "ignored_test_mode_low", "count_saturates", "trim_unknown", "iref_zero", "vref_zero",
    "direct_iref_zero_search", "direct_vref_zero_count", "direct_trim_unknown",
)
RESET_CHECKS = (
    "stopped_reset_test_mode_high", "stopped_reset_test_mode_low", "stopped_reset_nvm_changed",
    "stopped_reset_inputs_unknown", "stopped_released", "running_reset_at_once", "running_reset_3_cycles",
    "running_reset_test_mode_low", "running_released", "search_reset_running", "search_reset_then_stopped",
    "search_released_stopped", "measure_stopped_then_reset", "measure_stopped_reset_test_mode_low",
    "measure_released_stopped",
)

# lines that void a simulation whatever else it printed (Icarus: "FATAL: ...", "ERROR: ...", "... error: ...")
VOID = re.compile(r"^(FATAL|ERROR)\b|\berror:|\bfatal\b|segmentation fault|core dumped", re.I)
CHECK_LINE = re.compile(r"^(PASS|FAIL) ([A-Za-z0-9_]+): (\S.*)$")
CASE_LINE = re.compile(r"^CASE ([A-Za-z0-9_]+)$")
FAILED_CASE_LINE = re.compile(r"^failed case: ([A-Za-z0-9_]+)$")
RESET_LINE = re.compile(r"^CHECK ([A-Za-z0-9_]+): unknown (\d+) of 23\b")


class LogError(Exception):
    """A log that cannot be judged."""


def _summary(lines, name):
    """The one 'name = N' line (N a non-negative integer), which must come just before the end marker."""
    hits = [i for i, ln in enumerate(lines) if ln.split("=")[0].strip() == name and "=" in ln]
    if len(hits) != 1:
        raise LogError(f"{len(hits)} '{name} = N' lines, expected one")
    m = re.fullmatch(rf"{name} = (\d+)", lines[hits[0]].strip())
    if not m:
        raise LogError(f"unreadable summary line: {lines[hits[0]].strip()!r}")
    return hits[0], int(m.group(1))


def _common(text, top):
    """Lines of a finished, unvoided log: the end marker is the last line; nothing voids it."""
    if text is None or not text.strip():
        raise LogError("empty or missing log")
    lines = [ln.rstrip("\r") for ln in text.splitlines()]
    for ln in lines:
        if VOID.search(ln):
            raise LogError(f"simulation failed: {ln.strip()}")
    body = [ln for ln in lines if ln.strip()]
    # Icarus adds its "$finish called at ..." after the marker
    while body and "$finish called" in body[-1]:
        body.pop()
    if not body or body[-1].strip() != f"END {top}":
        raise LogError(f"no end marker 'END {top}' at the end: the run stopped early")
    if sum(1 for ln in body if ln.strip() == f"END {top}") != 1:
        raise LogError("more than one end marker")
    return body


def parse_bench_log(text, cases=BENCH_CASES):
    """(failures, failed case names, FAIL lines) from the bench's log; LogError when it cannot be judged."""
    body = _common(text, BENCH_TOP)
    idx, failures = _summary(body, "failures")
    if idx != len(body) - 2:
        raise LogError("the failures line is not the last before the end marker")
    seen, checks_by_case, fails, fail_lines, listed = [], {}, [], [], []
    current = None
    for ln in body[:idx]:
        s = ln.strip()
        m = CASE_LINE.match(s)
        if m:
            current = m.group(1)
            seen.append(current)
            checks_by_case[current] = 0
            continue
        if s.startswith(("PASS", "FAIL")):
            m = CHECK_LINE.match(s)
            if not m:
                raise LogError(f"unreadable check line: {s!r}")
            if m.group(2) != current:
                raise LogError(f"check of case {m.group(2)} outside its case ({current})")
            checks_by_case[current] += 1
            if m.group(1) == "FAIL":
                fail_lines.append(s)
                if not fails or fails[-1] != current:
                    fails.append(current)
            continue
        m = FAILED_CASE_LINE.match(s)
        if m:
            listed.append(m.group(1))
        elif s.startswith("failed case"):
            raise LogError(f"unreadable line: {s!r}")
    if tuple(seen) != tuple(cases):
        missing = [c for c in cases if c not in seen]
        extra = [c for c in seen if c not in cases]
        raise LogError(f"cases run differ from the list (missing {missing}, unexpected {extra}, order {seen})")
    empty = [c for c, n in checks_by_case.items() if n == 0]
    if empty:
        raise LogError(f"cases without a check: {empty}")
    if failures != len(fail_lines):
        raise LogError(f"summary says {failures} failures, the log has {len(fail_lines)} FAIL lines")
    if listed != fails:
        raise LogError(f"failed cases listed {listed}, FAIL lines in {fails}")
    return failures, fails, fail_lines


def parse_reset_log(text, checks=RESET_CHECKS):
    """(unknown bits in total, {label: unknown bits}) from the reset test's log; LogError when it cannot be judged."""
    body = _common(text, RESET_TOP)
    idx, total = _summary(body, "unknown_outputs")
    if idx != len(body) - 2:
        raise LogError("the unknown_outputs line is not the last before the end marker")
    found = {}
    for ln in body[:idx]:
        s = ln.strip()
        if s.startswith("CHECK"):
            m = RESET_LINE.match(s)
            if not m:
                raise LogError(f"unreadable check line: {s!r}")
            if m.group(1) in found:
                raise LogError(f"check {m.group(1)} twice")
            n = int(m.group(2))
            if n > 23:
                raise LogError(f"more than 23 unknown bits in {s!r}")
            found[m.group(1)] = n
    if tuple(found) != tuple(checks):
        raise LogError(f"checks run differ from the list: {list(found)}")
    if sum(found.values()) != total:
        raise LogError(f"summary says {total} unknown bits, the checks add up to {sum(found.values())}")
    return total, found


def simulate(top, sources, out_dir, plusargs, timeout):
    """Compile and run one top; returns the log's text. Raises LogError on a tool, compile or run failure."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogError(f"missing tool: {tool}")
    for src in sources:
        if not Path(src).is_file():
            raise LogError(f"missing file: {src}")
    out_dir.mkdir(parents=True, exist_ok=True)
    vvp = out_dir / f"{top}.vvp"
    log = out_dir / f"{top}.log"
    for stale in (vvp, log):
        if stale.exists():
            stale.unlink()
    # the RTL carries no `timescale (it has no delays): a default for it, as the benches use
    cmdfile = out_dir / f"{top}.cf"
    cmdfile.write_text("+timescale+1ns/1fs\n")
    comp = subprocess.run(["iverilog", "-g2012", "-c", str(cmdfile), "-s", top, "-o", str(vvp)]
                          + [str(s) for s in sources], capture_output=True, text=True)
    (out_dir / f"{top}.compile.log").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0 or not vvp.is_file():
        first = (comp.stderr or comp.stdout).strip().splitlines()[:1]
        raise LogError(f"compile failed (iverilog exit {comp.returncode}): {first[0] if first else ''}")
    try:
        with open(log, "w") as fh:
            run = subprocess.run(["vvp", "-n", str(vvp)] + plusargs, stdout=fh, stderr=subprocess.STDOUT,
                                 timeout=timeout, cwd=ROOT)
    except subprocess.TimeoutExpired:
        raise LogError(f"{top}: time-out after {timeout} s") from None
    text = log.read_text(errors="replace")
    if run.returncode != 0:
        raise LogError(f"{top}: vvp exit {run.returncode} (log {log})")
    return text


def main(argv):
    ap = argparse.ArgumentParser(prog="logic.py", description="rowramp_trim benches (Icarus)")
    ap.add_argument("what", nargs="?", default="all", choices=("all", "bench", "reset"))
    ap.add_argument("--rtl", default="rtl/rowramp_trim.sv")
    ap.add_argument("--model", default="model/rowramp_model.sv")
    ap.add_argument("--params", default="tests/cases/model/typ.params")
    ap.add_argument("--timeout", type=float, default=1200.0)
    args = ap.parse_args(argv[1:])

    def at_root(p):
        return Path(p) if os.path.isabs(p) else ROOT / p

    out_dir = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
    out_dir = out_dir.resolve()
    rtl, model, params = at_root(args.rtl), at_root(args.model), at_root(args.params)
    status = 0
    if args.what in ("all", "bench"):
        try:
            if not params.is_file():
                raise LogError(f"missing file: {params}")
            text = simulate(BENCH_TOP, [rtl, model, ROOT / "tb" / f"{BENCH_TOP}.sv"], out_dir,
                            [f"+rowramp_params={params}"], args.timeout)
            failures, fails, fail_lines = parse_bench_log(text)
            for ln in fail_lines:
                print(ln.replace("=", ":"))   # a FAIL line must not read as a figure
            for name in fails:
                print(f"failed case: {name}")
            print(f"failures = {failures}")
        except LogError as e:
            print(f"logic bench: {e}", file=sys.stderr)
            status = 1
    if args.what in ("all", "reset"):
        try:
            text = simulate(RESET_TOP, [rtl, ROOT / "tb" / f"{RESET_TOP}.sv"], out_dir, [], args.timeout)
            total, found = parse_reset_log(text)
            for label, n in found.items():
                if n:
                    print(f"unknown after reset: {label}: {n} bits")
            print(f"unknown_outputs = {total}")
        except LogError as e:
            print(f"logic reset: {e}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
