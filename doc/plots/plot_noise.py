#!/usr/bin/env python3
"""Channel input noise density plot"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import NullFormatter, ScalarFormatter  # noqa: E402

from curve_files import finish, BAND_HZ, CurveError, read_curve, run_file  # noqa: E402

RUNS = "build/datasheet/curves"
PNG = "doc/plot_noise.png"
CORNER = "tt"


def main():
    runs = sys.argv[1] if len(sys.argv) > 1 else RUNS
    png = sys.argv[2] if len(sys.argv) > 2 else PNG

    # read the input-referred density at tt
    path = run_file(runs, "noise_curve", CORNER, "noise_curve.txt")
    print("plot_noise: reading %s" % path)
    curve = read_curve(path, ["inoise_density"])
    if min(curve["inoise_density"]) <= 0:
        raise CurveError("%s holds a density that is not positive" % path)
    density_nv = [value * 1e9 for value in curve["inoise_density"]]

    # draw the density with the recording band shaded
    figure, axes = plt.subplots(figsize=(7.0, 4.0), dpi=100)
    axes.axvspan(*BAND_HZ, color="#e8e8e8", label="300 Hz to 7.9 kHz")
    axes.loglog(curve["frequency"], density_nv, color="#1f4e9c", linewidth=1.4, label="input-referred, tt")
    axes.set_xlim(10, 1e6)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Noise density (nV/\u221aHz)")
    axes.set_ylim(30, 1000)
    axes.set_yticks([50, 100, 200, 500, 1000])
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.set_title("boa_channel input-referred noise at tt, extracted leaves")
    finish(figure, axes, "upper center", "make plots: signoff sim tests/curves.toml noise_curve (noiseless electrodes), runs in %s" % runs, png, "plot_noise")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, CurveError) as error:
        print("plot_noise: %s" % error, file=sys.stderr)
        sys.exit(1)
