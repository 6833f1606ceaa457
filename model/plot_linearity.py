#!/usr/bin/env python3
"""THD and gain of the channel model against input amplitude."""

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SWEEP = os.path.join(ROOT, "build", "model", "linearity.csv")
TRANSISTOR = os.path.join(ROOT, "build", "model", "thd_transistor.csv")
OUTPUT = os.path.join(ROOT, "doc", "plot_linearity.png")
MARKERS = "osD^v<>ph*"


def read_rows(path):
    with open(path, newline="") as handle:
        return [row for row in csv.DictReader(handle)]


def transistor_points():
    """Group the transistor THD points by corner; none when the file is absent."""
    if not os.path.exists(TRANSISTOR):
        return {}
    corners = {}
    for row in read_rows(TRANSISTOR):
        try:
            amplitude = float(row["amplitude_vpp"])
            thd = float(row["thd_pct"])
        except (KeyError, TypeError, ValueError):
            continue
        corners.setdefault((row.get("corner") or "").strip() or "unnamed", []).append((amplitude, thd))
    return corners


def main():
    if not os.path.exists(SWEEP):
        sys.exit("plot_linearity: %s is missing; run make linearity" % os.path.relpath(SWEEP, ROOT))
    rows = read_rows(SWEEP)
    amplitude = [float(r["amplitude_vpp"]) for r in rows]
    gain = [float(r["gain_db"]) for r in rows]
    thd = [float(r["thd_pct"]) for r in rows]

    # draw THD on the left, gain on the right
    figure, thd_axis = plt.subplots(figsize=(7.0, 4.2), dpi=100)
    gain_axis = thd_axis.twinx()
    thd_axis.loglog(amplitude, thd, "-o", color="tab:blue", markersize=3, label="THD, model")
    gain_axis.semilogx(amplitude, gain, "--", color="tab:gray", label="gain, model")
    thd_axis.axhline(1.0, color="tab:red", linewidth=0.8, linestyle=":", label="1 % THD")

    # overlay transistor points when there are any
    for index, (corner, points) in enumerate(sorted(transistor_points().items())):
        xs, ys = zip(*sorted(points))
        thd_axis.loglog(xs, ys, MARKERS[index % len(MARKERS)], markersize=6, markerfacecolor="none",
                        label="THD, transistors %s" % corner)

    # label
    thd_axis.set_xlabel("input amplitude (Vpp differential), 1 kHz")
    thd_axis.set_ylabel("THD, harmonics 2 to 5 (%)")
    gain_axis.set_ylabel("gain (dB)")
    low, high = min(gain), max(gain)
    gain_axis.set_ylim(low - 0.5, high + 0.5)
    thd_axis.grid(True, which="major", linewidth=0.4)
    thd_axis.set_title("Channel model linearity (noiseless)", fontsize=10)
    handles = thd_axis.get_legend_handles_labels()
    extra = gain_axis.get_legend_handles_labels()
    thd_axis.legend(handles[0] + extra[0], handles[1] + extra[1], fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print("plot_linearity: %s, %d bytes" % (os.path.relpath(OUTPUT, ROOT), os.path.getsize(OUTPUT)))


if __name__ == "__main__":
    main()
