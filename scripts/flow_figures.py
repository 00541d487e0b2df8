#!/usr/bin/env python3
"""The three figures of ctrl's flow, read from the reports that flow/ctrl.sh leaves.

    flow_figures.py --sta slow.rpt fast.rpt --route-log 5_2_route.log \
        --route-metrics 5_2_route.json --drc-report 5_route_drc.rpt

Each --sta report is one corner's OpenSTA run (flow/ctrl/sta_corner.tcl): it holds the lines
'corner = NAME', 'setup_slack_ns = X' and 'hold_slack_ns = X' once each. The worst setup and hold
slack over the corners are printed. route_violations is the count after the last iteration of
detailed routing in the route log; the flow's route metrics and its DRC report must agree with it.

Prints on stdout:
    setup_slack_ns = ...
    hold_slack_ns = ...
    route_violations = ...

A missing file, a missing or repeated line, or a line that can't be read is an error (exit 1, the
reason on stderr); nothing is ever printed as a default.
"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
STA_KEYS = ("corner", "setup_slack_ns", "hold_slack_ns")
# OpenSTA reports an endpoint-less check as an infinite slack (1e30 s); no real slack is this large
LARGEST_SLACK_NS = 1e6
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
METRIC = "detailedroute__route__drc_errors"


class FigureError(Exception):
    pass


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{what} {path} is missing")
    return path.read_text(errors="replace")


def parse_sta(path):
    """{'corner': str, 'setup_slack_ns': float, 'hold_slack_ns': float} of one corner's report."""
    found = {}
    for number, line in enumerate(read_text(path, "STA report").splitlines(), 1):
        key = line.split("=", 1)[0].strip()
        if key not in STA_KEYS:
            continue
        where = f"{path}:{number}"
        if key in found:
            raise FigureError(f"{where}: {key} is given twice")
        if key == "corner":
            match = re.fullmatch(r"corner = (\w+)", line.strip())
            if not match:
                raise FigureError(f"{where}: can't read the corner in '{line.strip()}'")
            found[key] = match.group(1)
            continue
        match = re.fullmatch(rf"{key} = ({NUMBER})", line.strip())
        if not match:
            raise FigureError(f"{where}: can't read a number in '{line.strip()}'")
        value = float(match.group(1))
        if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
            raise FigureError(f"{where}: {key} = {match.group(1)} is no slack of a timed path")
        found[key] = value
    missing = [key for key in STA_KEYS if key not in found]
    if missing:
        raise FigureError(f"{path}: no line {', '.join(missing)}")
    return found


def worst_slacks(paths):
    """(setup, hold, {figure: corner}) with the smallest slack of each kind over the reports."""
    if not paths:
        raise FigureError("no STA report given")
    corners = [parse_sta(path) for path in paths]
    names = [corner["corner"] for corner in corners]
    if len(set(names)) != len(names):
        raise FigureError(f"a corner is reported twice: {', '.join(names)}")
    worst = {}
    where = {}
    for key in ("setup_slack_ns", "hold_slack_ns"):
        corner = min(corners, key=lambda item: item[key])
        worst[key] = corner[key]
        where[key] = corner["corner"]
    return worst["setup_slack_ns"], worst["hold_slack_ns"], where


def route_log_violations(path):
    """The violations after detailed routing's last iteration, from its log."""
    last = None
    done = False
    for number, line in enumerate(read_text(path, "route log").splitlines(), 1):
        if "DRT-0199" in line:
            match = VIOLATIONS.match(line.strip())
            if not match:
                raise FigureError(f"{path}:{number}: can't read the violations in '{line.strip()}'")
            last = int(match.group(1))
            done = False
        elif line.strip() == ROUTE_DONE:
            done = True
    if last is None:
        raise FigureError(f"{path}: no line 'Number of violations' of detailed routing")
    if not done:
        raise FigureError(f"{path}: detailed routing did not complete after its last count")
    return last


def route_metric_violations(path):
    text = read_text(path, "route metrics")
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FigureError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict) or METRIC not in metrics:
        raise FigureError(f"{path}: no {METRIC}")
    value = metrics[METRIC]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FigureError(f"{path}: {METRIC} = {value!r} is no count")
    return value


def drc_report_violations(path):
    """The entries of detailed routing's DRC report; the router leaves it empty when clean."""
    count = 0
    for number, line in enumerate(read_text(path, "DRC report").splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            count += 1
        elif not re.match(r"(srcs:|bbox\s*=|type:|comment:)", stripped):
            raise FigureError(f"{path}:{number}: can't read '{stripped}'")
    return count


def route_violations(log, metrics, drc_report):
    counts = {
        "route log": route_log_violations(log),
        "route metrics": route_metric_violations(metrics),
        "DRC report": drc_report_violations(drc_report),
    }
    if len(set(counts.values())) != 1:
        told = ", ".join(f"{name} {count}" for name, count in counts.items())
        raise FigureError(f"the route's violation counts disagree: {told}")
    return counts["route log"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--sta", nargs="+", required=True, help="one OpenSTA report per corner")
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--route-metrics", required=True)
    parser.add_argument("--drc-report", required=True)
    args = parser.parse_args(argv)
    try:
        setup, hold, where = worst_slacks(args.sta)
        violations = route_violations(args.route_log, args.route_metrics, args.drc_report)
    except FigureError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print(f"flow_figures: worst setup at {where['setup_slack_ns']}, worst hold at {where['hold_slack_ns']}",
          file=sys.stderr)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
