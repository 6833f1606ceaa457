#!/usr/bin/env python3
"""A stretch of the spike train into and out of the channel model."""

import os
import sys

import matplotlib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spike_source  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "model")
OUTPUT = os.path.join(ROOT, "doc", "plot_spikes.png")
STEP_S = 1e-6
# 200 ms into the train, after the run-in
START_S = spike_source.LEAD_S + 0.2
LENGTH_S = 0.06
DECIMATE = 4


def read_stretch(name):
    """Read the samples of the stretch, every DECIMATE-th one."""
    path = os.path.join(BUILD, name)
    if not os.path.exists(path):
        sys.exit("plot_spikes: %s is missing; run make spikes-model" % os.path.relpath(path, ROOT))
    first = int(round(START_S / STEP_S))
    last = first + int(round(LENGTH_S / STEP_S))
    values = []
    with open(path) as handle:
        for k, line in enumerate(handle):
            if k >= last:
                break
            if k >= first and (k - first) % DECIMATE == 0:
                values.append(float(line))
    return values


def main():
    # the input less its electrode offset, so that the field potential and the spikes show
    source = [v - spike_source.OFFSET_V for v in read_stretch("spike_train.txt")]
    output = read_stretch("spikes_noisy.txt")
    time_ms = [1e3 * (START_S + k * DECIMATE * STEP_S) for k in range(len(source))]

    # draw the input in the upper half and the output in the lower half
    figure, in_axis = plt.subplots(figsize=(7.0, 3.8), dpi=100)
    out_axis = in_axis.twinx()
    in_axis.plot(time_ms, [1e6 * v for v in source], color="tab:blue", linewidth=0.6, label="input less offset (uV)")
    out_axis.plot(time_ms, [1e3 * v for v in output], color="tab:orange", linewidth=0.4, label="output (mV)")
    in_span = 1e6 * max(abs(v) for v in source)
    out_span = 1e3 * max(abs(v) for v in output)
    in_axis.set_ylim(-3.2 * in_span, 1.1 * in_span)
    out_axis.set_ylim(-1.1 * out_span, 3.2 * out_span)

    # label
    in_axis.set_xlabel("time (ms)")
    in_axis.set_ylabel("input less %.0f mV offset (uV)" % (1e3 * spike_source.OFFSET_V), color="tab:blue")
    out_axis.set_ylabel("output, noisy run (mV)", color="tab:orange")
    in_axis.set_xlim(time_ms[0], time_ms[-1])
    in_axis.set_title("Spike train on a %.0f mVpp %.0f Hz field potential through the channel model"
                      % (1e3 * spike_source.FIELD_VPP, spike_source.FIELD_HZ), fontsize=10)
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print("plot_spikes: %s, %d bytes" % (os.path.relpath(OUTPUT, ROOT), os.path.getsize(OUTPUT)))


if __name__ == "__main__":
    main()
