#!/usr/bin/env python3
"""Cases for the model's long-record arithmetic."""

import math
import os
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))

import params  # noqa: E402
import run_linearity  # noqa: E402
import run_spikes  # noqa: E402

failed = 0


def check(name, ok):
    """Report one case and count it if it failed."""
    global failed
    print("test_long_records: %s %s" % (name, "ok" if ok else "FAILED"))
    failed += not ok


def stops(function, *args):
    """Return True if the call stops the script."""
    try:
        function(*args)
    except (SystemExit, ValueError):
        return True
    return False


def main():
    # rms about the mean
    check("rms known answer", abs(run_spikes.rms_about_mean([1.0, 3.0, 1.0, 3.0]) - 1.0) < 1e-12)

    # band rms of a 1 kHz sine in band and of a 50 kHz sine out of it
    step = 1e-6
    count = 100000
    inside = [math.sin(2 * math.pi * 1e3 * k * step) for k in range(count)]
    outside = [math.sin(2 * math.pi * 5e4 * k * step) for k in range(count)]
    check("band rms in band", abs(run_spikes.band_rms(inside, step, 300, 7.9e3) - math.sqrt(0.5)) < 1e-3)
    check("band rms out of band", run_spikes.band_rms(outside, step, 300, 7.9e3) < 1e-3)

    # mean spike peak of two spikes of 2 and 4, either sign
    record = [0.0] * 100
    record[20] = 2.0
    record[70] = -4.0
    check("mean peak known answer", run_spikes.mean_peak(record, [21, 69], 3) == 3.0)
    check("no spike fails", stops(run_spikes.mean_peak, record, [], 3))

    # 1 % point between 0.5 % and 2 %, half way on log axes
    points = [(1e-3, 54.0, 0.5), (2e-3, 53.9, 2.0)]
    check("crossing known answer", abs(run_linearity.crossing(points) - 1e-3 * math.sqrt(2)) < 1e-9)

    # parameter files: complete, missing a name, garbled
    names = params.NAMES
    with tempfile.TemporaryDirectory() as folder:
        good = os.path.join(folder, "good.txt")
        with open(good, "w") as handle:
            handle.write("# values\n" + "".join("%s %g\n" % (name, k + 1) for k, name in enumerate(names)))
        values = params.parse(good)
        check("parameter file read", values[names[0]] == 1 and values[names[-1]] == len(names))
        short = os.path.join(folder, "short.txt")
        with open(short, "w") as handle:
            handle.write("".join("%s 1\n" % name for name in names[1:]))
        check("missing parameter fails", stops(params.parse, short))
        garbled = os.path.join(folder, "garbled.txt")
        with open(garbled, "w") as handle:
            handle.write("".join("%s x1\n" % name for name in names))
        check("garbled parameter fails", stops(params.parse, garbled))

    print("test_long_records: %d failed" % failed)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
