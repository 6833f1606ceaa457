#!/usr/bin/env python3
"""Figures of the sequencer's flow: routed DRC and antenna counts, area, cells, slack at each corner, and the reset test on the routed netlist."""

import argparse
import json
import math
import os
import re
import sys

CORNERS = ("slow", "fast")
PLATFORM_PATH = os.path.join("sky130hd", "boa_seq", "base")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FigureError(Exception):
    pass


def read_text(path):
    if not os.path.isfile(path):
        raise FigureError("%s is missing" % path)
    with open(path) as handle:
        return handle.read()


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FigureError("%s is not JSON: %s" % (path, error))
    if not isinstance(metrics, dict):
        raise FigureError("%s holds no metrics" % path)
    return metrics


def count_metric(metrics, key):
    """Return a whole, non-negative count from the flow's metrics."""
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FigureError("metric %s is missing or not a count: %r" % (key, value))
    return value


def size_metric(metrics, key):
    """Return a positive, finite size from the flow's metrics."""
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise FigureError("metric %s is missing or not a size: %r" % (key, value))
    return float(value)


def route_violations(log, metrics, report):
    """Return the detailed router's final DRC count and the antenna count.

    The log's last count, the metrics and the DRC report must agree: the report
    is empty exactly when no violation is left.
    """
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise FigureError("the route log does not show detailed routing complete")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FigureError("the route log holds no violation count")
    drc = int(counts[-1])
    if count_metric(metrics, "detailedroute__route__drc_errors") != drc:
        raise FigureError("the route log's last count %d and the metrics disagree" % drc)
    if (drc == 0) != (report.strip() == ""):
        raise FigureError("the DRC report does not match the count of %d" % drc)
    antenna = count_metric(metrics, "detailedroute__antenna__violating__nets")
    return drc, antenna


def corner_slack(log, corner):
    """Return the worst setup and hold slack of one corner's STA log, in ns."""
    if re.search(r"^Error", log, re.MULTILINE):
        raise FigureError("the %s STA log holds an error" % corner)
    corners = re.findall(r"^sta: corner (\S+)$", log, re.MULTILINE)
    if corners != [corner]:
        raise FigureError("the STA log names corner %s, not %s" % (corners, corner))
    slack = {}
    for kind in ("max", "min"):
        lines = re.findall(r"^worst slack %s (.*)$" % kind, log, re.MULTILINE)
        if len(lines) != 1:
            raise FigureError("the %s STA log holds %d worst %s slack lines" % (corner, len(lines), kind))
        text = lines[0].strip()
        if not re.fullmatch(NUMBER, text):
            raise FigureError("the %s worst %s slack is not a number: %r" % (corner, kind, text))
        slack[kind] = float(text)
    return slack["max"], slack["min"]


def test_failures(log):
    """Return the failure count that a bench prints as its last line."""
    lines = log.strip().splitlines()
    counts = [line for line in lines if line.startswith("failures")]
    if len(counts) != 1 or not lines or lines[-1] != counts[0]:
        raise FigureError("the test log does not end with its one failure count")
    match = re.fullmatch(r"failures = (\d+)", counts[0])
    if not match:
        raise FigureError("the failure count is not a count: %r" % counts[0])
    return int(match.group(1))


def figures(work):
    """Return every figure of one flow run as (name, text) pairs."""
    logs = os.path.join(work, "logs", PLATFORM_PATH)
    reports = os.path.join(work, "reports", PLATFORM_PATH)

    # routed design
    drc, antenna = route_violations(read_text(os.path.join(logs, "5_2_route.log")),
                                    read_metrics(os.path.join(logs, "5_2_route.json")),
                                    read_text(os.path.join(reports, "5_route_drc.rpt")))
    finish = read_metrics(os.path.join(logs, "6_report.json"))
    lines = [("violations", "%d" % drc), ("antenna_violations", "%d" % antenna),
             ("area_um2", "%.1f" % size_metric(finish, "finish__design__instance__area__stdcell")),
             ("cells", "%d" % count_metric(finish, "finish__design__instance__count__stdcell"))]

    # reset test on the routed netlist
    lines.append(("gate_reset_failures", "%d" % test_failures(read_text(os.path.join(work, "gate_reset.log")))))

    # slack at each corner
    for corner in CORNERS:
        setup, hold = corner_slack(read_text(os.path.join(work, "sta_%s.log" % corner)), corner)
        lines += [("setup_slack_%s_ns" % corner, "%.4f" % setup), ("hold_slack_%s_ns" % corner, "%.4f" % hold)]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="the flow's work folder (build/flow)")
    args = parser.parse_args()
    try:
        lines = figures(args.work)
    except FigureError as error:
        sys.exit("flow_figures: %s" % error)
    print("\n".join("%s = %s" % line for line in lines))


if __name__ == "__main__":
    main()
