#!/usr/bin/env python3
"""Spike train on a field potential and an electrode offset through the channel model: spike-band gain and SNR."""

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
BAND_HZ = (300.0, 7.9e3)
PEAK_WINDOW_S = 0.5e-3

# OUT must stay this far inside the swing over the train, or the record is not a recording
SWING_MARGIN_V = 10e-3


def read_samples(path):
    with open(path) as handle:
        return [float(line) for line in handle if line.strip()]


def rms_about_mean(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / len(values))


def band_filter(values, step_s, low_hz, high_hz):
    """Return a record with its spectrum outside one band removed."""
    spectrum = numpy.fft.rfft(numpy.asarray(values, dtype=float))
    frequencies = numpy.fft.rfftfreq(len(values), step_s)
    spectrum[(frequencies < low_hz) | (frequencies > high_hz)] = 0.0
    return numpy.fft.irfft(spectrum, len(values))


def band_rms(values, step_s, low_hz, high_hz):
    """Return the rms of a record within one band, by its spectrum."""
    return float(numpy.sqrt(numpy.mean(band_filter(values, step_s, low_hz, high_hz) ** 2)))


def spike_band_gain(output, spikes, step_s, low_hz, high_hz):
    """Return the gain from the spikes alone to the output, both taken within one band.

    The field potential and the electrode offset lie below the band, so what the output
    holds in band is the spikes as the channel passes them, with any intermodulation.
    """
    if len(output) != len(spikes):
        raise ValueError("the output and the spikes are of different lengths")
    reference = band_rms(spikes, step_s, low_hz, high_hz)
    whole = float(numpy.sqrt(numpy.mean(numpy.asarray(spikes, dtype=float) ** 2)))
    if not reference > 1e-6 * whole:
        raise ValueError("the spikes hold nothing in band")
    return band_rms(output, step_s, low_hz, high_hz) / reference


def inside_swing(values, low_v, high_v, margin_v):
    """Return True if every sample stays margin_v inside the swing."""
    if not values:
        raise ValueError("the record is empty")
    return min(values) > low_v + margin_v and max(values) < high_v - margin_v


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
    source = os.path.join(params.BUILD, "spike_train.txt")
    spikes_only = os.path.join(params.BUILD, "spike_train_spikes.txt")
    noisy = os.path.join(params.BUILD, "spikes_noisy.txt")
    clean = os.path.join(params.BUILD, "spikes_noiseless.txt")
    bench = os.path.join(params.BUILD, "spike_bench.vvp")
    step_s = STEP_NS * 1e-9

    # write the recording and build the bench
    spike_source.generate(source, step_s, spikes_only)
    params.compile_bench("spike_bench", ["boa_channel.sv", "spike_bench.sv"], bench)

    # run the noisy and the noiseless record side by side, same seed and input
    quiet = dict(values, NOISE_VHZ=0.0)
    runs = []
    for name, run_values, output in (("noisy", values, noisy), ("noiseless", quiet, clean)):
        command = ["vvp", "-n", bench] + params.plusargs(run_values) + [
            "+STEP_NS=%g" % STEP_NS, "+SEED=%d" % SEED, "+INPUT=" + source, "+OUTPUT=" + output]
        print("run_spikes: %s run" % name, flush=True)
        runs.append((name, subprocess.Popen(command)))
    for name, process in runs:
        if process.wait() != 0:
            sys.exit("run_spikes: the %s run failed" % name)

    # take the train, after the run-in in which the servo takes up the electrode offset
    lead = int(round(spike_source.LEAD_S / step_s))
    spikes = read_samples(spikes_only)
    out_noisy = read_samples(noisy)[lead:]
    out_clean = read_samples(clean)[lead:]
    if not spikes or len(out_noisy) != len(spikes) or len(out_clean) != len(spikes):
        sys.exit("run_spikes: the records are of different lengths")
    if not inside_swing(out_clean, values["OUT_LOW_V"], values["OUT_HIGH_V"], SWING_MARGIN_V):
        sys.exit("run_spikes: OUT reaches its swing during the train (%.3f to %.3f V)"
                 % (min(out_clean), max(out_clean)))

    # spike gain, and signal over noise, in the spike band
    gain = spike_band_gain(out_clean, spikes, step_s, *BAND_HZ)
    noise = [a - b for a, b in zip(out_noisy, out_clean)]
    snr = band_rms(out_clean, step_s, *BAND_HZ) / band_rms(noise, step_s, *BAND_HZ)

    # spike peaks in band over the noise, in the model's whole band and in the spike band
    times = spike_source.spike_times(random.Random(spike_source.SEED))
    centres = [int(round(t / step_s)) for t in times]
    peak = mean_peak(list(band_filter(out_clean, step_s, *BAND_HZ)), centres, int(round(PEAK_WINDOW_S / step_s)))
    peak_snr = peak / rms_about_mean(noise)
    band_snr = peak / band_rms(noise, step_s, *BAND_HZ)

    # report
    print("run_spikes: %.0f ms of train on %.1f mVpp at %.0f Hz and %.1f mV offset, after a %.0f ms run-in; "
          "OUT %.3f to %.3f V" % (spike_source.STOP_S * 1e3, spike_source.FIELD_VPP * 1e3, spike_source.FIELD_HZ,
                                  spike_source.OFFSET_V * 1e3, spike_source.LEAD_S * 1e3, min(out_clean),
                                  max(out_clean)))
    print("run_spikes: gain and peaks from the noiseless run in %.0f Hz to %.1f kHz, noise from the noisy run "
          "less the noiseless one" % (BAND_HZ[0], BAND_HZ[1] / 1e3))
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
