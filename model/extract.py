#!/usr/bin/env python3
"""Model parameters from block benches, and the model against the channel."""

import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# the thd bench's tone for the fit, differential amplitude in volts: the THD row's 500 uVpp
# Above about 1 mVpp the channel's THD grows much faster than a cubic's, as OUT runs into
# the knees of the second stage and buffer; the model carries those knees from the swing
# bench, so the terms are fitted at one small tone.
FIT_AMPLITUDES_V = (250e-6,)

# the comparison tone, not used in the fit: 1.5 mVpp differential at 1 kHz
CHECK_AMPLITUDE_V = 750e-6

# the noise row's band
BAND_LOW_HZ = 300.0
BAND_HIGH_HZ = 7.9e3

# the model's tone for the gain comparison, small enough to stay linear
GAIN_AMPLITUDE_V = 100e-6

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")

# model parameters, in the order the model reads them
PARAMETERS = ["LS_GAIN", "CORE_GM", "Y_RES", "LP_HZ", "BUF_GAIN", "X_SERVO_HZ", "SERVO_GM_HZ", "SERVO_GM_S",
              "SERVO_I_MAX", "OFFSET_V", "OUT_HIGH_V", "OUT_LOW_V", "KNEE_HIGH_V", "KNEE_LOW_V",
              "KNEE_HIGH_WIDTH_V", "KNEE_LOW_WIDTH_V", "NOISE_VHZ", "A2", "A3"]

# the swing bench's figures
SWING_FIGURES = ["out_high_v", "out_low_v", "knee_high_v", "knee_high_90_v", "knee_low_v", "knee_low_90_v"]

# the thd bench's figures that the fit reads
THD_FIGURES = ["thd_pct", "hd2_pct", "hd3_pct", "h1_phase_deg", "h2_phase_deg", "h3_phase_deg"]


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


def wrap_deg(angle):
    """Return an angle in degrees within (-180, 180]."""
    wrapped = angle - 360.0 * math.floor((angle + 180.0) / 360.0)
    return 180.0 if wrapped == -180.0 else wrapped


def relative_phase_deg(phase_k, phase_1, k):
    """Return harmonic k's phase against k times the fundamental's, in degrees."""
    return wrap_deg(phase_k - k * phase_1)


def harmonic_terms(points):
    """Return (a2, a3) of y = x + a2 x^2 + a3 x^3, fitted to the thd bench at one or more tones.

    Each point holds amplitude_v (differential input amplitude) and the bench's hd2_pct,
    hd3_pct and h1/h2/h3_phase_deg. For x = A sin, HD2 = |a2| A / 2 and HD3 = |a3| A^2 / 4,
    and against a sine the second harmonic lies at -90 deg for a2 > 0 and the third at 180 deg
    for a3 > 0. Each size is the geometric mean over the points (least squares in dB), and each
    sign that of the harmonics' summed part in line with a memoryless term.
    """
    if not points:
        raise ExtractError("no THD point to fit")
    sizes2 = []
    sizes3 = []
    along2 = 0.0
    along3 = 0.0
    for point in points:
        missing = [name for name in ["amplitude_v"] + THD_FIGURES if name not in point]
        if missing:
            raise ExtractError("a THD point lacks %s" % ", ".join(missing))
        amplitude = point["amplitude_v"]
        hd2 = point["hd2_pct"] / 100.0
        hd3 = point["hd3_pct"] / 100.0
        if not amplitude > 0:
            raise ExtractError("THD amplitude must be positive")
        if hd2 < 0 or hd3 < 0:
            raise ExtractError("harmonics must not be negative")
        psi2 = math.radians(relative_phase_deg(point["h2_phase_deg"], point["h1_phase_deg"], 2))
        psi3 = math.radians(relative_phase_deg(point["h3_phase_deg"], point["h1_phase_deg"], 3))
        sizes2.append(2.0 * hd2 / amplitude)
        sizes3.append(4.0 * hd3 / (amplitude * amplitude))
        along2 += -hd2 * math.sin(psi2)
        along3 += -hd3 * math.cos(psi3)
    return signed_mean(sizes2, along2, "HD2"), signed_mean(sizes3, along3, "HD3")


def signed_mean(sizes, along, name):
    """Return the geometric mean of the sizes with the sign of along."""
    if min(sizes) == 0.0:
        return 0.0
    if along == 0.0:
        raise ExtractError("%s lies in quadrature, so its sign is unknown" % name)
    size = math.exp(sum(math.log(value) for value in sizes) / len(sizes))
    return math.copysign(size, along)


def servo_limit(source_a, sink_a):
    """Return the servo transconductor's current limit, the smaller of its two ends."""
    if not (source_a > 0 and sink_a > 0):
        raise ExtractError("the servo's source and sink currents must be positive")
    return min(source_a, sink_a)


def knee_width(half_v, ninety_v):
    """Return the width W of a knee from OUT at half and at 90 % of the gain.

    Past a knee OUT follows v + W exp((v - half) / W) = linear OUT, so the gain is
    1 / (1 + w) with w = exp((v - half) / W) and falls from 90 % to 50 % over W ln 9.
    """
    if not abs(ninety_v) < abs(half_v) or half_v * ninety_v <= 0:
        raise ExtractError("the 90 %% point %g V does not lie inside the half-gain point %g V" % (ninety_v, half_v))
    return abs(half_v - ninety_v) / math.log(9.0)


def swing(figures, offset_v):
    """Return OUT's swing and knees about mid-supply, which must hold the servo's balance point."""
    missing = [name for name in SWING_FIGURES if name not in figures]
    if missing:
        raise ExtractError("the swing lacks %s" % ", ".join(missing))
    high, low = figures["out_high_v"], figures["out_low_v"]
    knee_high, knee_low = figures["knee_high_v"], figures["knee_low_v"]
    if not low < knee_low < offset_v < knee_high < high:
        raise ExtractError("the swing %g < %g < offset %g < %g < %g V is out of order"
                           % (low, knee_low, offset_v, knee_high, high))
    return {"OUT_HIGH_V": high, "OUT_LOW_V": low, "KNEE_HIGH_V": knee_high, "KNEE_LOW_V": knee_low,
            "KNEE_HIGH_WIDTH_V": knee_width(knee_high, figures["knee_high_90_v"]),
            "KNEE_LOW_WIDTH_V": knee_width(knee_low, figures["knee_low_90_v"])}


def lambert_w_exp(z):
    """Return Lambert's W of e^z, the w with w + ln w = z."""
    if z < -30.0:
        return math.exp(z)
    w = z - math.log(z) if z > 1.0 else math.exp(z)
    for _ in range(8):
        w = w * (1.0 + z - math.log(w)) / (1.0 + w)
    return w


def knee_terms(level_v, knees):
    """Return (k2, k3) of the knees about one OUT level: v = v' (dy + k2 dy^2 + k3 dy^3).

    The model's OUT is y - Wh W(e^((y - Kh) / Wh)) + Wl W(e^((Kl - y) / Wl)) of its linear
    value y, and w' = w / (1 + w) of each W(e^z) against z.
    """
    wh = knees["KNEE_HIGH_WIDTH_V"]
    wl = knees["KNEE_LOW_WIDTH_V"]
    high = lambert_w_exp((level_v - knees["KNEE_HIGH_V"]) / wh)
    low = lambert_w_exp((knees["KNEE_LOW_V"] - level_v) / wl)
    first = 1.0 - high / (1.0 + high) - low / (1.0 + low)
    second = -high / (1.0 + high) ** 3 / wh + low / (1.0 + low) ** 3 / wl
    third = -high * (1.0 - 2.0 * high) / (1.0 + high) ** 5 / wh ** 2 - low * (1.0 - 2.0 * low) / (1.0 + low) ** 5 / wl ** 2
    return second / (2.0 * first), third / (6.0 * first)


def residual_terms(a2, a3, gain, k2, k3):
    """Return the input terms that, followed by the knees' k2 and k3 at a gain, give a2 and a3 in all.

    y = gain (x + b2 x^2 + b3 x^3) through v = y + k2 y^2 + k3 y^3 holds
    x^2: b2 + gain k2 and x^3: b3 + 2 b2 gain k2 + gain^2 k3.
    """
    b2 = a2 - gain * k2
    b3 = a3 - 2.0 * b2 * gain * k2 - gain * gain * k3
    return b2, b3


def two_pole_corner(first_hz, second_hz):
    """Return the -3 dB frequency of two real poles in cascade."""
    if first_hz <= 0 or second_hz <= 0:
        raise ExtractError("pole frequencies must be positive")
    a = first_hz * first_hz
    b = second_hz * second_hz
    linear = 1.0 / a + 1.0 / b
    square = (-linear + math.sqrt(linear * linear + 4.0 / (a * b))) * a * b / 2.0
    return math.sqrt(square)


def parameters(stage2, front, servo, swing_figures, noise, fit_points):
    """Return the model's parameters from the figures of the block benches and the fit.

    The thd bench's harmonics hold the knees' share as well, so A2 and A3 are what is
    left once the knees about the output's balance point are taken out.
    """
    values = {
        "LS_GAIN": front["ls_gain"],
        "CORE_GM": front["core_gm"],
        "Y_RES": stage2["y_res_ohm"],
        "LP_HZ": two_pole_corner(front["core_pole_hz"], stage2["y_pole_hz"]),
        "BUF_GAIN": stage2["buf_gain"],
        "X_SERVO_HZ": stage2["x_servo_hz"],
        "SERVO_GM_HZ": y_servo_rate(stage2["y_servo_hz"], stage2["y_res_ohm"], stage2["buf_gain"]),
        "SERVO_GM_S": servo["servo_gm_s"],
        "SERVO_I_MAX": servo_limit(servo["servo_i_source_a"], servo["servo_i_sink_a"]),
        "OFFSET_V": stage2["out_offset_v"],
        "NOISE_VHZ": noise_density(noise["irn_uv"]),
    }
    values.update(swing(swing_figures, values["OFFSET_V"]))
    gain = values["LS_GAIN"] * values["CORE_GM"] * values["Y_RES"] * values["BUF_GAIN"]
    k2, k3 = knee_terms(values["OFFSET_V"], values)
    values["A2"], values["A3"] = residual_terms(*harmonic_terms(fit_points), gain, k2, k3)
    return values


def y_servo_rate(crossover_hz, y_res_ohm, buf_gain):
    """Return the Y servo's rate in the model's terms, from its loop's crossover.

    The model's Y servo crosses at SERVO_GM_HZ x Y_RES x BUF_GAIN.
    """
    if crossover_hz <= 0 or y_res_ohm <= 0 or buf_gain <= 0:
        raise ExtractError("the Y servo's crossover, Y_RES and BUF_GAIN must be positive")
    return crossover_hz / (y_res_ohm * buf_gain)


def gain_error_db(model_db, transistor_db):
    """Return the distance between the two gains, in dB."""
    return abs(model_db - transistor_db)


def thd_error_db(model_pct, transistor_pct):
    """Return the distance between the two THDs, in dB."""
    if not (model_pct > 0 and transistor_pct > 0):
        raise ExtractError("THD must be positive to compare in dB")
    return abs(20.0 * math.log10(model_pct / transistor_pct))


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


def deck_with_params(text, **values):
    """Return a deck with the values of its own .param names replaced."""
    lines = text.splitlines()
    for name, value in values.items():
        pattern = re.compile(r"(\s%s\s*=\s*)\S+" % re.escape(name), re.I)
        hits = [k for k, line in enumerate(lines) if line.lower().startswith(".param") and pattern.search(line)]
        if len(hits) != 1:
            raise ExtractError("the deck sets .param %s %d times, not once" % (name, len(hits)))
        lines[hits[0]] = pattern.sub(lambda match: match.group(1) + str(value), lines[hits[0]], count=1)
    return "\n".join(lines) + "\n"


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
    print("extract: running the model at %g Hz, %g V" % (frequency_hz, amplitude_v), file=sys.stderr)
    result = subprocess.run(["vvp", "-n", build] + args, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "model_%s.log" % tag), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ExtractError("the model failed: %s" % result.stderr.strip()[-200:])
    return parse_figures(result.stdout, ["model_gain_db", "model_thd_pct", "model_hd2_pct", "model_hd3_pct",
                                         "model_f_hp_hz", "model_f_lp_hz"])


def run_thd(name, amplitude_v, header, netlist, folder):
    """Run the channel's thd bench at one differential amplitude and return its figures."""
    text = deck_from_bench(os.path.join(ROOT, "benches", "thd.sp"), header, netlist)
    # the bench's amp is one electrode's share of the differential amplitude
    text = deck_with_params(text, amp="%.9g" % (amplitude_v / 2.0))
    figures = parse_figures(simulate(name, text, folder), THD_FIGURES)
    figures["amplitude_v"] = amplitude_v
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    # second stage, buffer and both servos, which also give the levels of X and TRIM
    text = deck_from_template(os.path.join(ROOT, "model", "benches", "stage2.sp"),
                              header=header, netlist=netlist)
    stage2 = parse_figures(simulate("stage2", text, folder),
                           ["out_offset_v", "x_v", "trim_v", "y_res_ohm", "buf_gain", "y_pole_hz",
                            "x_servo_hz", "y_servo_hz"])

    # level shifters and core, with X held at that level
    text = deck_from_template(os.path.join(ROOT, "model", "benches", "front.sp"),
                              header=header, netlist=netlist, root=ROOT, xv="%.6f" % stage2["x_v"])
    front = parse_figures(simulate("front", text, folder), ["ls_gain", "core_gm", "core_pole_hz"])

    # the Y servo's transconductor alone over a wide input, X and TRIM at their levels
    text = deck_from_template(os.path.join(ROOT, "model", "benches", "servo.sp"), header=header,
                              netlist=netlist, xv="%.6f" % stage2["x_v"], trimv="%.6f" % stage2["trim_v"])
    servo = parse_figures(simulate("servo", text, folder), ["servo_i_source_a", "servo_i_sink_a", "servo_gm_s"])

    # the highest and lowest OUT of the second stage and buffer
    text = deck_from_template(os.path.join(ROOT, "model", "benches", "swing.sp"), header=header, netlist=netlist)
    swing_figures = parse_figures(simulate("swing", text, folder), SWING_FIGURES)

    # noise density, and the THD points that the second- and third-order terms are fitted to
    noise = parse_figures(simulate("noise", deck_from_bench(
        os.path.join(ROOT, "benches", "noise.sp"), header, netlist), folder), ["irn_uv"])
    fit_points = [run_thd("thd_fit%d" % k, amplitude, header, netlist, folder)
                  for k, amplitude in enumerate(FIT_AMPLITUDES_V, 1)]

    # write the parameters for the record and the long records
    params = parameters(stage2, front, servo, swing_figures, noise, fit_points)
    with open(os.path.join(folder, "params.txt"), "w") as handle:
        for name in PARAMETERS:
            handle.write("%s %.9g\n" % (name, params[name]))

    # model at 1 kHz against the whole channel's transistor AC
    model = run_model(params, folder, "gain", 1e3, GAIN_AMPLITUDE_V)
    channel = parse_figures(simulate("ac", deck_from_bench(
        os.path.join(ROOT, "benches", "ac.sp"), header, netlist), folder), ["gain_1k_db"])

    # model THD against the transistors' at a tone that the fit did not use
    # The model runs are noiseless, since in-band noise would read as harmonics.
    check = run_thd("thd_check", CHECK_AMPLITUDE_V, header, netlist, folder)
    model_check = run_model(params, folder, "thd_check", 1e3, CHECK_AMPLITUDE_V, quiet=True)
    model_fit = run_model(params, folder, "thd_fit", 1e3, FIT_AMPLITUDES_V[0], quiet=True)

    # report
    for name in PARAMETERS:
        print("%s = %.6g" % (name.lower(), params[name]))
    print("servo_i_source_a = %.4g" % servo["servo_i_source_a"])
    print("servo_i_sink_a = %.4g" % servo["servo_i_sink_a"])
    print("model_gain_db = %.4f" % model["model_gain_db"])
    print("transistor_gain_db = %.4f" % channel["gain_1k_db"])
    print("model_f_hp_hz = %.3f" % model["model_f_hp_hz"])
    print("model_f_lp_hz = %.1f" % model["model_f_lp_hz"])
    print("model_thd_pct = %.4f" % model_check["model_thd_pct"])
    print("model_hd2_pct = %.4f" % model_check["model_hd2_pct"])
    print("model_hd3_pct = %.4f" % model_check["model_hd3_pct"])
    print("transistor_thd_pct = %.4f" % check["thd_pct"])
    print("transistor_hd2_pct = %.4f" % check["hd2_pct"])
    print("transistor_hd3_pct = %.4f" % check["hd3_pct"])
    print("model_thd_fit_pct = %.4f" % model_fit["model_thd_pct"])
    print("transistor_thd_fit_pct = %.4f" % fit_points[0]["thd_pct"])
    print("gain_error_db = %.4f" % gain_error_db(model["model_gain_db"], channel["gain_1k_db"]))
    print("thd_error_db = %.4f" % thd_error_db(model_check["model_thd_pct"], check["thd_pct"]))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ExtractError, KeyError, OSError) as error:
        print("extract: %s" % error, file=sys.stderr)
        sys.exit(1)
