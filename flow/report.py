#!/usr/bin/env python3
"""Figures of the logic's flow: violations of the final design and the worst slack over both library corners."""

import argparse
import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
SLACK_LINE = re.compile(r"(setup|hold)_slack_ns_(\w+) = (.*)")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def slacks(text):
    """{(check, corner): slack in ns} from the lines that sta.tcl prints."""
    found = {}
    for line in text.splitlines():
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            continue
        check, corner, value = match.groups()
        try:
            slack = float(value)
        except ValueError:
            raise ReportError(f"unreadable slack: {line.strip()}") from None
        # OpenSTA gives a huge slack when no path is constrained
        if not math.isfinite(slack) or abs(slack) > 1e6:
            raise ReportError(f"no constrained path behind {line.strip()}")
        found[(check, corner)] = slack
    missing = [f"{check}_slack_ns_{corner}" for check in CHECKS for corner in CORNERS if (check, corner) not in found]
    if missing:
        raise ReportError(f"the timing log has no {', '.join(missing)}")
    return found


def route_violations(text):
    """{metric: count} of the detailed router's DRC errors and antenna nets, from its metrics file."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"the routing metrics are not JSON: {error}") from None
    counts = {}
    for key in ROUTE_KEYS:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"the routing metrics have no count {key} (found {value!r})")
        counts[key] = value
    return counts


def drc_items(text):
    """Number of violations in a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"the DRC report is not a report database: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None or root.find("categories") is None:
        raise ReportError("the DRC report has no categories or items section")
    return len(items.findall("item"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sta", required=True, help="log of flow/sta.tcl")
    parser.add_argument("--route", required=True, help="metrics JSON of the detailed routing step")
    parser.add_argument("--drc", required=True, help="KLayout report database of the final GDS")
    args = parser.parse_args(argv)
    try:
        timing = slacks(read_text(args.sta))
        route = route_violations(read_text(args.route))
        drc = drc_items(read_text(args.drc))
    except ReportError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    print(f"route_drc = {route[ROUTE_KEYS[0]]}")
    print(f"antenna_nets = {route[ROUTE_KEYS[1]]}")
    print(f"klayout_drc = {drc}")
    print(f"violations = {sum(route.values()) + drc}")
    for (check, corner), slack in sorted(timing.items()):
        print(f"{check}_slack_ns_{corner} = {slack:.4f}")
    for check in CHECKS:
        print(f"{check}_slack_ns = {min(timing[(check, corner)] for corner in CORNERS):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
