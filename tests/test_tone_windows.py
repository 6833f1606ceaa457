#!/usr/bin/env python3
"""Cases for the windowed THD of the field-potential bench."""

import math
import os
import subprocess
import sys
import tempfile

from case_count import Cases

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "tone_windows.py")
STEP = 2e-6


def record(stop, parts):
    """Return a wrdata record of summed sines, parts as (freq, amplitude, start)."""
    lines = []
    for index in range(int(round(stop / STEP)) + 1):
        time = index * STEP
        value = 0.0
        for freq, amplitude, start in parts:
            if time >= start:
                value += amplitude * math.sin(2 * math.pi * freq * time)
        lines.append(" %.9e  %.9e" % (time, value))
    return "\n".join(lines) + "\n"


def run(text, ends="0.004,0.008"):
    """Run the script on one record and return its exit code and figures."""
    with tempfile.TemporaryDirectory() as folder:
        if text is not None:
            with open(os.path.join(folder, "lfp_tone.txt"), "w") as handle:
                handle.write(text)
        result = subprocess.run([sys.executable, SCRIPT, "--tone", "1000", "--ends", ends, folder],
                                capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def main():
    cases = Cases("test_tone_windows")
    check = cases.check

    # known answer: 2 % second and 1 % third harmonic give 2.236 %
    status, figures = run(record(0.008, [(1000, 0.1, 0), (2000, 0.002, 0), (3000, 0.001, 0)]))
    check("known THD", status == 0 and abs(figures["lfp_thd_pct"] - math.sqrt(5)) < 0.01)
    check("known amplitude", status == 0 and abs(figures["tone_w1_v"] - 0.1) < 1e-4)

    # a clean window, then a distorted one, in both orders
    clean_then_bad = record(0.008, [(1000, 0.1, 0), (2000, 0.004, 0.004)])
    status, figures = run(clean_then_bad)
    check("worst window last", status == 0 and figures["thd_w1_pct"] < 0.01
          and abs(figures["lfp_thd_pct"] - 4.0) < 0.02)
    bad_then_clean = record(0.008, [(1000, 0.1, 0), (2000, 0.004, 0), (2000, -0.004, 0.004)])
    status, figures = run(bad_then_clean)
    check("worst window first", status == 0 and figures["thd_w2_pct"] < 0.01
          and abs(figures["lfp_thd_pct"] - 4.0) < 0.02)

    # a tone at half the frequency is not taken for the fundamental
    status, figures = run(record(0.008, [(500, 0.1, 0)]))
    check("wrong tone reads as distortion", status == 0 and figures["lfp_thd_pct"] > 10
          and figures["tone_w1_v"] < 0.05)

    # a window outside the record, a missing file and a garbled file fail
    status, figures = run(record(0.008, [(1000, 0.1, 0)]), ends="0.004,0.009")
    check("window outside the record fails", status != 0 and "lfp_thd_pct" not in figures)
    status, figures = run(None)
    check("missing record fails", status != 0 and not figures)
    status, figures = run(" 0.0 1.0\n 2e-6 one\n")
    check("garbled record fails", status != 0 and not figures)

    return cases.finish()


if __name__ == "__main__":
    sys.exit(main())
