#!/usr/bin/env python3
"""Route violations and worst slack at each corner from the stock flow's reports.

    figures.py ROUTE_JSON SLACK_REPORT

ROUTE_JSON is the detailed router's metrics file (5_2_route.json). SLACK_REPORT holds the
output of flow/slack.tcl, a section headed `== CORNER max` or `== CORNER min` for each
corner, with report_checks paths under it. A corner's slack is the worst over its setup and
hold sections and over every path group in them.
"""

import json
import re
import sys

CORNERS = ("slow", "fast")
HEADING = re.compile(r"^== (\w+) (max|min)\s*$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")


class FigureError(Exception):
    pass


def route_violations(path):
    try:
        with open(path) as file:
            metrics = json.load(file)
    except (OSError, ValueError) as error:
        raise FigureError(f"{path}: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FigureError(f"{path}: no count of detailed routing violations")
    return count


def slacks(path):
    """Worst slack in ns of each corner over its max and min sections."""
    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except OSError as error:
        raise FigureError(f"{path}: {error}") from None
    sections, current = {}, None
    for line in lines:
        heading = HEADING.match(line)
        if heading:
            current = (heading[1], heading[2])
            if current in sections:
                raise FigureError(f"{path}: the section {current[0]} {current[1]} appears twice")
            sections[current] = []
            continue
        slack = SLACK.match(line)
        if slack:
            if current is None:
                raise FigureError(f"{path}: a slack before any section")
            sections[current].append(float(slack[1]))
    worst = {}
    for corner in CORNERS:
        for delay in ("max", "min"):
            found = sections.get((corner, delay))
            if not found:
                raise FigureError(f"{path}: no {delay} paths at the {corner} corner")
            worst[corner] = min(worst.get(corner, found[0]), *found)
    return worst


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: figures.py ROUTE_JSON SLACK_REPORT", file=sys.stderr)
        return 2
    try:
        violations = route_violations(argv[0])
        worst = slacks(argv[1])
    except FigureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"{corner}_slack_ns = {worst[corner]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
