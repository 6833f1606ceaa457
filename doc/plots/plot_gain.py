#!/usr/bin/env python3
"""Channel gain curve plot"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from curve_files import finish, BAND_HZ, CORNERS, CurveError, read_curve, run_file  # noqa: E402

RUNS = "build/datasheet/curves"
PNG = "doc/plot_gain.png"
COLOURS = {"tt": "#1f4e9c", "ss_1v62_0c": "#2e8b57", "ff_1v98_70c": "#c0392b"}


def main():
    runs = sys.argv[1] if len(sys.argv) > 1 else RUNS
    png = sys.argv[2] if len(sys.argv) > 2 else PNG

    # read the three corners before drawing
    curves = {}
    for corner in CORNERS:
        path = run_file(runs, "gain_curve", corner, "gain_curve.txt")
        print("plot_gain: reading %s" % path)
        curves[corner] = read_curve(path, ["gain_db"])

    # draw gain against frequency with the recording band shaded
    figure, axes = plt.subplots(figsize=(7.0, 4.0), dpi=100)
    axes.axvspan(*BAND_HZ, color="#e8e8e8", label="300 Hz to 7.9 kHz")
    for corner in CORNERS:
        axes.semilogx(curves[corner]["frequency"], curves[corner]["gain_db"], color=COLOURS[corner],
                      linewidth=1.4, label=corner)
    axes.set_xlim(1, 1e6)
    axes.set_ylim(0, 60)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Differential gain (dB)")
    axes.set_title("boa_channel gain into 2 pF, extracted leaves")
    finish(figure, axes, "lower center", "make plots: signoff sim tests/curves.toml gain_curve, runs in %s" % runs, png, "plot_gain")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, CurveError) as error:
        print("plot_gain: %s" % error, file=sys.stderr)
        sys.exit(1)
