#!/usr/bin/env python3
"""Reads the kit's antenna deck report on one drawn cell (`make antenna`) and judges it.

    python3 layout/antenna.py REPORT.lyrdb CELL DECK_EXIT_STATUS

Exit 0 and one line "antenna CELL: clean (N rules)" when the report is the antenna deck's on CELL and holds no
violation and the deck exited 0. Exit 1 with one line saying why otherwise: a missing or unreadable report, a report
of another deck or cell, any violation (each rule with its count), or a deck that exited non-zero with nothing in
its report.
"""
import sys
import xml.etree.ElementTree as ET

# a rule that every report of the antenna deck lists (it is how an antenna report is told from another deck's)
ANTENNA_RULE = "Ant.b_Metal1"


def judge(report, cell, deck_rc):
    """(ok, line) for the report at path report, of the deck run on cell that exited with deck_rc."""
    try:
        root = ET.parse(report).getroot()
    except (OSError, ET.ParseError) as e:
        return False, f"antenna {cell}: no readable report ({e}); deck exit {deck_rc}"
    rules = [c.findtext("name") for c in root.iter("category")]
    if root.tag != "report-database" or root.findtext("top-cell") != cell or ANTENNA_RULE not in rules:
        return False, f"antenna {cell}: {report} is not the antenna deck's report on {cell}"
    hits = {}
    for item in root.iter("item"):
        rule = (item.findtext("category") or "?").strip("'")
        hits[rule] = hits.get(rule, 0) + 1
    if hits:
        return False, f"antenna {cell}: FAIL, " + ", ".join(f"{r} x{n}" for r, n in sorted(hits.items()))
    if deck_rc != 0:
        return False, f"antenna {cell}: the deck exited {deck_rc} with an empty report"
    return True, f"antenna {cell}: clean ({len(rules)} rules)"


def main(argv):
    if len(argv) != 4:
        print("usage: antenna.py REPORT CELL DECK_EXIT_STATUS", file=sys.stderr)
        return 2
    try:
        rc = int(argv[3])
    except ValueError:
        print(f"antenna.py: deck exit status {argv[3]!r} is not a number", file=sys.stderr)
        return 1
    ok, line = judge(argv[1], argv[2], rc)
    print(line, file=sys.stdout if ok else sys.stderr)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
