#!/usr/bin/env python3
"""Spike train through the channel model: recovered gain and SNR."""

import math
import os
import random
import subprocess
import sys

import numpy

import params
import spike_source

STEP_NS = 1000.0
SEED = 1
SKIP_S = 0.1
BAND_HZ = (300.0, 7.9e3)
PEAK_WINDOW_S = 0.5e-3


def read_samples(path):
    with open(path) as handle:
        return [float(line) for line in handle if line.strip()]


def rms_about_mean(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / len(values))


def band_rms(values, step_s, low_hz, high_hz):
    """Return the rms of a record within one band, by its spectrum."""
    spectrum = numpy.fft.rfft(numpy.asarray(values, dtype=float))
    frequencies = numpy.fft.rfftfreq(len(values), step_s)
    spectrum[(frequencies < low_hz) | (frequencies > high_hz)] = 0.0
    return float(numpy.sqrt(numpy.mean(numpy.fft.irfft(spectrum, len(values)) ** 2)))


def mean_peak(values, centres, half_width):
    """Return the mean of the largest magnitude near each spike."""
    peaks = []
    for centre in centres:
        window = values[max(0, centre - half_width):centre + half_width + 1]
        if window:
            peaks.append(max(abs(v) for v in window))
    if not peaks:
        raise ValueError("no spike lies in the record")
    return sum(peaks) / len(peaks)


def main():
    values = params.load()
    os.makedirs(params.BUILD, exist_ok=True)
    train = os.path.join(params.BUILD, "spike_train.txt")
    noisy = os.path.join(params.BUILD, "spikes_noisy.txt")
    clean = os.path.join(params.BUILD, "spikes_noiseless.txt")
    bench = os.path.join(params.BUILD, "spike_bench.vvp")

    # write the train and build the bench
    spike_source.generate(train, STEP_NS * 1e-9)
    params.compile_bench("spike_bench", ["boa_channel.sv", "spike_bench.sv"], bench)

    # run the noisy and the noiseless record side by side, same seed and input
    quiet = dict(values, NOISE_VHZ=0.0)
    runs = []
    for name, run_values, output in (("noisy", values, noisy), ("noiseless", quiet, clean)):
        command = ["vvp", "-n", bench] + params.plusargs(run_values) + [
            "+STEP_NS=%g" % STEP_NS, "+SEED=%d" % SEED, "+INPUT=" + train, "+OUTPUT=" + output]
        print("run_spikes: %s run" % name, flush=True)
        runs.append((name, subprocess.Popen(command)))
    for name, process in runs:
        if process.wait() != 0:
            sys.exit("run_spikes: the %s run failed" % name)

    # compare after the high-pass has settled
    skip = int(round(SKIP_S / (STEP_NS * 1e-9)))
    source = read_samples(train)[skip:]
    out_noisy = read_samples(noisy)[skip:]
    out_clean = read_samples(clean)[skip:]
    if not source or len(out_noisy) != len(source) or len(out_clean) != len(source):
        sys.exit("run_spikes: the records are of different lengths")
    gain = rms_about_mean(out_clean) / rms_about_mean(source)
    noise = [a - b for a, b in zip(out_noisy, out_clean)]
    snr = rms_about_mean(out_clean) / rms_about_mean(noise)

    # spike peaks over the noise, in the model's whole band and in 300 Hz to 7.9 kHz
    step_s = STEP_NS * 1e-9
    times = spike_source.spike_times(random.Random(spike_source.SEED))
    centres = [int(round(t / step_s)) - skip for t in times if t > SKIP_S + PEAK_WINDOW_S]
    peak = mean_peak(out_clean, centres, int(round(PEAK_WINDOW_S / step_s)))
    peak_snr = peak / rms_about_mean(noise)
    band_snr = peak / band_rms(noise, step_s, *BAND_HZ)

    # report
    print("run_spikes: gain from the noiseless run, noise from the noisy run less the noiseless one, after %.0f ms"
          % (SKIP_S * 1e3))
    lines = [
        "model_spike_gain = %.4f" % gain,
        "model_spike_gain_db = %.3f" % (20 * math.log10(gain)),
        "model_spike_snr = %.4f" % snr,
        "model_spike_snr_db = %.3f" % (20 * math.log10(snr)),
        "model_spike_peak_out_v = %.5f" % peak,
        "model_spike_peak_snr_db = %.3f" % (20 * math.log10(peak_snr)),
        "model_spike_peak_snr_band_db = %.3f" % (20 * math.log10(band_snr)),
    ]
    with open(os.path.join(params.BUILD, "spikes.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
