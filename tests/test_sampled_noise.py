#!/usr/bin/env python3
"""Cases for the sampled noise script."""

import math
import os
import subprocess
import sys
import tempfile

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "sampled_noise.py")
HEADER = " frequency         onoise_spectrum   inoise_spectrum  \n"

# 300 Hz to 7.9 kHz and its images at 31.25 kS/s: the band and 31 pairs
# of images lie below 1 MHz, and the lower image of the 32nd ends at 999.7 kHz.
BAND_HZ = 7600.0
SPANS_TO_1MHZ = 64
EDGE_HZ = 16e3


def grid():
    """Return 40 frequencies a decade from 10 Hz to 1 MHz, with points beside 16 kHz."""
    frequencies = [10 * 10 ** (step / 40) for step in range(201)]
    frequencies[-1] = 1e6
    return sorted(set(frequencies + [EDGE_HZ * 0.99, EDGE_HZ]))


def wrdata(rows):
    """Return the text of a wrdata file for (frequency, output, gain) rows."""
    lines = [HEADER]
    for frequency, output, gain in rows:
        lines.append(" %.10e  %.10e  %.10e \n" % (frequency, output, output / gain))
    return "".join(lines)


def run(text):
    """Run the script on one file and return its exit code and figures."""
    with tempfile.TemporaryDirectory() as folder:
        if text is not None:
            with open(os.path.join(folder, "sampled_noise.txt"), "w") as handle:
                handle.write(text)
        result = subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result.returncode, figures


def near(figures, name, expected, tolerance=0.002):
    """Return True if a figure lies within a relative tolerance of its answer."""
    return name in figures and abs(figures[name] - expected) <= tolerance * expected


def main():
    failed = 0

    # check a known answer: 1 uV/rtHz white at OUT, a flat gain of 500
    # In band: 1 uV * sqrt(7600 Hz) / 500. With aliases: 64 spans of 7600 Hz.
    rows = [(f, 1e-6, 500.0) for f in grid()]
    code, figures = run(wrdata(rows))
    in_band = 1e-6 * math.sqrt(BAND_HZ) / 500 * 1e6
    sampled = 1e-6 * math.sqrt(BAND_HZ * SPANS_TO_1MHZ) / 500 * 1e6
    ok = code == 0 and near(figures, "inband_irn_uv", in_band) \
        and near(figures, "sampled_irn_uv", sampled) \
        and near(figures, "alias_irn_uv", math.sqrt(sampled ** 2 - in_band ** 2)) \
        and near(figures, "sampled_orn_uv", sampled * 500)
    print("test_sampled_noise: white noise, flat gain %s (%.4f uV, expected %.4f uV)" % (
        "ok" if ok else "FAILED", figures.get("sampled_irn_uv", float("nan")), sampled))
    failed += not ok

    # check that aliases are referred by the gain where they land
    # The gain falls to 50 above 16 kHz, where only images lie, so the
    # answer is that of the flat gain of 500.
    rows = [(f, 1e-6, 500.0 if f < EDGE_HZ else 50.0) for f in grid()]
    code, figures = run(wrdata(rows))
    ok = code == 0 and near(figures, "sampled_irn_uv", sampled) and near(figures, "inband_irn_uv", in_band)
    print("test_sampled_noise: gain taken at the alias %s (%.4f uV, expected %.4f uV)" % (
        "ok" if ok else "FAILED", figures.get("sampled_irn_uv", float("nan")), sampled))
    failed += not ok

    # check a case where only noise above the band folds in
    # Noise only above 16 kHz: no span but the band itself starts below it.
    rows = [(f, 1e-12 if f < EDGE_HZ else 1e-6, 500.0) for f in grid()]
    code, figures = run(wrdata(rows))
    aliases = 1e-6 * math.sqrt(BAND_HZ * (SPANS_TO_1MHZ - 1)) / 500 * 1e6
    ok = code == 0 and figures.get("inband_irn_uv", 1) < 1e-3 \
        and near(figures, "sampled_irn_uv", aliases) and near(figures, "alias_irn_uv", aliases)
    print("test_sampled_noise: only aliases %s (%.4f uV, expected %.4f uV)" % (
        "ok" if ok else "FAILED", figures.get("sampled_irn_uv", float("nan")), aliases))
    failed += not ok

    # check that bad inputs fail
    good = wrdata([(f, 1e-6, 500.0) for f in grid()])
    lines = good.splitlines(keepends=True)
    cases = [
        ("missing file", None),
        ("empty file", ""),
        ("garbled file", HEADER + " 1.0e+01 x 2.0e-09\nnot numbers at all\n"),
        ("no header", "".join(lines[1:])),
        ("short row", lines[0] + " 1.0e+01  1.0e-06\n" + "".join(lines[2:])),
        ("falling frequency", lines[0] + "".join(reversed(lines[1:]))),
        ("negative density", good.replace("1.0000000000e-06", "-1.0000000000e-06", 1)),
        ("images not reached", wrdata([(f, 1e-6, 500.0) for f in grid() if f < 30e3])),
    ]
    for name, text in cases:
        code, figures = run(text)
        ok = code != 0 and not figures
        print("test_sampled_noise: %s fails %s" % (name, "ok" if ok else "FAILED"))
        failed += not ok

    print("test_sampled_noise: %d failed" % failed)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
