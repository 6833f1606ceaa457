#!/usr/bin/env python3
"""Spike train samples for the channel model."""

import argparse
import math
import random

SEED = 7
START_S = 10e-3
STOP_S = 1.0
RATE_HZ = 120.0
REFRACTORY_S = 3e-3
PEAK_V = 100e-6
WIDTH_S = 0.15e-3
MAX_SPIKES = 1000


def spike_times(rng):
    """Draw Poisson spike times with a refractory gap."""
    times = []
    t = START_S + REFRACTORY_S
    while len(times) < MAX_SPIKES:
        t += REFRACTORY_S + rng.expovariate(RATE_HZ)
        if t > STOP_S - REFRACTORY_S:
            break
        times.append(t)
    return times


def waveform(times, peaks, step_s):
    """Sum zero-mean Mexican-hat spikes, one value a model step."""
    count = int(round(STOP_S / step_s))
    samples = [0.0] * count
    reach = int(math.ceil(8 * WIDTH_S / step_s))
    for t0, peak in zip(times, peaks):
        centre = int(round(t0 / step_s))
        for k in range(max(0, centre - reach), min(count, centre + reach + 1)):
            x = (k * step_s - t0) / WIDTH_S
            samples[k] -= peak * (1 - x * x) * math.exp(-x * x / 2)
    return samples


def generate(path, step_s):
    """Write the train and return its spike count."""
    rng = random.Random(SEED)
    times = spike_times(rng)
    peaks = [PEAK_V * rng.uniform(0.6, 1.0) for _ in times]
    samples = waveform(times, peaks, step_s)
    with open(path, "w") as handle:
        handle.write("".join("%.6e\n" % v for v in samples))
    print("spike_source: %d spikes from %.0f to %.0f ms, %d samples at %.0f ns" % (
        len(times), START_S * 1e3, STOP_S * 1e3, len(samples), step_s * 1e9))
    return len(times)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("--step-ns", type=float, default=1000.0)
    args = parser.parse_args()
    generate(args.output, args.step_ns * 1e-9)


if __name__ == "__main__":
    main()
