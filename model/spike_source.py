#!/usr/bin/env python3
"""Spike train samples for the channel model, on a field potential and an electrode offset."""

import argparse
import math
import random

SEED = 7

# the field potential and the electrode offset run alone for LEAD_S first, so that
# the servo has taken up the offset before the train starts, as on a real electrode
LEAD_S = 0.5
OFFSET_V = 5e-3
FIELD_VPP = 1e-3
FIELD_HZ = 20.0

# the train, timed from the end of the run-in
START_S = 10e-3
STOP_S = 1.0
RATE_HZ = 120.0
REFRACTORY_S = 3e-3
PEAK_V = 100e-6
WIDTH_S = 0.15e-3
MAX_SPIKES = 1000


def spike_times(rng):
    """Draw Poisson spike times with a refractory gap, from the start of the train."""
    times = []
    t = START_S + REFRACTORY_S
    while len(times) < MAX_SPIKES:
        t += REFRACTORY_S + rng.expovariate(RATE_HZ)
        if t > STOP_S - REFRACTORY_S:
            break
        times.append(t)
    return times


def waveform(times, peaks, step_s):
    """Sum zero-mean Mexican-hat spikes over the train, one value a model step."""
    count = int(round(STOP_S / step_s))
    samples = [0.0] * count
    reach = int(math.ceil(8 * WIDTH_S / step_s))
    for t0, peak in zip(times, peaks):
        centre = int(round(t0 / step_s))
        for k in range(max(0, centre - reach), min(count, centre + reach + 1)):
            x = (k * step_s - t0) / WIDTH_S
            samples[k] -= peak * (1 - x * x) * math.exp(-x * x / 2)
    return samples


def background(count, step_s):
    """Return the electrode offset and the field potential, from the start of the run-in."""
    amplitude = FIELD_VPP / 2
    return [OFFSET_V + amplitude * math.sin(2 * math.pi * FIELD_HZ * k * step_s) for k in range(count)]


def train(step_s):
    """Return the spikes alone over the train, and the spike times."""
    rng = random.Random(SEED)
    times = spike_times(rng)
    peaks = [PEAK_V * rng.uniform(0.6, 1.0) for _ in times]
    return waveform(times, peaks, step_s), times


def recording(step_s):
    """Return the whole input: the run-in, then the spikes on the background."""
    spikes, times = train(step_s)
    lead = int(round(LEAD_S / step_s))
    ground = background(lead + len(spikes), step_s)
    return ground[:lead] + [g + s for g, s in zip(ground[lead:], spikes)], spikes, times


def generate(path, step_s, spikes_path=None):
    """Write the whole input, and the spikes alone if asked; return the spike count."""
    samples, spikes, times = recording(step_s)
    with open(path, "w") as handle:
        handle.write("".join("%.9e\n" % v for v in samples))
    if spikes_path:
        with open(spikes_path, "w") as handle:
            handle.write("".join("%.9e\n" % v for v in spikes))
    print("spike_source: %d spikes from %.0f to %.0f ms after a %.0f ms run-in, on %.1f mVpp at %.0f Hz "
          "and %.1f mV offset, %d samples at %.0f ns" % (
              len(times), START_S * 1e3, STOP_S * 1e3, LEAD_S * 1e3, FIELD_VPP * 1e3, FIELD_HZ, OFFSET_V * 1e3,
              len(samples), step_s * 1e9))
    return len(times)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("--spikes", help="also write the spikes alone here")
    parser.add_argument("--step-ns", type=float, default=1000.0)
    args = parser.parse_args()
    generate(args.output, args.step_ns * 1e-9, args.spikes)


if __name__ == "__main__":
    main()
