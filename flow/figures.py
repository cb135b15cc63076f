#!/usr/bin/env python3
"""Figures of the sequencer's flow for its command bench, read from the judged timing and the router's report.

Prints setup_slack_ns and hold_slack_ns (the worst over the judged corners), route_violations (the detailed
router's final count) and derate_pct (the derate that every judged corner applied). Exits non-zero when a
report is missing or cannot be read.
"""

import argparse
import json
import math
import sys
from pathlib import Path

TIMING_KEYS = ("setup_slack_ns", "hold_slack_ns", "derate_pct")


class ReportError(Exception):
    pass


def read_timing(path):
    """{key: value} and the corner name from one judged report of flow/judge.tcl."""
    try:
        text = path.read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error
    figures = {}
    corner = None
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == "corner":
            corner = fields[1]
        elif fields and fields[0] in TIMING_KEYS:
            if len(fields) != 2:
                raise ReportError(f"{path}: garbled line: {line}")
            try:
                value = float(fields[1])
            except ValueError:
                raise ReportError(f"{path}: {fields[0]} is not a number: {fields[1]}") from None
            if not math.isfinite(value):
                raise ReportError(f"{path}: {fields[0]} is {fields[1]}, so nothing was timed")
            figures[fields[0]] = value
    missing = [key for key in TIMING_KEYS if key not in figures]
    if corner is None or missing:
        raise ReportError(f"{path}: no {' or '.join(missing or ['corner'])} line")
    return corner, figures


def read_route(drc_path, metrics_path=None):
    """The detailed router's final violation count from its DRC report, checked against its metrics if given."""
    try:
        text = drc_path.read_text()
    except OSError as error:
        raise ReportError(f"cannot read {drc_path}: {error.strerror}") from error
    count = sum(1 for line in text.splitlines() if line.startswith("violation type:"))
    if text.strip() and not count:
        raise ReportError(f"{drc_path}: text but no violation entries")
    if metrics_path is not None:
        try:
            metrics = json.loads(metrics_path.read_text())
            final = int(metrics["detailedroute__route__drc_errors"])
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise ReportError(f"{metrics_path}: no final violation count ({error})") from error
        if final != count:
            raise ReportError(f"{drc_path} lists {count} violations where the router counted {final}")
    return count


def figures(timing_paths, drc_path, metrics_path=None):
    corners = {}
    for path in timing_paths:
        corner, values = read_timing(path)
        if corner in corners:
            raise ReportError(f"{path}: corner {corner} judged twice")
        corners[corner] = values
    if len(corners) < 2:
        raise ReportError("fewer than two judged corners")
    return {
        "setup_slack_ns": min(values["setup_slack_ns"] for values in corners.values()),
        "hold_slack_ns": min(values["hold_slack_ns"] for values in corners.values()),
        "route_violations": read_route(drc_path, metrics_path),
        "derate_pct": min(values["derate_pct"] for values in corners.values()),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--timing", type=Path, action="append", required=True, help="a judged corner's report")
    parser.add_argument("--drc", type=Path, required=True, help="the detailed router's DRC report")
    parser.add_argument("--route-metrics", type=Path, help="the detailed router's metrics (JSON)")
    args = parser.parse_args()
    try:
        result = figures(args.timing, args.drc, args.route_metrics)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"route_violations = {result['route_violations']}")
    print(f"derate_pct = {result['derate_pct']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
