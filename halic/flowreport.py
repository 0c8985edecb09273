"""Worst slack and route violations from the OpenROAD flow's own reports of halic_tmc."""

import argparse
import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}
ROUTE_METRIC = "detailedroute__route__drc_errors"

HEADING = re.compile(r"^(\w+) (setup|hold) report_checks -path_delay (max|min)\s*$")
RULE = re.compile(r"^[=-]{20,}\s*$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (\w+)\s*$")
CORNER = re.compile(r"^Corner: (\w+)\s*$")


class FlowReportError(ValueError):
    pass


def sections(text):
    """Body lines of each section, keyed by (corner, check)."""
    found = {}
    key = None
    for line in text.splitlines():
        heading = HEADING.match(line)
        if heading:
            corner, check, delay = heading.groups()
            if CHECKS[check] != delay:
                raise FlowReportError(f"{corner} {check} section reports -path_delay {delay}")
            key = (corner, check)
            if key in found:
                raise FlowReportError(f"two {corner} {check} sections")
            found[key] = []
        elif key is not None and not RULE.match(line):
            found[key].append(line)
    return found


def section_slack(lines, corner, check):
    """Least slack of one section, whose every path must be of its own corner and check."""
    slacks = []
    path_types = []
    path_corners = []
    for line in lines:
        for pattern, into in ((SLACK, slacks), (PATH_TYPE, path_types), (CORNER, path_corners)):
            match = pattern.match(line)
            if match:
                into.append(match.groups())
    if not slacks:
        raise FlowReportError(f"no slack in the {corner} {check} section")
    if len(path_types) != len(slacks) or len(path_corners) != len(slacks):
        raise FlowReportError(f"the {corner} {check} section has {len(slacks)} slacks for "
                              f"{len(path_types)} path types and {len(path_corners)} corners")
    for (path_type,), (path_corner,) in zip(path_types, path_corners):
        if path_type != CHECKS[check]:
            raise FlowReportError(f"a {path_type} path in the {corner} {check} section")
        if path_corner != corner:
            raise FlowReportError(f"a path of corner {path_corner} in the {corner} section")
    values = []
    for number, verdict in slacks:
        value = float(number)
        if (value < 0) != (verdict == "VIOLATED"):
            raise FlowReportError(f"slack {number} marked {verdict} in the {corner} {check} section")
        values.append(value)
    return min(values)


def worst_slacks(text, corners=CORNERS):
    """Worst setup and hold slack in ns over the given corners of a corner report."""
    found = sections(text)
    worst = {}
    for check in CHECKS:
        values = []
        for corner in corners:
            if (corner, check) not in found:
                raise FlowReportError(f"no {corner} {check} section")
            values.append(section_slack(found[(corner, check)], corner, check))
        worst[check] = min(values)
    return worst


def route_violations(text):
    """Violations left by the detailed router, from its metrics file."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise FlowReportError(f"route metrics have no {ROUTE_METRIC}")
    value = metrics[ROUTE_METRIC]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowReportError(f"{ROUTE_METRIC} is {value!r}, not a count")
    return value


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error.strerror}") from None


def figures(work, platform="ihp-sg13g2", design="halic_tmc", variant="base"):
    work = Path(work)
    slacks = worst_slacks(read(work / "reports" / platform / design / variant / "6_corners.rpt"))
    violations = route_violations(read(work / "logs" / platform / design / variant / "5_2_route.json"))
    return {
        "setup_slack_ns": slacks["setup"],
        "hold_slack_ns": slacks["hold"],
        "route_violations": violations,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="worst slack and route violations of a flow run")
    parser.add_argument("work", nargs="?", default="build/flow", help="the flow's WORK_HOME")
    parser.add_argument("--platform", default="ihp-sg13g2")
    parser.add_argument("--design", default="halic_tmc")
    parser.add_argument("--variant", default="base")
    args = parser.parse_args(argv)
    try:
        results = figures(args.work, args.platform, args.design, args.variant)
    except FlowReportError as error:
        print(f"flowreport: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {results['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {results['hold_slack_ns']:.4f}")
    print(f"route_violations = {results['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
