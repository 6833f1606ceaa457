#!/usr/bin/env python3
"""Four channel models and the sequencer on four spike trains: each channel's spike gain and 1 kHz gain from the ADC's samples."""

import math
import os
import random
import subprocess
import sys

import numpy

import params
import run_spikes
import spike_source

STEP_NS = 1000.0
CHANNELS = 4

# the sequencer's frame: four slots of four 2 us clocks, one sample a channel
FRAME_NS = 32000.0

# each channel's spike train seed, field potential and electrode offset
SEEDS = (11, 12, 13, 14)
FIELD_HZ = (20.0, 13.0, 27.0, 9.0)
OFFSETS_V = (5e-3, -3e-3, 2e-3, -4e-3)

# 500 uVpp at 1 kHz on every channel, measured after the servos settle
TONE_HZ = 1000.0
TONE_V = 250e-6
TONE_SETTLE_S = 0.2
TONE_MEASURE_S = 0.1

# a tone's samples must follow the fitted sine to within this share of its amplitude
TONE_RESIDUAL_LIMIT = 0.05

ROOT = params.ROOT
SOURCES = ["rtl/boa_seq.sv", "model/boa_channel.sv", "model/mux_model.sv", "model/array_model.sv", "model/array_bench.sv"]


def channel_train(seed, step_s):
    """Return one channel's spikes alone over the train, as spike_source draws them, from its own seed."""
    rng = random.Random(seed)
    times = spike_source.spike_times(rng)
    peaks = [spike_source.PEAK_V * rng.uniform(0.6, 1.0) for _ in times]
    return numpy.asarray(spike_source.waveform(times, peaks, step_s)), len(times)


def spike_record(step_s):
    """Return the four inputs, the run-in in samples, and each channel's spikes and count."""
    lead = int(round(spike_source.LEAD_S / step_s))
    inputs = []
    trains = []
    for seed, field_hz, offset_v in zip(SEEDS, FIELD_HZ, OFFSETS_V):
        spikes, count = channel_train(seed, step_s)
        time_s = numpy.arange(lead + len(spikes)) * step_s
        ground = offset_v + spike_source.FIELD_VPP / 2 * numpy.sin(2 * math.pi * field_hz * time_s)
        ground[lead:] += spikes
        inputs.append(ground)
        trains.append((spikes, count))
    return numpy.column_stack(inputs), lead, trains


def tone_record(step_s):
    """Return the four inputs of the 1 kHz record, each channel's tone a quarter turn on from the last."""
    time_s = numpy.arange(int(round((TONE_SETTLE_S + TONE_MEASURE_S) / step_s))) * step_s
    return numpy.column_stack([TONE_V * numpy.sin(2 * math.pi * TONE_HZ * time_s + channel * math.pi / 2)
                               for channel in range(CHANNELS)])


def read_samples(path):
    """Read the ADC's samples: channel, time in ns and level a line; return times and levels for each channel."""
    times = [[] for _ in range(CHANNELS)]
    levels = [[] for _ in range(CHANNELS)]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            try:
                if len(fields) != 3:
                    raise ValueError
                channel, time_ns, level = int(fields[0]), float(fields[1]), float(fields[2])
            except ValueError:
                raise ValueError("%s:%d: not a sample: %r" % (path, number, line))
            if not 0 <= channel < CHANNELS or not math.isfinite(time_ns) or not math.isfinite(level):
                raise ValueError("%s:%d: not a sample: %r" % (path, number, line))
            times[channel].append(time_ns)
            levels[channel].append(level)
    for channel in range(CHANNELS):
        if len(times[channel]) < 2:
            raise ValueError("%s: channel %d has %d samples" % (path, channel, len(times[channel])))
        steps = numpy.diff(times[channel])
        if numpy.max(numpy.abs(steps - FRAME_NS)) > 1e-3:
            raise ValueError("%s: channel %d is not sampled once a frame" % (path, channel))
    return [numpy.asarray(t) for t in times], [numpy.asarray(v) for v in levels]


def input_index(time_ns, step_ns):
    """Return the index of the last input step that a model's output holds at a sample.

    Inputs change half a step after each model update, so the update at k steps
    has taken input k - 1.
    """
    return numpy.floor(numpy.asarray(time_ns) / step_ns + 1e-9).astype(int) - 1


def train_samples(times_ns, levels, spikes, lead, step_ns):
    """Return one channel's samples within the train, and its spikes at the same instants."""
    index = input_index(times_ns, step_ns) - lead
    keep = (index >= 0) & (index < len(spikes))
    if numpy.count_nonzero(keep) < 2:
        raise ValueError("no sample lies in the train")
    return numpy.asarray(levels)[keep], numpy.asarray(spikes)[index[keep]]


def sampled_spike_gain(levels, spikes):
    """Return the spike-band gain of one channel's samples against its spikes at the same instants."""
    return run_spikes.spike_band_gain(list(levels), list(spikes), FRAME_NS * 1e-9, *run_spikes.BAND_HZ)


def tone_gain(times_ns, levels, frequency_hz, amplitude_v, start_s, stop_s):
    """Return the gain of a sampled tone over one window, by a least-squares sine and offset."""
    time_s = numpy.asarray(times_ns) * 1e-9
    keep = (time_s >= start_s) & (time_s < stop_s)
    if numpy.count_nonzero(keep) < 8:
        raise ValueError("too few samples in the window")
    phase = 2 * math.pi * frequency_hz * time_s[keep]
    basis = numpy.column_stack([numpy.cos(phase), numpy.sin(phase), numpy.ones_like(phase)])
    fit, _, _, _ = numpy.linalg.lstsq(basis, numpy.asarray(levels)[keep], rcond=None)
    amplitude = math.hypot(fit[0], fit[1])
    residual = numpy.sqrt(numpy.mean((numpy.asarray(levels)[keep] - basis @ fit) ** 2))
    if not amplitude > 0 or residual > TONE_RESIDUAL_LIMIT * amplitude:
        raise ValueError("the samples do not follow a %.0f Hz tone (residual %.3g of %.3g V)"
                         % (frequency_hz, residual, amplitude))
    return amplitude / amplitude_v


def write_inputs(path, inputs):
    numpy.savetxt(path, inputs, fmt="%.9e")


def run_bench(bench, values, input_path, output_path):
    command = ["vvp", "-n", bench] + params.plusargs(values) + [
        "+STEP_NS=%g" % STEP_NS, "+INPUT=" + input_path, "+OUTPUT=" + output_path]
    return subprocess.Popen(command)


def main():
    values = dict(params.parse(params.TYPICAL_FILE), NOISE_VHZ=0.0)
    os.makedirs(params.BUILD, exist_ok=True)
    step_s = STEP_NS * 1e-9
    bench = os.path.join(params.BUILD, "array_bench.vvp")
    measure = os.path.join(params.BUILD, "measure.vvp")
    paths = {name: os.path.join(params.BUILD, "array_%s.txt" % name)
             for name in ("spike_input", "spike_samples", "tone_input", "tone_samples")}

    # build the benches
    print("run_array: building the array bench and the model's measure bench", flush=True)
    subprocess.run(["iverilog", "-g2012", "-s", "array_bench", "-o", bench] +
                   [os.path.join(ROOT, source) for source in SOURCES], check=True)
    params.compile_bench("measure", ["boa_channel.sv", "tone_probe.sv", "measure.sv"], measure)

    # write both records
    inputs, lead, trains = spike_record(step_s)
    write_inputs(paths["spike_input"], inputs)
    write_inputs(paths["tone_input"], tone_record(step_s))
    for channel, (_, count) in enumerate(trains):
        print("run_array: channel %d, seed %d, %d spikes on %.1f mVpp at %.0f Hz and %.1f mV offset"
              % (channel, SEEDS[channel], count, spike_source.FIELD_VPP * 1e3, FIELD_HZ[channel],
                 OFFSETS_V[channel] * 1e3), flush=True)

    # run the spike record and the tone record side by side
    print("run_array: %.1f s spike record and %.1f s tone record, noiseless, model/params_tt.txt"
          % (len(inputs) * step_s, TONE_SETTLE_S + TONE_MEASURE_S), flush=True)
    runs = [("spike", run_bench(bench, values, paths["spike_input"], paths["spike_samples"])),
            ("tone", run_bench(bench, values, paths["tone_input"], paths["tone_samples"]))]
    for name, process in runs:
        if process.wait() != 0:
            sys.exit("run_array: the %s record failed" % name)

    # the model's own 1 kHz gain without the sequencer, for comparison
    result = subprocess.run(["vvp", "-n", measure] + params.plusargs(values) +
                            ["+FREQ=%g" % TONE_HZ, "+AMPL=%g" % TONE_V], capture_output=True, text=True)
    continuous = [line.split("=")[1] for line in result.stdout.splitlines() if line.startswith("model_gain_db =")]
    if result.returncode != 0 or len(continuous) != 1:
        sys.exit("run_array: the measure bench failed\n" + result.stdout + result.stderr)

    # each channel's gains from its samples
    try:
        spike_times, spike_levels = read_samples(paths["spike_samples"])
        tone_times, tone_levels = read_samples(paths["tone_samples"])
        lines = []
        for channel in range(CHANNELS):
            spikes = trains[channel][0]
            expected = len(inputs) * STEP_NS / FRAME_NS
            if abs(len(spike_times[channel]) - expected) > 2:
                raise ValueError("channel %d has %d samples of the %d that the record holds"
                                 % (channel, len(spike_times[channel]), expected))
            levels, reference = train_samples(spike_times[channel], spike_levels[channel], spikes, lead, STEP_NS)
            if not run_spikes.inside_swing(list(levels), values["OUT_LOW_V"], values["OUT_HIGH_V"],
                                           run_spikes.SWING_MARGIN_V):
                raise ValueError("channel %d reaches its swing during the train" % channel)
            gain = sampled_spike_gain(levels, reference)
            tone = tone_gain(tone_times[channel], tone_levels[channel], TONE_HZ, TONE_V, TONE_SETTLE_S,
                             TONE_SETTLE_S + TONE_MEASURE_S)
            lines += ["array_spike_gain_ch%d_db = %.3f" % (channel, 20 * math.log10(gain)),
                      "array_gain_1k_ch%d_db = %.3f" % (channel, 20 * math.log10(tone))]
    except (OSError, ValueError) as error:
        sys.exit("run_array: %s" % error)
    lines.append("model_gain_1k_db = %.3f" % float(continuous[0]))

    # report
    print("run_array: each channel sampled once a %.0f us frame; spike gain in %.0f Hz to %.1f kHz after a %.0f ms "
          "run-in, 1 kHz gain fitted over %.0f to %.0f ms" % (FRAME_NS / 1e3, run_spikes.BAND_HZ[0],
                                                              run_spikes.BAND_HZ[1] / 1e3, spike_source.LEAD_S * 1e3,
                                                              TONE_SETTLE_S * 1e3,
                                                              (TONE_SETTLE_S + TONE_MEASURE_S) * 1e3))
    with open(os.path.join(params.BUILD, "array.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
