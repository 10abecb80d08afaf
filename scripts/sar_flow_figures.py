#!/usr/bin/env python3
"""SAR flow figures"""

import argparse
import json
import math
import re
import sys

ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
SLACK_LINE = re.compile(r"worst slack (max|min) (\S+)")
UNIT_LINE = re.compile(r"^\s*time (\S+)\s*$", re.M)


class FigureError(Exception):
    pass


def route_violations(path):
    """Routing DRC count plus antenna nets from the flow's detailed-route metrics."""
    with open(path) as file:
        try:
            metrics = json.load(file)
        except json.JSONDecodeError as error:
            raise FigureError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FigureError(f"{path}: not a metrics object")

    total = 0
    for key in ROUTE_KEYS:
        if key not in metrics:
            raise FigureError(f"{path}: no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FigureError(f"{path}: {key} is {value!r}, not a count")
        total += value
    return total


def worst_slack(path):
    """Worst of the setup and hold slack, in ns, from one corner's timing report."""
    with open(path) as file:
        text = file.read()

    # Check the time unit
    units = UNIT_LINE.findall(text)
    if units != ["1ns"]:
        raise FigureError(f"{path}: time unit {units or 'missing'}, expected one 1ns")

    # Read one setup and one hold line
    slack = {}
    for line in text.splitlines():
        if not line.startswith("worst slack"):
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise FigureError(f"{path}: unread line {line.strip()!r}")
        kind, value = match.groups()
        if kind in slack:
            raise FigureError(f"{path}: two '{kind}' slack lines")
        try:
            number = float(value)
        except ValueError:
            raise FigureError(f"{path}: {kind} slack {value!r} is no number") from None
        if not math.isfinite(number) or abs(number) >= 1e29:
            raise FigureError(f"{path}: {kind} slack {value!r}, so nothing was timed")
        slack[kind] = number

    for kind in ("max", "min"):
        if kind not in slack:
            raise FigureError(f"{path}: no '{kind}' slack line")
    return min(slack["max"], slack["min"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the SAR flow's violations and slacks.")
    parser.add_argument("--route", required=True, help="detailed-route metrics JSON")
    parser.add_argument("--slow", required=True, help="timing report with the slow Liberty alone")
    parser.add_argument("--fast", required=True, help="timing report with the fast Liberty alone")
    args = parser.parse_args(argv)

    # Read every figure before printing any
    try:
        figures = [
            ("violations", str(route_violations(args.route))),
            ("slack_slow_ns", f"{worst_slack(args.slow):.4f}"),
            ("slack_fast_ns", f"{worst_slack(args.fast):.4f}"),
        ]
    except (OSError, FigureError) as error:
        print(f"sar_flow_figures: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
