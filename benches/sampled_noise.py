#!/usr/bin/env python3
"""Input-referred noise of the channel as an ADC sampling OUT sees it."""

import bisect
import math
import os
import sys

SAMPLE_RATE_HZ = 31.25e3
BAND_LOW_HZ = 300.0
BAND_HIGH_HZ = 7.9e3
COLUMNS = ["frequency", "onoise_spectrum", "inoise_spectrum"]
STEPS = 16
MIN_POINTS = 10


def read_densities(path):
    """Return frequencies, output densities and gains from a wrdata file."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != COLUMNS:
        raise ValueError("%s does not start with the columns %s" % (path, " ".join(COLUMNS)))
    frequencies, densities, gains = [], [], []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise ValueError("%s line %d has %d columns" % (path, number, len(fields)))
        try:
            frequency, output, referred = (float(field) for field in fields)
        except ValueError:
            raise ValueError("%s line %d is not numbers" % (path, number)) from None
        if not all(math.isfinite(value) and value > 0 for value in (frequency, output, referred)):
            raise ValueError("%s line %d holds a value that is not positive" % (path, number))
        if frequencies and frequency <= frequencies[-1]:
            raise ValueError("%s line %d: the frequencies do not rise" % (path, number))
        frequencies.append(frequency)
        densities.append(output)
        gains.append(output / referred)
    if len(frequencies) < MIN_POINTS:
        raise ValueError("%s holds %d points, fewer than %d" % (path, len(frequencies), MIN_POINTS))
    return frequencies, densities, gains


def interpolate(frequencies, values, frequency):
    """Interpolate a positive quantity on log-log axes."""
    index = bisect.bisect_right(frequencies, frequency)
    index = min(max(index, 1), len(frequencies) - 1)
    f0, f1 = frequencies[index - 1], frequencies[index]
    v0, v1 = values[index - 1], values[index]
    share = math.log(frequency / f0) / math.log(f1 / f0)
    return v0 * (v1 / v0) ** share


def alias(frequency):
    """Return the frequency that sampling folds frequency onto."""
    return abs(frequency - round(frequency / SAMPLE_RATE_HZ) * SAMPLE_RATE_HZ)


def segments(top):
    """Return the output frequency spans that fold into the band, up to top."""
    spans = [(BAND_LOW_HZ, BAND_HIGH_HZ)]
    image = 1
    while image * SAMPLE_RATE_HZ - BAND_HIGH_HZ < top and image < 10000:
        centre = image * SAMPLE_RATE_HZ
        for low, high in ((centre - BAND_HIGH_HZ, centre - BAND_LOW_HZ), (centre + BAND_LOW_HZ, centre + BAND_HIGH_HZ)):
            if low < top:
                spans.append((low, min(high, top)))
        image += 1
    return spans


def integrate(frequencies, densities, gains, low, high):
    """Return output and input-referred noise power over one span."""
    inside = [f for f in frequencies if low < f < high]
    points = [low] + inside + [high]
    output = referred = 0.0

    # Simpson's rule between neighbouring data points
    for start, stop in zip(points, points[1:]):
        step = (stop - start) / STEPS
        for index in range(STEPS + 1):
            frequency = start + index * step
            weight = 1 if index in (0, STEPS) else (4 if index % 2 else 2)
            power = interpolate(frequencies, densities, frequency) ** 2
            gain = interpolate(frequencies, gains, alias(frequency))
            output += weight * power * step / 3
            referred += weight * power / gain ** 2 * step / 3
    return output, referred


def sampled_noise(frequencies, densities, gains):
    """Return the input-referred noise in band and with aliases, and the output's, in V rms.

    Every output frequency f folds to its alias a = |f - k fs| in [0, fs/2].
    Input-referred power is the integral of S_out(f)^2 / G(a)^2 over every f
    whose alias lies in the band, that is each folded part of the output
    density is referred to the input by the gain at the baseband frequency it
    lands on. G is the ratio of ngspice's output to input-referred density,
    and the output density above the data's last frequency is taken as zero.
    """
    if frequencies[0] > BAND_LOW_HZ or frequencies[-1] < SAMPLE_RATE_HZ + BAND_HIGH_HZ:
        raise ValueError("the data span %.4g to %.4g Hz, short of %.4g to %.4g Hz" % (
            frequencies[0], frequencies[-1], BAND_LOW_HZ, SAMPLE_RATE_HZ + BAND_HIGH_HZ))
    spans = segments(frequencies[-1])
    powers = [integrate(frequencies, densities, gains, low, high) for low, high in spans]
    in_band = powers[0][1]
    output = sum(power[0] for power in powers)
    referred = sum(power[1] for power in powers)
    return math.sqrt(in_band), math.sqrt(referred), math.sqrt(output)


def main(path):
    frequencies, densities, gains = read_densities(path)
    in_band, referred, output = sampled_noise(frequencies, densities, gains)

    # print in uV rms, input-referred and at OUT
    print("sampled_noise: %d points from %.4g to %.4g Hz, %.2f kS/s" % (
        len(frequencies), frequencies[0], frequencies[-1], SAMPLE_RATE_HZ / 1e3))
    print("inband_irn_uv = %.4f" % (in_band * 1e6))
    print("alias_irn_uv = %.4f" % (math.sqrt(max(referred ** 2 - in_band ** 2, 0)) * 1e6))
    print("sampled_irn_uv = %.4f" % (referred * 1e6))
    print("sampled_orn_uv = %.3f" % (output * 1e6))
    return 0


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        sys.exit(main(os.path.join(folder, "sampled_noise.txt")))
    except (OSError, ValueError) as error:
        print("sampled_noise: %s" % error, file=sys.stderr)
        sys.exit(1)
