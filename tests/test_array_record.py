#!/usr/bin/env python3
"""Cases for the array's model record: the ADC's samples, the spike gain and the 1 kHz gain."""

import math
import os
import sys
import tempfile

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))

from case_count import Cases  # noqa: E402

import run_array  # noqa: E402

CASES = Cases("test_array_record")
check = CASES.check


def fails(function, *args):
    """Return True if the call stops with a value or file error."""
    try:
        function(*args)
    except (ValueError, OSError):
        return True
    return False


def sample_lines(count, first_ns=10250.0, channels=4):
    """Return ADC lines, channel after channel in slot order, one frame apart, level 0.1 times the channel."""
    lines = []
    for frame in range(count):
        for channel in range(channels):
            time_ns = first_ns + frame * run_array.FRAME_NS + channel * 8000.0
            lines.append("%d %.1f %.9e\n" % (channel, time_ns, 0.1 * channel + 1e-3 * frame))
    return lines


def read_text(text):
    with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
        handle.write(text)
    try:
        return run_array.read_samples(handle.name)
    finally:
        os.remove(handle.name)


def main():
    # samples sorted by channel, with their times
    times, levels = read_text("".join(sample_lines(3)))
    check("samples known answer", list(times[2]) == [26250.0, 58250.0, 90250.0]
          and numpy.allclose(levels[3], [0.3, 0.301, 0.302]) and numpy.allclose(levels[0], [0.0, 0.001, 0.002]))

    # missing, garbled and irregular samples
    check("missing samples fail", fails(run_array.read_samples, "/nonexistent/array_samples.txt"))
    lines = sample_lines(3)
    check("garbled level fails", fails(read_text, "".join(lines[:5] + ["1 42250.0 0.1x\n"] + lines[6:])))
    check("short line fails", fails(read_text, "".join(lines[:5] + ["1 42250.0\n"] + lines[6:])))
    check("unknown channel fails", fails(read_text, "".join(lines + ["4 106250.0 0.1\n"])))
    check("nan level fails", fails(read_text, "".join(lines[:5] + ["1 42250.0 nan\n"] + lines[6:])))
    check("missed frame fails", fails(read_text, "".join(lines[:4] + lines[8:] + sample_lines(1, 106250.0))))
    check("silent channel fails", fails(read_text, "".join(line for line in lines if not line.startswith("3 "))))

    # the input step that a sample holds: inputs change half a step after each update
    check("input index known answer", list(run_array.input_index([1250.0, 3250.0, 999.0, 2000.0], 1000.0))
          == [0, 2, -1, 1])

    # samples paired with the spikes at the same step, within the train only
    spikes = numpy.arange(100.0)
    levels, reference = run_array.train_samples([1250.0, 33250.0, 65250.0, 97250.0, 129250.0],
                                                [1.0, 2.0, 3.0, 4.0, 5.0], spikes, 5, 1000.0)
    check("train pairing known answer", list(levels) == [2.0, 3.0, 4.0] and list(reference) == [27.0, 59.0, 91.0])
    check("no sample in the train fails", fails(run_array.train_samples, [1250.0], [1.0], spikes, 5, 1000.0))

    # spike gain of 500 and of 250 on an in-band reference
    time_s = numpy.arange(4096) * run_array.FRAME_NS * 1e-9
    reference = 80e-6 * numpy.sin(2 * math.pi * 1000.0 * time_s) + 40e-6 * numpy.sin(2 * math.pi * 3000.0 * time_s)
    check("spike gain known answer", abs(run_array.sampled_spike_gain(500.0 * reference, reference) - 500.0) < 1e-6)
    check("spike gain half", abs(run_array.sampled_spike_gain(250.0 * reference, reference) - 250.0) < 1e-6)

    # 1 kHz gain from a sampled tone, with junk before the window
    times_ns = 1250.0 + numpy.arange(20000) * run_array.FRAME_NS
    time_s = times_ns * 1e-9
    tone = 0.125 * numpy.sin(2 * math.pi * 1000.0 * time_s + 0.3) + 0.01
    junk = numpy.where(time_s < 0.2, 5.0, tone)
    check("tone gain known answer", abs(run_array.tone_gain(times_ns, junk, 1000.0, 250e-6, 0.2, 0.3) - 500.0) < 1e-6)
    check("tone gain half", abs(run_array.tone_gain(times_ns, tone / 2, 1000.0, 250e-6, 0.2, 0.3) - 250.0) < 1e-6)
    other = 0.125 * numpy.sin(2 * math.pi * 1300.0 * time_s)
    check("other frequency fails", fails(run_array.tone_gain, times_ns, other, 1000.0, 250e-6, 0.2, 0.3))
    check("empty window fails", fails(run_array.tone_gain, times_ns, tone, 1000.0, 250e-6, 0.7, 0.8))

    return CASES.finish()


if __name__ == "__main__":
    sys.exit(main())
