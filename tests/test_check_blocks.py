#!/usr/bin/env python3
"""Known answers for the netlist rules."""

import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "netlists")
CASES_EXPECTED = {
    "good.spice": 0,
    "no_junctions.spice": 1,
    "multiplier.spice": 1,
    "ideal_source.spice": 1,
    "other_kit.spice": 1,
    "garbled.spice": 1,
    "missing.spice": 1,
}


def run(name):
    """Run the checker on one case and return its exit code."""
    result = subprocess.run(
        [sys.executable, os.path.join(HERE, "check_blocks.py"), os.path.join(CASES, name)],
        capture_output=True, text=True)
    return result.returncode


def main():
    failed = 0
    for name, expected in CASES_EXPECTED.items():
        code = 1 if run(name) else 0
        verdict = "ok" if code == expected else "WRONG"
        failed += verdict != "ok"
        print("test_check_blocks: %-20s expected %d, got %d, %s" % (name, expected, code, verdict))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
