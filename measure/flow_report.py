#!/usr/bin/env python3
# flow_report: violations and worst slack of the controller's flow run
#
# Reads the reports that flow/run_flow.sh leaves in build/flow, or in the
# flow work folder given as the argument, and prints
#
#   route_drc = N      detailed router's violations at its end
#   klayout_drc = N    items of the kit's KLayout DRC on the final GDS
#   antenna = N        nets that break the antenna rule after routing
#   violations = N     the sum of the three
#   slack_ns = X       worst of setup and hold at the slow and fast corners
#
# Any missing report, missing section or line that does not parse stops it
# with exit 1 before a figure is printed.

import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN = "dr_ctrl"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
# a slack this large is the timer's infinity: no path was timed
LARGEST_SLACK_NS = 1000.0

ROUTE_REPORT = "5_route_drc.rpt"
ROUTE_LOG = "5_2_route.log"
DRC_REPORT = "6_drc.lyrdb"
SLACK_REPORT = "6_corner_slack.rpt"

ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (.*?)\.?$")
ROUTER_DONE = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (.*) net violations\.$")


class ReportError(ValueError):
    pass


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from error


def count(text, path, number):
    """A violation count as printed, a whole number of at least 0."""
    if not re.fullmatch(r"\d+", text.strip()):
        raise ReportError(f"{path} line {number}: '{text.strip()}' is not a count")
    return int(text)


def route_report_count(path):
    """Violations listed by the detailed router: one 'violation type:' line
    each, followed by indented detail lines. A clean route leaves it empty."""
    found = 0
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            found += 1
        elif not line[0].isspace():
            raise ReportError(f"{path} line {number}: not a violation entry: {line.strip()}")
    return found


def route_log_counts(path):
    """Router's last violation count, and the last antenna check's nets.

    Both must follow the router's completion line: the flow checks antennas
    once more after the last detailed route."""
    routed_at = None
    counted_at = None
    router = None
    antenna = None
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        line = line.strip()
        if ROUTER_DONE.search(line):
            routed_at = number
            antenna = None
        elif match := ROUTER_COUNT.search(line):
            router = count(match.group(1), path, number)
            counted_at = number
        elif match := ANTENNA_NETS.search(line):
            antenna = count(match.group(1), path, number)
    if router is None:
        raise ReportError(f"{path}: no violation count of the detailed router")
    if routed_at is None or routed_at < counted_at:
        raise ReportError(f"{path}: the last detailed route did not complete")
    if antenna is None:
        raise ReportError(f"{path}: no antenna check after the detailed route")
    return router, antenna


def drc_count(path):
    """Items in the KLayout report database."""
    try:
        root = ElementTree.parse(path).getroot()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from error
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: not a report database: {error}") from error
    if root.tag != "report-database":
        raise ReportError(f"{path}: root is <{root.tag}>, not <report-database>")
    items = root.find("items")
    if items is None:
        raise ReportError(f"{path}: no <items> section")
    return len(items.findall("item"))


def corner_slacks(path):
    """{(corner, check): slack in ns} from lines 'CORNER CHECK SLACK'."""
    slacks = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise ReportError(f"{path} line {number}: expected 'CORNER CHECK SLACK', found: {line.strip()}")
        key = (fields[0], fields[1])
        if key in slacks:
            raise ReportError(f"{path} line {number}: {fields[0]} {fields[1]} given twice")
        try:
            value = float(fields[2])
        except ValueError as error:
            raise ReportError(f"{path} line {number}: '{fields[2]}' is not a number") from error
        if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
            raise ReportError(f"{path} line {number}: {fields[0]} {fields[1]} slack {fields[2]}: no timed path")
        slacks[key] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"{path}: no slack for {', '.join(missing)}")
    return slacks


def report(folder):
    """Figures as (name, value) pairs, in the order printed."""
    reports = folder / "reports" / PLATFORM / DESIGN / "base"
    logs = folder / "logs" / PLATFORM / DESIGN / "base"

    # detailed route, the report and the log agreeing
    listed = route_report_count(reports / ROUTE_REPORT)
    router, antenna = route_log_counts(logs / ROUTE_LOG)
    if listed != router:
        raise ReportError(f"{reports / ROUTE_REPORT} lists {listed} violations, "
                          f"{logs / ROUTE_LOG} counts {router}")

    # KLayout DRC and the slack at each corner
    klayout = drc_count(reports / DRC_REPORT)
    slacks = corner_slacks(reports / SLACK_REPORT)
    worst = min(slacks, key=slacks.get)
    print(f"flow_report: worst slack is {worst[1]} at the {worst[0]} corner", file=sys.stderr)

    return [("route_drc", router), ("klayout_drc", klayout), ("antenna", antenna),
            ("violations", router + klayout + antenna), ("slack_ns", f"{slacks[worst]:.4f}")]


def main(arguments):
    if len(arguments) > 1:
        print("usage: flow_report.py [FLOW_WORK_FOLDER]", file=sys.stderr)
        return 1
    folder = Path(arguments[0]) if arguments else Path("build/flow")
    print(f"flow_report: reading {folder}", file=sys.stderr)
    try:
        figures = report(folder)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
