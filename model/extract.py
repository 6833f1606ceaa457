#!/usr/bin/env python3
"""Model parameters from block benches, and the model against the channel."""

import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# the THD bench's tone, differential amplitude in volts
THD_AMPLITUDE_V = 250e-6

# the noise row's band
BAND_LOW_HZ = 300.0
BAND_HIGH_HZ = 7.9e3

# the model's tone for the gain comparison, small enough to stay linear
GAIN_AMPLITUDE_V = 100e-6

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")

# model parameters, in the order the model reads them
PARAMETERS = ["LS_GAIN", "CORE_GM", "Y_RES", "LP_HZ", "BUF_GAIN", "SERVO_GM_HZ",
              "OFFSET_V", "NOISE_VHZ", "C3"]


class ExtractError(Exception):
    """A simulation or a figure that cannot be used."""


def parse_figures(text, names):
    """Return the named figures from simulator output, or fail."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ExtractError("%s is not a number: %s" % (match.group(1), match.group(2)))
            if math.isnan(value) or math.isinf(value):
                raise ExtractError("%s is not finite" % match.group(1))
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ExtractError("no figure for %s" % ", ".join(missing))
    return found


def noise_density(irn_uv):
    """Return the white input noise density in V/sqrt(Hz) of an in-band rms."""
    if irn_uv <= 0:
        raise ExtractError("input noise must be positive")
    return irn_uv * 1e-6 / math.sqrt(BAND_HIGH_HZ - BAND_LOW_HZ)


def compression(thd_pct, amplitude_v=THD_AMPLITUDE_V):
    """Return C3 so that x - C3 x^3 gives the THD at the amplitude as HD3."""
    if thd_pct < 0 or amplitude_v <= 0:
        raise ExtractError("THD and amplitude must not be negative")
    return 4.0 * (thd_pct / 100.0) / (amplitude_v * amplitude_v)


def two_pole_corner(first_hz, second_hz):
    """Return the -3 dB frequency of two real poles in cascade."""
    if first_hz <= 0 or second_hz <= 0:
        raise ExtractError("pole frequencies must be positive")
    a = first_hz * first_hz
    b = second_hz * second_hz
    linear = 1.0 / a + 1.0 / b
    square = (-linear + math.sqrt(linear * linear + 4.0 / (a * b))) * a * b / 2.0
    return math.sqrt(square)


def parameters(stage2, front, noise, thd):
    """Return the model's parameters from the figures of the four benches."""
    return {
        "LS_GAIN": front["ls_gain"],
        "CORE_GM": front["core_gm"],
        "Y_RES": stage2["y_res_ohm"],
        "LP_HZ": two_pole_corner(front["core_pole_hz"], stage2["y_pole_hz"]),
        "BUF_GAIN": stage2["buf_gain"],
        "SERVO_GM_HZ": stage2["servo_gm_hz"],
        "OFFSET_V": stage2["out_offset_v"],
        "NOISE_VHZ": noise_density(noise["irn_uv"]),
        "C3": compression(thd["thd_pct"]),
    }


def gain_error_db(model_db, transistor_db):
    """Return the distance between the two gains, in dB."""
    return abs(model_db - transistor_db)


def deck_from_bench(path, header, netlist):
    """Return a channel bench with the signoff header and cells included."""
    folder = os.path.dirname(os.path.abspath(path))
    lines = open(path).read().splitlines()
    out = [lines[0], ".include %s" % header, ".include %s" % netlist]
    for line in lines[1:]:
        match = re.match(r"^\.include\s+(\S+)", line, re.I)
        if match:
            line = ".include %s" % os.path.normpath(os.path.join(folder, match.group(1)))
        out.append(line)
    return "\n".join(out) + "\n"


def deck_from_template(path, **values):
    """Return a model bench with its placeholders filled in."""
    text = open(path).read()
    for name, value in values.items():
        text = text.replace("{%s}" % name, str(value))
    return text


def simulate(name, text, folder):
    """Run one deck in ngspice and return its output."""
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(text)
    print("extract: simulating %s" % name, file=sys.stderr)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ExtractError("ngspice failed on %s" % name)
    return result.stdout


def run_model(params, folder, tag, frequency_hz, amplitude_v, quiet=False):
    """Run the model in Icarus at one tone and return its figures."""
    build = os.path.join(folder, "model.vvp")
    if not os.path.exists(build):
        sources = [os.path.join(ROOT, "model", name) for name in ("boa_channel.sv", "tone_probe.sv", "measure.sv")]
        result = subprocess.run(["iverilog", "-g2012", "-s", "measure", "-o", build] + sources,
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise ExtractError("iverilog failed: %s" % result.stderr.strip())
    values = dict(params, NOISE_VHZ=0.0) if quiet else params
    args = ["+%s=%.9g" % (name, values[name]) for name in PARAMETERS]
    args += ["+FREQ=%g" % frequency_hz, "+AMPL=%g" % amplitude_v]
    print("extract: running the model at %g Hz" % frequency_hz, file=sys.stderr)
    result = subprocess.run(["vvp", "-n", build] + args, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "model_%s.log" % tag), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ExtractError("the model failed: %s" % result.stderr.strip()[-200:])
    return parse_figures(result.stdout, ["model_gain_db", "model_thd_pct", "model_f_hp_hz", "model_f_lp_hz"])


def main():
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    # second stage, buffer and servo, which also give the level of X
    text = deck_from_template(os.path.join(ROOT, "model", "benches", "stage2.sp"),
                              header=header, netlist=netlist)
    stage2 = parse_figures(simulate("stage2", text, folder),
                           ["out_offset_v", "x_v", "y_res_ohm", "buf_gain", "servo_gm_hz", "y_pole_hz"])

    # level shifters and core, with X held at that level
    text = deck_from_template(os.path.join(ROOT, "model", "benches", "front.sp"),
                              header=header, netlist=netlist, root=ROOT, xv="%.6f" % stage2["x_v"])
    front = parse_figures(simulate("front", text, folder), ["ls_gain", "core_gm", "core_pole_hz"])

    # noise density and the THD that the compression is fitted to
    noise = parse_figures(simulate("noise", deck_from_bench(
        os.path.join(ROOT, "benches", "noise.sp"), header, netlist), folder), ["irn_uv"])
    thd = parse_figures(simulate("thd", deck_from_bench(
        os.path.join(ROOT, "benches", "thd.sp"), header, netlist), folder), ["thd_pct"])

    # write the parameters for the record and the long records
    params = parameters(stage2, front, noise, thd)
    with open(os.path.join(folder, "params.txt"), "w") as handle:
        for name in PARAMETERS:
            handle.write("%s %.9g\n" % (name, params[name]))

    # model at 1 kHz against the whole channel's transistor AC
    # The THD run is noiseless, since in-band noise would read as harmonics.
    model = run_model(params, folder, "gain", 1e3, GAIN_AMPLITUDE_V)
    fitted = run_model(params, folder, "thd", 1e3, THD_AMPLITUDE_V, quiet=True)
    channel = parse_figures(simulate("ac", deck_from_bench(
        os.path.join(ROOT, "benches", "ac.sp"), header, netlist), folder), ["gain_1k_db"])

    # report
    for name in PARAMETERS:
        print("%s = %.6g" % (name.lower(), params[name]))
    print("model_gain_db = %.4f" % model["model_gain_db"])
    print("transistor_gain_db = %.4f" % channel["gain_1k_db"])
    print("model_f_hp_hz = %.3f" % model["model_f_hp_hz"])
    print("model_f_lp_hz = %.1f" % model["model_f_lp_hz"])
    print("model_thd_pct = %.4f" % fitted["model_thd_pct"])
    print("transistor_thd_pct = %.4f" % thd["thd_pct"])
    print("gain_error_db = %.4f" % gain_error_db(model["model_gain_db"], channel["gain_1k_db"]))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ExtractError, KeyError, OSError) as error:
        print("extract: %s" % error, file=sys.stderr)
        sys.exit(1)
