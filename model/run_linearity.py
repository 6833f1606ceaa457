#!/usr/bin/env python3
"""1 kHz amplitude sweep of the channel model up to 1 % THD."""

import math
import os
import subprocess
import sys

import params
from extract import ExtractError, parse_figures

FREQ_HZ = 1000.0
START_VPP = 100e-6
STEPS_PER_DECADE = 10
MAX_STEPS = 41
THD_LIMIT_PCT = 1.0
WORKERS = 2


def measure(bench, values, amplitude_vpp):
    """Start one measurement run at one amplitude."""
    command = ["vvp", "-n", bench] + params.plusargs(values) + [
        "+FREQ=%g" % FREQ_HZ, "+AMPL=%.9g" % (amplitude_vpp / 2)]
    return subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def crossing(points):
    """Interpolate the 1 % point on log axes between the last two points."""
    (a0, _, t0), (a1, _, t1) = points[-2], points[-1]
    if t0 <= 0:
        return a1
    fraction = math.log(THD_LIMIT_PCT / t0) / math.log(t1 / t0)
    return a0 * (a1 / a0) ** fraction


def main():
    # Noise would read as distortion at small amplitudes, so the sweep runs noiseless.
    values = dict(params.load(), NOISE_VHZ=0.0)
    bench = os.path.join(params.BUILD, "measure.vvp")
    params.compile_bench("measure", ["boa_channel.sv", "tone_probe.sv", "measure.sv"], bench)
    amplitudes = [START_VPP * 10 ** (k / STEPS_PER_DECADE) for k in range(MAX_STEPS)]

    # sweep two points at a time, up to the first above the limit
    points = []
    for first in range(0, len(amplitudes), WORKERS):
        batch = amplitudes[first:first + WORKERS]
        runs = [(a, measure(bench, values, a)) for a in batch]
        for amplitude, process in runs:
            output, _ = process.communicate()
            try:
                if process.returncode != 0:
                    raise ExtractError("the bench stopped")
                found = parse_figures(output, ["model_gain_db", "model_thd_pct"])
            except ExtractError as error:
                sys.exit("run_linearity: the run at %.4g Vpp failed, %s:\n%s" % (amplitude, error, output))
            if points and points[-1][2] > THD_LIMIT_PCT:
                continue
            points.append((amplitude, found["model_gain_db"], found["model_thd_pct"]))
            print("run_linearity: %.4g Vpp, gain %.3f dB, THD %.4g %%" % points[-1], flush=True)
        if points[-1][2] > THD_LIMIT_PCT:
            break

    # write the table
    path = os.path.join(params.BUILD, "linearity.csv")
    with open(path, "w") as handle:
        handle.write("amplitude_vpp,gain_db,thd_pct\n")
        for point in points:
            handle.write("%.6g,%.6f,%.6g\n" % point)
    print("run_linearity: %d points in %s, noiseless" % (len(points), os.path.relpath(path, params.ROOT)))

    # report the 1 % point
    if points[-1][2] <= THD_LIMIT_PCT:
        print("run_linearity: THD stays below %g %% up to %.4g Vpp" % (THD_LIMIT_PCT, points[-1][0]))
        return
    print("model_thd_1pct_vpp = %.4g" % crossing(points))


if __name__ == "__main__":
    main()
