#!/usr/bin/env python3
"""Transistor THD points for the linearity plot."""

import csv
import re
import sys

SUFFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9}


def amplitude_vpp(text):
    """Return the differential peak-to-peak input of one side's amplitude."""
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([mun]?)", text)
    if not match:
        raise ValueError("amplitude %r is not a number" % text)
    return 4.0 * float(match.group(1)) * SUFFIX[match.group(2)]


def points(rows):
    """Return (amplitude_vpp, thd_pct, corner) of the thd rows of a values table."""
    found = []
    for row in rows:
        if row["row"] != "thd":
            continue
        match = re.fullmatch(r"(\S+) amp=(\S+)", row["where"])
        if not match:
            raise ValueError("row %r has no amplitude" % row["where"])
        found.append((amplitude_vpp(match.group(2)), float(row["value"]), match.group(1)))
    if not found:
        raise ValueError("no thd rows")
    return sorted(found, key=lambda point: (point[2], point[0]))


def main(source, target, expected):
    with open(source) as handle:
        found = points(csv.DictReader(handle))
    if len(found) != expected:
        raise ValueError("%d points, expected %d" % (len(found), expected))
    with open(target, "w") as handle:
        handle.write("amplitude_vpp,thd_pct,corner\n")
        for amplitude, thd, corner in found:
            handle.write("%.6g,%.6g,%s\n" % (amplitude, thd, corner))
    print("thd_points: %d points written to %s" % (len(found), target))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1], sys.argv[2], int(sys.argv[3])))
    except (IndexError, KeyError, OSError, ValueError) as error:
        print("thd_points: %s" % error, file=sys.stderr)
        sys.exit(1)
