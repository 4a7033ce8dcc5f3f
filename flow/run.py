#!/usr/bin/env python3
"""rowramp_trim (rtl/rowramp_trim.sv) through the stock ORFS flow on ihp-sg13g2, and its routed timing.

From the project's root: python3 flow/run.py. Runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk finish`
with its work under build/flow/ (emptied first, so that no figure comes from an earlier run), then times the routed
design (6_final.odb with the flow's extraction 6_final.spef) in openroad one corner at a time, that corner's Liberty
alone loaded, with flow/constraint.sdc and its 5% derate. Prints on stdout:
    setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns  (recovery and removal included)
    route_violations     (the detailed router's count after its last iteration, from its log)
and exits 1 with one line on stderr if the flow fails, a report is missing or a figure can't be read.
The logs (flow.log, sta_slow.rpt, sta_fast.rpt) go to $SIGNOFF_DIR when it is set, else to build/flow/.
The RC is the flow's one extraction (OpenRCX, the platform's nominal rules) at both corners.
"""
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
CORNERS = ("slow", "fast")
FLOW_MINUTES = 30      # the flow takes about 3 minutes on 2 cores; stop a hung step before the bench's own time-out
STA_MINUTES = 5

# One corner's timing. The report names its corner and the Liberty it loaded, so that the parser can tell the two
# corners apart; check_setup's findings (unclocked or unconstrained items) stand between markers.
STA_TCL = """\
read_db {odb}
read_liberty {lib}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
puts "corner: {corner}"
foreach lib [get_libs *] {{ puts "liberty: [get_full_name $lib]" }}
puts "design: {odb}"
puts "parasitics: {spef}"
report_parasitic_annotation -report_unannotated
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class FlowError(Exception):
    pass


def read_report(path):
    """The text of a report or log; a missing or empty one is an error."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise FlowError(f"empty report {path}")
    return text


def _finite(value, what):
    try:
        x = float(value)
    except ValueError:
        raise FlowError(f"{what}: can't read {value!r}") from None
    if not math.isfinite(x):   # INF: nothing constrained
        raise FlowError(f"{what}: {value} (no constrained path)")
    return x


def read_slacks(text, corner):
    """(setup, hold) worst slack in ns from one corner's report of STA_TCL: 'worst slack max' is setup and recovery,
    'worst slack min' hold and removal. The report must be that corner's, with that corner's Liberty alone."""
    if "[ERROR" in text:
        raise FlowError(f"{corner} timing: {next(l for l in text.splitlines() if '[ERROR' in l).strip()}")
    named = re.findall(r"^corner: (\S+)\s*$", text, re.M)
    if named != [corner]:
        raise FlowError(f"timing report names corner {named or 'none'}, expected {corner}")
    libs = re.findall(r"^liberty: (\S+)\s*$", text, re.M)
    if len(libs) != 1 or f"_{corner}_" not in libs[0]:
        raise FlowError(f"{corner} timing report loaded Liberty {libs or 'none'}, not one {corner} view")
    setup_check = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.M | re.S)
    if setup_check is None:
        raise FlowError(f"{corner} timing report has no check_setup section")
    if setup_check.group(1).strip():
        raise FlowError(f"{corner} timing: check_setup: {setup_check.group(1).strip().splitlines()[0]}")
    slack = {}
    for line in text.splitlines():
        if line.startswith("worst slack"):
            m = re.fullmatch(r"worst slack (max|min) (\S+)\s*", line)
            if m is None:
                raise FlowError(f"{corner} timing: can't read {line!r}")
            if m.group(1) in slack:
                raise FlowError(f"{corner} timing: two 'worst slack {m.group(1)}' lines")
            slack[m.group(1)] = _finite(m.group(2), f"{corner} worst slack {m.group(1)}")
    for kind in ("max", "min"):
        if kind not in slack:
            raise FlowError(f"{corner} timing report has no 'worst slack {kind}'")
    return slack["max"], slack["min"]


def read_route_violations(text):
    """DRC violations left by the detailed router: its count after the last iteration (DRT-0199), which must be
    followed by the router's post-processing (DRT-0180), or the run stopped inside routing."""
    if "[ERROR" in text:
        raise FlowError(f"detailed routing: {next(l for l in text.splitlines() if '[ERROR' in l).strip()}")
    count, end = None, None
    for i, line in enumerate(text.splitlines()):
        if "Number of violations" in line:
            m = re.fullmatch(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*", line)
            if m is None:
                raise FlowError(f"detailed routing: can't read {line.strip()!r}")
            count, end = int(m.group(1)), None
        elif line.startswith("[INFO DRT-0180] Post processing.") and count is not None:
            end = i
    if count is None:
        raise FlowError("detailed routing log has no violation count")
    if end is None:
        raise FlowError("detailed routing log stops before the router's post-processing")
    return count


def _make_vars(env, names):
    """Values of the flow's own variables (print-NAME), so that the timing below reads what the flow used."""
    out = subprocess.run(["make", "-s", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
                          f"WORK_HOME={WORK}"] + [f"print-{n}" for n in names],
                         cwd=WORK, env=env, capture_output=True, text=True, timeout=120)
    found = dict(re.findall(r"^(\w+): (.*)$", out.stdout, re.M))
    for n in names:
        if out.returncode != 0 or not found.get(n, "").strip():
            raise FlowError(f"the flow's {n} can't be read (make print-{n}: exit {out.returncode})")
    return {n: found[n].strip() for n in names}


def run():
    env = dict(os.environ, FLOW_HOME=os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool {tool}")
    for f in (Path(env["FLOW_HOME"]) / "Makefile", ROOT / "rtl" / "rowramp_trim.sv", CONFIG):
        if not f.is_file():
            raise FlowError(f"missing {f}")
    logs = Path(os.environ["SIGNOFF_DIR"]).resolve() if os.environ.get("SIGNOFF_DIR") else WORK
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    logs.mkdir(parents=True, exist_ok=True)

    t0 = time.monotonic()
    with open(logs / "flow.log", "w") as log:
        try:
            rc = subprocess.run(["make", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
                                 f"WORK_HOME={WORK}", "finish"], cwd=WORK, env=env, stdout=log,
                                stderr=subprocess.STDOUT, timeout=FLOW_MINUTES * 60).returncode
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow did not finish in {FLOW_MINUTES} minutes (log {logs / 'flow.log'})") from None
        log.write(f"\nflow/run.py: the flow took {time.monotonic() - t0:.0f} s, exit {rc}\n")
    if rc != 0:
        raise FlowError(f"the flow failed, exit {rc} (log {logs / 'flow.log'})")

    v = _make_vars(env, ["RESULTS_DIR", "LOG_DIR", "SDC_FILE", "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    results = Path(v["RESULTS_DIR"])
    for f in ("6_final.odb", "6_final.spef"):
        if not (results / f).is_file() or (results / f).stat().st_size == 0:
            raise FlowError(f"missing or empty {results / f}")
    figures = {}
    for corner in CORNERS:
        libs = v[f"{corner.upper()}_LIB_FILES"].split()
        if len(libs) != 1:
            raise FlowError(f"{corner}: expected one Liberty file, the flow has {libs}")
        tcl = WORK / f"sta_{corner}.tcl"
        tcl.write_text(STA_TCL.format(odb=results / "6_final.odb", spef=results / "6_final.spef", lib=libs[0],
                                      sdc=v["SDC_FILE"], corner=corner))
        rpt = logs / f"sta_{corner}.rpt"
        with open(rpt, "w") as out:
            try:
                rc = subprocess.run(["openroad", "-no_init", "-exit", "-threads", "2", str(tcl)], cwd=WORK, env=env,
                                    stdout=out, stderr=subprocess.STDOUT, timeout=STA_MINUTES * 60).returncode
            except subprocess.TimeoutExpired:
                raise FlowError(f"{corner} timing did not finish in {STA_MINUTES} minutes") from None
        if rc != 0:
            raise FlowError(f"{corner} timing failed, exit {rc} (report {rpt})")
        setup, hold = read_slacks(read_report(rpt), corner)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    figures["route_violations"] = read_route_violations(read_report(Path(v["LOG_DIR"]) / "5_2_route.log"))
    return figures


def main():
    try:
        figures = run()
    except (FlowError, OSError, subprocess.SubprocessError) as e:
        print(f"flow: {e}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
