"""Curve files written by wrdata in the bench runs."""

import math
import os

CORNERS = ("tt", "ss_1v62_0c", "ff_1v98_70c")
BAND_HZ = (300.0, 7.9e3)
MIN_POINTS = 20


class CurveError(Exception):
    """A curve file that is missing or garbled."""


def read_curve(path, columns):
    """Return the named columns of one wrdata file, each a list of floats.

    The file holds a header of vector names (wr_vecnames) and one scale column
    (wr_singlescale), frequency first.
    """
    if not os.path.isfile(path):
        raise CurveError("no curve file at %s; run make plots" % path)
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise CurveError("%s is empty" % path)
    header = lines[0]
    if header[0] != "frequency" or any(name not in header for name in columns):
        raise CurveError("%s has columns %s, not frequency and %s" % (path, header, ", ".join(columns)))

    # read every row, all numbers and finite
    data = {name: [] for name in header}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise CurveError("%s line %d has %d fields, not %d" % (path, number, len(row), len(header)))
        for name, text in zip(header, row):
            try:
                value = float(text)
            except ValueError:
                raise CurveError("%s line %d: %r is not a number" % (path, number, text))
            if not math.isfinite(value):
                raise CurveError("%s line %d: %r is not finite" % (path, number, text))
            data[name].append(value)

    # check the frequency scale
    frequency = data["frequency"]
    if len(frequency) < MIN_POINTS:
        raise CurveError("%s holds %d points, fewer than %d" % (path, len(frequency), MIN_POINTS))
    if any(low <= 0 or high <= low for low, high in zip(frequency, frequency[1:])):
        raise CurveError("%s has a frequency scale that does not rise" % path)
    return {name: data[name] for name in ("frequency",) + tuple(columns)}


def run_file(runs, bench, corner, name):
    """Return the path of a curve file in a signoff sim run folder."""
    return os.path.join(runs, "spec", bench, corner, name)


def finish(figure, axes, legend, caption, png, script):
    """Grid, legend and caption a plot, then write it as a PNG."""
    axes.grid(True, which="both", color="#d0d0d0", linewidth=0.5)
    axes.legend(loc=legend, fontsize=8, frameon=False)
    figure.text(0.01, 0.01, caption, fontsize=7, color="#555555")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(png)
    print("%s: wrote %s, %d bytes" % (script, png, os.path.getsize(png)))
