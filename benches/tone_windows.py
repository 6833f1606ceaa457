#!/usr/bin/env python3
"""Harmonic distortion of a tone in windows of one period."""

import argparse
import math
import os
import sys

HARMONICS = 10


class WindowError(Exception):
    """A record or a window that cannot be analysed."""


def read_record(path):
    """Return times and values of a two-column wrdata file."""
    times = []
    values = []
    with open(path) as handle:
        for number, raw in enumerate(handle, 1):
            fields = raw.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise WindowError("%s line %d: expected time and value" % (path, number))
            try:
                time, value = float(fields[0]), float(fields[1])
            except ValueError:
                raise WindowError("%s line %d: not a number" % (path, number))
            if math.isnan(value) or math.isinf(value):
                raise WindowError("%s line %d: value is not finite" % (path, number))
            times.append(time)
            values.append(value)
    if len(times) < 2:
        raise WindowError("%s holds no record" % path)
    return times, values


def window_thd(times, values, tone_hz, end_s):
    """Return the THD in percent and the tone's amplitude over one period ending at end_s."""
    step = times[1] - times[0]
    points = int(round(1.0 / (tone_hz * step)))
    last = int(round((end_s - times[0]) / step))
    first = last - points + 1
    if points < 4 * HARMONICS or first < 0 or last >= len(times):
        raise WindowError("the window ending at %g s lies outside the record" % end_s)

    # check that the grid is uniform over the window
    for index in range(first + 1, last + 1):
        if abs(times[index] - times[index - 1] - step) > 1e-3 * step:
            raise WindowError("the record is not on a uniform grid near %g s" % times[index])

    # take each harmonic's amplitude over exactly one period
    amplitudes = []
    for harmonic in range(1, HARMONICS + 1):
        real = imag = 0.0
        for offset in range(points):
            angle = 2.0 * math.pi * harmonic * offset / points
            real += values[first + offset] * math.cos(angle)
            imag += values[first + offset] * math.sin(angle)
        amplitudes.append(2.0 * math.hypot(real, imag) / points)
    if amplitudes[0] <= 0:
        raise WindowError("no tone in the window ending at %g s" % end_s)
    distortion = math.sqrt(sum(value * value for value in amplitudes[1:]))
    return 100.0 * distortion / amplitudes[0], amplitudes[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tone", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--ends", required=True, help="window end times in s, comma separated")
    parser.add_argument("--record", default="lfp_tone.txt")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()

    # analyse each window, then report the worst
    times, values = read_record(os.path.join(args.folder, args.record))
    worst = None
    for number, text in enumerate(args.ends.split(","), 1):
        thd, amplitude = window_thd(times, values, args.tone, float(text))
        print("thd_w%d_pct = %.5g" % (number, thd))
        print("tone_w%d_v = %.5g" % (number, amplitude))
        worst = thd if worst is None else max(worst, thd)
    print("lfp_thd_pct = %.5g" % worst)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (WindowError, OSError, ValueError) as error:
        print("tone_windows: %s" % error, file=sys.stderr)
        sys.exit(1)
