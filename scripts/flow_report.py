#!/usr/bin/env python3
"""Kahlift ctrl flow figures"""

import argparse
import re
import sys
from pathlib import Path

RUN = Path("sky130hd") / "ctrl" / "base"
CORNERS = ("slow", "fast")

ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
DRC_ENTRY = re.compile(r"^violation type:")
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
CHECK_ROW = re.compile(r"^(\S+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)\s*$")
CHECK_KINDS = ("max slew", "max capacitance", "max fanout")


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from error


def route_violations(route_log, drc_report):
    """Return the final detailed-route violation count, checked against the DRC report."""
    counts = [int(match.group(1)) for line in route_log.splitlines() if (match := ROUTE_COUNT.search(line))]
    if not counts:
        raise FlowError("the route log has no violation count")
    if "Number of violations" in route_log and len(counts) != route_log.count("Number of violations"):
        raise FlowError("the route log has a violation count that does not parse")
    entries = sum(1 for line in drc_report.splitlines() if DRC_ENTRY.match(line))
    if entries != counts[-1]:
        raise FlowError(f"the route log ends with {counts[-1]} violations but the DRC report lists {entries}")
    return counts[-1]


def worst_slacks(report, corner):
    """Return the worst setup and hold slack of one corner's timing report, as text."""
    lines = report.splitlines()
    if f"corner {corner}" not in lines:
        raise FlowError(f"the {corner} report does not name its corner")
    if f"end of corner {corner}" not in lines:
        raise FlowError(f"the {corner} report is not complete")
    if any(line.strip() == "No paths found." for line in lines):
        raise FlowError(f"the {corner} report found no paths")

    worst = {"max": None, "min": None}
    path_type = None
    for number, line in enumerate(lines, 1):
        if match := PATH_TYPE.match(line):
            if path_type is not None:
                raise FlowError(f"{corner} report line {number}: a path without a slack")
            path_type = match.group(1)
        elif "slack (" in line:
            match = SLACK.match(line)
            if not match:
                raise FlowError(f"{corner} report line {number}: cannot read '{line.strip()}'")
            if path_type is None:
                raise FlowError(f"{corner} report line {number}: a slack without a path type")
            text, verdict = match.groups()
            if (float(text) < 0) != (verdict == "VIOLATED"):
                raise FlowError(f"{corner} report line {number}: slack {text} marked {verdict}")
            if worst[path_type] is None or float(text) < float(worst[path_type]):
                worst[path_type] = text
            path_type = None
    if path_type is not None:
        raise FlowError(f"the {corner} report ends in a path without a slack")
    for path_type, check in (("max", "setup"), ("min", "hold")):
        if worst[path_type] is None:
            raise FlowError(f"the {corner} report has no {check} path")
    return worst["max"], worst["min"]


def design_rule_violations(report, corner):
    """Return the slew, capacitance and fanout violators of one corner's report, checking each row."""
    lines = report.splitlines()
    if "design rule checks" not in lines or "end of design rule checks" not in lines:
        raise FlowError(f"the {corner} report has no complete design rule checks")
    start = lines.index("design rule checks")
    end = lines.index("end of design rule checks")
    violators = []
    rows = 0
    kind = None
    for number, line in enumerate(lines[start + 1:end], start + 2):
        stripped = line.strip()
        if stripped in CHECK_KINDS:
            kind = stripped
        elif "(MET)" in line or "(VIOLATED)" in line:
            match = CHECK_ROW.match(line)
            if not match or kind is None:
                raise FlowError(f"{corner} report line {number}: cannot read '{stripped}'")
            pin, limit, value, slack, verdict = match.groups()
            if (float(slack) < 0) != (verdict == "VIOLATED"):
                raise FlowError(f"{corner} report line {number}: slack {slack} marked {verdict}")
            rows += 1
            if verdict == "VIOLATED":
                violators.append(f"{kind} on {pin}: {value} against {limit}")
    if rows == 0:
        raise FlowError(f"the {corner} report's design rule checks have no row")
    return violators


def figures(work, netlists=()):
    """Read every figure of a finished flow under its WORK_HOME, checking that each netlist copy is its own."""
    logs = Path(work) / "logs" / RUN
    reports = Path(work) / "reports" / RUN
    results = Path(work) / "results" / RUN
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow did not finish: no {results / name}")

    # Check that the simulated netlist came from this run
    for copy in netlists:
        source = results / Path(copy).name.replace("ctrl_routed", "6_final")
        if read_text(copy) != read_text(source):
            raise FlowError(f"{copy} differs from {source}, so it was not netlisted from this run")

    values = [("route_violations", str(route_violations(
        read_text(logs / "5_2_route.log"), read_text(reports / "5_route_drc.rpt"))))]
    for corner in CORNERS:
        report = read_text(reports / f"corner_{corner}.rpt")
        setup, hold = worst_slacks(report, corner)
        violators = design_rule_violations(report, corner)
        if violators:
            raise FlowError(f"the {corner} corner breaks the Liberty limits: {'; '.join(violators)}")
        values.append((f"setup_slack_{corner}_ns", setup))
        values.append((f"hold_slack_{corner}_ns", hold))
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="the flow's WORK_HOME, for example build/flow")
    parser.add_argument("--netlist", action="append", default=[],
                        help="a copy of 6_final.v or 6_final_pg.v (named ctrl_routed.v, ctrl_routed_pg.v) "
                             "that must equal this run's")
    args = parser.parse_args()

    # Read everything before printing anything
    try:
        values = figures(args.work, args.netlist)
    except FlowError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
