#!/usr/bin/env python3
"""Violations and worst slacks of one stock flow run, read from the flow's own reports."""

import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# OpenSTA gives 1e30 for a check that times no path
NO_PATH = 1e20

ROUTE_METRICS = "5_2_route.json"
CORNER_REPORT = "6_corner_slack.rpt"
DRC_COUNT = "6_drc_count.rpt"

ROUTE_COUNTS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
)

SLACK_LINE = re.compile(r"^(\S+) (\S+) (-?\d+(?:\.\d+)?)$")


class ReportError(Exception):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def route_violations(text):
    """Routing DRC and antenna violations after detailed routing, from the route step's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise ReportError("route metrics are not a table")
    total = 0
    for key in ROUTE_COUNTS:
        if key not in metrics:
            raise ReportError(f"route metrics have no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"route metric {key} is not a count: {value!r}")
        total += value
    return total


def drc_count(text):
    """Rule breaches that the KLayout DRC deck found in the final GDS."""
    words = text.split()
    if len(words) != 1 or not words[0].isdigit():
        raise ReportError(f"DRC count is not one number: {text.strip()[:60]!r}")
    return int(words[0])


def worst_slacks(text):
    """Worst setup and hold slack over the slow and fast corners, in ns."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise ReportError(f"unparsed line {number} of the corner slack report: {line.strip()[:60]!r}")
        corner, check, value = match.group(1), match.group(2), float(match.group(3))
        if corner not in CORNERS or check not in CHECKS:
            raise ReportError(f"unknown corner or check on line {number}: {corner} {check}")
        if (corner, check) in found:
            raise ReportError(f"{corner} {check} is reported twice")
        if abs(value) >= NO_PATH:
            raise ReportError(f"no path is timed for {check} at the {corner} corner")
        found[corner, check] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in found]
    if missing:
        raise ReportError("corner slack report has no " + ", ".join(missing))
    return tuple(min(found[corner, check] for corner in CORNERS) for check in CHECKS)


def figures(logs, reports):
    logs, reports = Path(logs), Path(reports)
    violations = route_violations(read_report(logs / ROUTE_METRICS))
    violations += drc_count(read_report(reports / DRC_COUNT))
    setup, hold = worst_slacks(read_report(reports / CORNER_REPORT))
    return {"violations": violations, "setup_slack_ns": setup, "hold_slack_ns": hold}


def main(argv):
    if len(argv) != 3:
        print("usage: flow_report.py LOG_DIR REPORT_DIR", file=sys.stderr)
        return 2
    try:
        result = figures(argv[1], argv[2])
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    print(f"violations = {result['violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
