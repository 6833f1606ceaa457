#!/usr/bin/env python3
"""Cases for the sequencer flow's figures and its cell black boxes."""

import json
import os
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "flow"))

import cell_stubs  # noqa: E402
import flow_figures  # noqa: E402
from case_count import Cases  # noqa: E402

CASES = Cases("test_flow_figures")
check = CASES.check

ROUTE_LOG = """detailed_route -output_drc 5_route_drc.rpt
    Completing 20% with 12 violations.
[INFO DRT-0199]   Number of violations = {first}.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

DRC_REPORT = "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"

STA_LOG = """Found 6 unannotated drivers.
Startpoint: CH[0]$_DFFE_PN0P_ (rising edge-triggered flip-flop clocked by clock)
                              1597.4390   slack (MET)
sta: corner {corner}
sta: setup
worst slack max {setup}
sta: hold
worst slack min {hold}
"""

GATE_LOG = """tb_seq_reset: reset with EN unknown
tb_seq_reset: FAIL at 0.321 us, reset asserted: SEL xxxx CH xx SAMPLE x, expected 0000 00 0
tb_seq_reset: 382 checks
failures = {failures}
"""

LIBRARY = """* two cells, one with a continued card
.subckt lib__and2_1 A B VGND VNB VPB VPWR X
X0 VGND A n1 VNB nfet w=1 l=1
.ends
.subckt lib__dfbb_1 CLK D RESET_B VGND VNB VPB VPWR Q
+ Q_N
.ends
.subckt lib__inv_1 A VGND VNB VPB VPWR Y wmult=2
.ends
"""


def fails(function, *args):
    """Return True if the call stops with a figure error or a value error."""
    try:
        function(*args)
    except (flow_figures.FigureError, ValueError):
        return True
    return False


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def make_run(work, first=5, last=0, drc_metric=0, report="", antenna=0, slow=("1597.1182", "0.6633"),
             fast=("12.5", "-0.0500"), gate_failures="3"):
    """Write a complete flow folder with the given reports."""
    logs = os.path.join(work, "logs", flow_figures.PLATFORM_PATH)
    reports = os.path.join(work, "reports", flow_figures.PLATFORM_PATH)
    write(os.path.join(logs, "5_2_route.log"), ROUTE_LOG.format(first=first, last=last))
    write(os.path.join(logs, "5_2_route.json"), json.dumps({
        "detailedroute__route__drc_errors": drc_metric, "detailedroute__antenna__violating__nets": antenna}))
    write(os.path.join(reports, "5_route_drc.rpt"), report)
    write(os.path.join(logs, "6_report.json"), json.dumps({
        "finish__design__instance__area__stdcell": 599.325, "finish__design__instance__count__stdcell": 59}))
    write(os.path.join(work, "sta_slow.log"), STA_LOG.format(corner="slow", setup=slow[0], hold=slow[1]))
    write(os.path.join(work, "sta_fast.log"), STA_LOG.format(corner="fast", setup=fast[0], hold=fast[1]))
    write(os.path.join(work, "gate_reset.log"), GATE_LOG.format(failures=gate_failures))


def run_main(work):
    """Run the script as the flow does; return its status and its figure lines."""
    result = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "flow_figures.py"), work],
                            capture_output=True, text=True)
    return result.returncode, [line for line in result.stdout.splitlines() if " = " in line]


def main():
    # known answers: the last count, and setup and hold kept apart at each corner
    with tempfile.TemporaryDirectory() as work:
        make_run(work)
        status, lines = run_main(work)
        check("known figures", status == 0 and lines == [
            "violations = 0", "antenna_violations = 0", "area_um2 = 599.3", "cells = 59", "gate_reset_failures = 3",
            "setup_slack_slow_ns = 1597.1182", "hold_slack_slow_ns = 0.6633",
            "setup_slack_fast_ns = 12.5000", "hold_slack_fast_ns = -0.0500"])

    # the router's last count, whichever is larger
    check("last count after a larger one", flow_figures.route_violations(
        ROUTE_LOG.format(first=7, last=0), {"detailedroute__route__drc_errors": 0,
                                            "detailedroute__antenna__violating__nets": 2}, "") == (0, 2))
    check("last count after a smaller one", flow_figures.route_violations(
        ROUTE_LOG.format(first=0, last=3), {"detailedroute__route__drc_errors": 3,
                                            "detailedroute__antenna__violating__nets": 0}, DRC_REPORT) == (3, 0))

    # inconsistent or incomplete routing
    metrics = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}
    check("count against the metrics fails", fails(flow_figures.route_violations, ROUTE_LOG.format(first=0, last=3),
                                                   metrics, DRC_REPORT))
    check("report left with no count fails", fails(flow_figures.route_violations, ROUTE_LOG.format(first=4, last=0),
                                                   metrics, DRC_REPORT))
    check("unfinished routing fails", fails(flow_figures.route_violations,
                                            ROUTE_LOG.format(first=4, last=0).replace("Complete detail", "Partial"),
                                            metrics, ""))
    check("route log without counts fails", fails(flow_figures.route_violations,
                                                  "[INFO DRT-0198] Complete detail routing.\n", metrics, ""))
    check("missing metric fails", fails(flow_figures.route_violations, ROUTE_LOG.format(first=4, last=0),
                                        {"detailedroute__route__drc_errors": 0}, ""))
    check("fractional metric fails", fails(flow_figures.route_violations, ROUTE_LOG.format(first=4, last=0),
                                           dict(metrics, detailedroute__antenna__violating__nets=0.5), ""))

    # slack lines
    good = STA_LOG.format(corner="slow", setup="3.25", hold="-0.125")
    check("slack known answer", flow_figures.corner_slack(good, "slow") == (3.25, -0.125))
    check("slack swapped known answer",
          flow_figures.corner_slack(STA_LOG.format(corner="slow", setup="-0.125", hold="3.25"), "slow") == (-0.125, 3.25))
    check("other corner fails", fails(flow_figures.corner_slack, good, "fast"))
    check("infinite slack fails", fails(flow_figures.corner_slack,
                                        STA_LOG.format(corner="slow", setup="INF", hold="0.1"), "slow"))
    check("garbled slack fails", fails(flow_figures.corner_slack,
                                       STA_LOG.format(corner="slow", setup="1.2.3", hold="0.1"), "slow"))
    check("missing hold fails", fails(flow_figures.corner_slack, good.replace("worst slack min", "slack min"), "slow"))
    check("repeated setup fails", fails(flow_figures.corner_slack, good + "worst slack max 4.0\n", "slow"))
    check("error in the log fails", fails(flow_figures.corner_slack, "Error: sta.tcl, 4 cannot read\n" + good, "slow"))

    # the routed netlist's reset test
    check("gate failures known answer", flow_figures.test_failures(GATE_LOG.format(failures=0)) == 0)
    check("gate failures not last fails", fails(flow_figures.test_failures,
                                                GATE_LOG.format(failures=0) + "tb_seq_reset: done\n"))
    check("gate failures twice fails", fails(flow_figures.test_failures,
                                             "failures = 0\n" + GATE_LOG.format(failures=0)))
    check("gate failures garbled fails", fails(flow_figures.test_failures, GATE_LOG.format(failures="-1")))
    check("empty gate log fails", fails(flow_figures.test_failures, ""))

    # missing and garbled files: no figure, non-zero exit
    with tempfile.TemporaryDirectory() as work:
        make_run(work)
        os.remove(os.path.join(work, "sta_fast.log"))
        status, lines = run_main(work)
        check("missing STA log fails with no figure", status != 0 and not lines)
    with tempfile.TemporaryDirectory() as work:
        make_run(work)
        os.remove(os.path.join(work, "reports", flow_figures.PLATFORM_PATH, "5_route_drc.rpt"))
        status, lines = run_main(work)
        check("missing DRC report fails with no figure", status != 0 and not lines)
    with tempfile.TemporaryDirectory() as work:
        make_run(work)
        write(os.path.join(work, "logs", flow_figures.PLATFORM_PATH, "6_report.json"), "{\"finish__design")
        status, lines = run_main(work)
        check("garbled metrics fail with no figure", status != 0 and not lines)
    with tempfile.TemporaryDirectory() as work:
        make_run(work)
        os.remove(os.path.join(work, "gate_reset.log"))
        status, lines = run_main(work)
        check("missing gate log fails with no figure", status != 0 and not lines)
    with tempfile.TemporaryDirectory() as work:
        make_run(work, slow=("1597.1182", "n/a"))
        status, lines = run_main(work)
        check("garbled slack fails with no figure", status != 0 and not lines)

    # black boxes: ports in the card's order, continuations joined, parameters left out
    found = cell_stubs.subcircuits(LIBRARY.splitlines(True))
    check("black box known answer", found == [
        ("lib__and2_1", ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]),
        ("lib__dfbb_1", ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N"]),
        ("lib__inv_1", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"])])
    text = cell_stubs.stubs(found[:1])
    check("black box text", "module lib__and2_1 (A, B, VGND, VNB, VPB, VPWR, X);" in text and text.count("inout") == 7)
    check("card without ports fails", fails(cell_stubs.subcircuits, [".subckt lonely\n"]))
    check("unusable port name fails", fails(cell_stubs.subcircuits, [".subckt cell A B#1 Y\n"]))

    return CASES.finish()


if __name__ == "__main__":
    sys.exit(main())
