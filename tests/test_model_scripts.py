#!/usr/bin/env python3
"""Cases for the model's parameter extraction and long records."""

import math
import os
import random
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))

from case_count import Cases  # noqa: E402

import extract  # noqa: E402
import params  # noqa: E402
import run_linearity  # noqa: E402
import run_spikes  # noqa: E402
import spike_source  # noqa: E402
import thd_points  # noqa: E402

CASES = Cases("test_model_scripts")
check = CASES.check


def raises(function, *args):
    """Return True if the call stops with an extraction error."""
    try:
        function(*args)
    except extract.ExtractError:
        return True
    return False


def stops(function, *args):
    """Return True if the call stops a long-record script."""
    try:
        function(*args)
    except (SystemExit, ValueError):
        return True
    return False


def main():
    # parse figures from simulator output
    text = "Circuit: x\nls_gain = 8.406790e-01\ncore_gm              =  1.391204e-04 at=  1.0e+03\n"
    figures = extract.parse_figures(text, ["ls_gain", "core_gm"])
    check("parse known figures", figures == {"ls_gain": 0.840679, "core_gm": 1.391204e-4})
    check("missing figure fails", raises(extract.parse_figures, text, ["ls_gain", "y_res_ohm"]))
    check("garbled figure fails", raises(extract.parse_figures, "ls_gain = abc\n", ["ls_gain"]))
    check("nan figure fails", raises(extract.parse_figures, "ls_gain = nan\n", ["ls_gain"]))

    # noise density, 0.1 uV/sqrt(Hz) over the 7.6 kHz band
    density = extract.noise_density(0.1 * math.sqrt(7600.0))
    check("noise density known answer", abs(density - 1e-7) < 1e-12)
    check("negative noise fails", raises(extract.noise_density, -1.0))

    # phases wrapped into (-180, 180], and a harmonic's phase against k times the fundamental's
    check("wrap known answers", [extract.wrap_deg(a) for a in (190.0, -190.0, 180.0, -180.0, 540.0, 0.0)]
          == [-170.0, 170.0, 180.0, 180.0, 180.0, 0.0])
    check("relative phase known answer", abs(extract.relative_phase_deg(170.0, -5.0, 2) - 180.0) < 1e-12
          and abs(extract.relative_phase_deg(-100.0, -5.0, 3) + 85.0) < 1e-12)

    # second- and third-order terms: 0.5 % HD2 and 0.25 % HD3 at 250 uV, so |a2| = 40 and |a3| = 1.6e5,
    # with each sign from the phase of a memoryless term against a fundamental at -3 deg
    def point(amplitude, hd2, hd3, psi2, psi3, phase1=-3.0):
        def wrapped(angle):
            return (angle + 180.0) % 360.0 - 180.0
        return {"amplitude_v": amplitude, "thd_pct": math.hypot(hd2, hd3), "hd2_pct": hd2, "hd3_pct": hd3,
                "h1_phase_deg": phase1, "h2_phase_deg": wrapped(psi2 + 2 * phase1),
                "h3_phase_deg": wrapped(psi3 + 3 * phase1)}

    def near(pair, a2, a3):
        return abs(pair[0] / a2 - 1) < 1e-9 and abs(pair[1] / a3 - 1) < 1e-9

    check("terms, both positive", near(extract.harmonic_terms([point(250e-6, 0.5, 0.25, -90, 180)]), 40, 1.6e5))
    check("terms, both negative", near(extract.harmonic_terms([point(250e-6, 0.5, 0.25, 90, 0)]), -40, -1.6e5))
    check("terms, mixed signs", near(extract.harmonic_terms([point(250e-6, 0.5, 0.25, -90, 0)]), 40, -1.6e5)
          and near(extract.harmonic_terms([point(250e-6, 0.5, 0.25, 90, 180)]), -40, 1.6e5))
    check("terms, phases off the axis", near(extract.harmonic_terms([point(250e-6, 0.5, 0.25, -130, 140)]),
                                             40, 1.6e5))
    check("terms, phase wrapped past 180", near(extract.harmonic_terms([point(250e-6, 0.5, 0.25, 90, 180, 170)]),
                                                -40, 1.6e5))

    # two tones: a2 of 40 and 160, a3 of 1.6e5 and 6.4e5 give the geometric means 80 and 3.2e5, either order
    low = point(250e-6, 0.5, 0.25, 90, 0)
    high = point(500e-6, 4.0, 4.0, 90, 0)
    check("terms, two tones", near(extract.harmonic_terms([low, high]), -80, -3.2e5))
    check("terms, two tones either order", extract.harmonic_terms([low, high]) == extract.harmonic_terms([high, low]))

    # the sign follows the larger part in line with a memoryless term
    weak = point(250e-6, 0.1, 0.05, -90, 180)
    check("terms, sign of the larger part", extract.harmonic_terms([weak, high])[0] < 0
          and extract.harmonic_terms([high, weak])[1] < 0)
    check("terms, no harmonic", extract.harmonic_terms([point(250e-6, 0.0, 0.0, 0, 0)]) == (0.0, 0.0))
    check("terms, no point fails", raises(extract.harmonic_terms, []))
    check("terms, negative harmonic fails", raises(extract.harmonic_terms, [point(250e-6, -0.5, 0.25, 90, 0)]))
    check("terms, zero amplitude fails", raises(extract.harmonic_terms, [point(0.0, 0.5, 0.25, 90, 0)]))
    check("terms, quadrature fails", raises(extract.harmonic_terms, [point(250e-6, 0.5, 0.25, 0, 90)]))
    lacking = dict(low)
    del lacking["h2_phase_deg"]
    check("terms, missing phase fails", raises(extract.harmonic_terms, [lacking]))

    # servo limit, the smaller end in either order
    check("servo limit known answer", extract.servo_limit(10.4e-12, 9.9e-12) == 9.9e-12)
    check("servo limit either order", extract.servo_limit(9.9e-12, 10.4e-12) == 9.9e-12)
    check("servo limit, zero end fails", raises(extract.servo_limit, 0.0, 9.9e-12))
    check("servo limit, negative end fails", raises(extract.servo_limit, 9.9e-12, -9.9e-12))

    # knee width: 90 % to 50 % of the gain over W ln 9, above and below mid-supply
    check("knee width known answer", abs(extract.knee_width(0.5, 0.5 - 0.05 * math.log(9)) - 0.05) < 1e-12
          and abs(extract.knee_width(-0.8, -0.8 + 0.07 * math.log(9)) - 0.07) < 1e-12)
    check("knee width, 90 % outside fails", raises(extract.knee_width, 0.4, 0.5))
    check("knee width, sides mixed fails", raises(extract.knee_width, 0.4, -0.1))

    # swing and knees about mid-supply, which must hold the offset
    ln9 = math.log(9)
    figures = {"out_high_v": 0.65, "out_low_v": -0.9, "knee_high_v": 0.49, "knee_high_90_v": 0.49 - 0.05 * ln9,
               "knee_low_v": -0.83, "knee_low_90_v": -0.83 + 0.07 * ln9}
    limits = extract.swing(figures, 1e-3)
    check("swing known answer", limits["OUT_HIGH_V"] == 0.65 and limits["OUT_LOW_V"] == -0.9
          and limits["KNEE_HIGH_V"] == 0.49 and limits["KNEE_LOW_V"] == -0.83
          and abs(limits["KNEE_HIGH_WIDTH_V"] - 0.05) < 1e-12 and abs(limits["KNEE_LOW_WIDTH_V"] - 0.07) < 1e-12)
    check("swing, offset past a knee fails", raises(extract.swing, figures, 0.5) and raises(extract.swing, figures, -0.85))
    check("swing, knee past the end fails", raises(extract.swing, dict(figures, knee_high_v=0.7), 1e-3)
          and raises(extract.swing, dict(figures, knee_low_v=-0.95), 1e-3))
    check("swing, swapped ends fail", raises(extract.swing, dict(figures, out_high_v=-0.9, out_low_v=0.65), 1e-3))
    lacking = dict(figures)
    del lacking["knee_low_90_v"]
    check("swing, missing knee fails", raises(extract.swing, lacking, 1e-3))

    # Lambert's W of e^z: w + ln w = z, with W(e) = 1 and W(e^z) = e^z far below
    check("lambert W known answers", extract.lambert_w_exp(1.0) == 1.0
          and abs(extract.lambert_w_exp(-40.0) - math.exp(-40.0)) < 1e-30
          and all(abs(w + math.log(w) - z) < 1e-12 for z in (-29.9, -5.0, 0.0, 0.5, 3.0, 60.0)
                  for w in [extract.lambert_w_exp(z)]))

    # knee terms against the knee's own curvature, taken numerically, on either side
    def knee_out(y, knees):
        return (y - knees["KNEE_HIGH_WIDTH_V"] * extract.lambert_w_exp((y - knees["KNEE_HIGH_V"]) / knees["KNEE_HIGH_WIDTH_V"])
                + knees["KNEE_LOW_WIDTH_V"] * extract.lambert_w_exp((knees["KNEE_LOW_V"] - y) / knees["KNEE_LOW_WIDTH_V"]))

    def numeric_terms(level, knees, step=1e-3):
        values = [knee_out(level + k * step, knees) for k in (-2, -1, 0, 1, 2)]
        first = (values[3] - values[1]) / (2 * step)
        second = (values[3] - 2 * values[2] + values[1]) / step ** 2
        third = (values[4] - 2 * values[3] + 2 * values[1] - values[0]) / (2 * step ** 3)
        return second / (2 * first), third / (6 * first)

    for level in (0.0, 0.3, -0.6):
        terms = extract.knee_terms(level, limits)
        numeric = numeric_terms(level, limits)
        check("knee terms at %g V" % level, abs(terms[0] / numeric[0] - 1) < 1e-3 and abs(terms[1] / numeric[1] - 1) < 1e-2)
    check("knee terms, sign above and below", extract.knee_terms(0.3, limits)[0] < 0 < extract.knee_terms(-0.6, limits)[0])

    # residual terms: the knees' k2 and k3 after b2 and b3 give back a2 and a3
    b2, b3 = extract.residual_terms(-20.0, -5e4, 500.0, 0.01, -0.02)
    check("residual terms known answer", abs(b2 - (-20.0 - 5.0)) < 1e-9
          and abs(b3 - (-5e4 - 2 * (-25.0) * 500 * 0.01 + 500 ** 2 * 0.02)) < 1e-6)
    check("residual terms, no knee", extract.residual_terms(-20.0, -5e4, 500.0, 0.0, 0.0) == (-20.0, -5e4))

    # two poles, equal and far apart, in both orders
    check("two equal poles", abs(extract.two_pole_corner(1e4, 1e4) - 1e4 * math.sqrt(math.sqrt(2) - 1)) < 1e-3)
    check("dominant pole", abs(extract.two_pole_corner(1e3, 1e7) - 1e3) < 0.1)
    check("poles in either order", extract.two_pole_corner(3e4, 8e4) == extract.two_pole_corner(8e4, 3e4))
    check("zero pole fails", raises(extract.two_pole_corner, 0.0, 1e4))

    # gain error, model above and below the transistors
    check("gain error, model high", abs(extract.gain_error_db(54.2, 54.0) - 0.2) < 1e-9)
    check("gain error, model low", abs(extract.gain_error_db(53.8, 54.0) - 0.2) < 1e-9)

    # THD error, model above and below the transistors by a factor of 2
    check("thd error, model high", abs(extract.thd_error_db(1.0, 0.5) - 20 * math.log10(2)) < 1e-9)
    check("thd error, model low", abs(extract.thd_error_db(0.5, 1.0) - 20 * math.log10(2)) < 1e-9)
    check("thd error, zero fails", raises(extract.thd_error_db, 0.0, 1.0) and raises(extract.thd_error_db, 1.0, 0.0))

    # Y servo rate from its crossover: 23.52 Hz over 4 MOhm and 0.98 is 6e-6, and a zero fails
    check("y servo rate known answer", abs(extract.y_servo_rate(23.52, 4e6, 0.98) - 6e-6) < 1e-12)
    check("y servo rate, half the crossover halves it",
          abs(extract.y_servo_rate(11.76, 4e6, 0.98) - 3e-6) < 1e-12)
    check("y servo rate, zero fails", raises(extract.y_servo_rate, 0.0, 4e6, 0.98)
          and raises(extract.y_servo_rate, 23.52, 4e6, -0.98))

    # parameters from bench figures, the terms less the knees' share at the offset
    stage2 = {"y_res_ohm": 4e6, "y_pole_hz": 8e4, "buf_gain": 0.98, "x_servo_hz": 120.0, "y_servo_hz": 23.52,
              "out_offset_v": -2e-3, "x_v": 0.6, "trim_v": 0.7}
    front = {"ls_gain": 0.85, "core_gm": 1.4e-4, "core_pole_hz": 8e4}
    servo = {"servo_i_source_a": 10.4e-12, "servo_i_sink_a": 9.9e-12, "servo_gm_s": 75e-12}
    noise = {"irn_uv": 0.1 * math.sqrt(7600.0)}
    fitted = extract.parameters(stage2, front, servo, figures, noise, [low])
    gain = 0.85 * 1.4e-4 * 4e6 * 0.98
    k2, k3 = extract.knee_terms(-2e-3, limits)
    check("parameters", fitted["CORE_GM"] == 1.4e-4 and fitted["OFFSET_V"] == -2e-3
          and abs(fitted["LP_HZ"] - 8e4 * math.sqrt(math.sqrt(2) - 1)) < 1e-3
          and fitted["SERVO_GM_S"] == 75e-12 and fitted["SERVO_I_MAX"] == 9.9e-12
          and fitted["X_SERVO_HZ"] == 120.0 and abs(fitted["SERVO_GM_HZ"] - 6e-6) < 1e-12
          and all(fitted[name] == limits[name] for name in limits)
          and near((fitted["A2"], fitted["A3"]), *extract.residual_terms(-40, -1.6e5, gain, k2, k3))
          and sorted(fitted) == sorted(extract.PARAMETERS))
    check("parameters, offset outside the knees fails",
          raises(extract.parameters, dict(stage2, out_offset_v=0.6), front, servo, figures, noise, [low]))

    # a deck's own .param values replaced once, and a missing one fails
    deck = "title\n.param amp=125u freq=1k offset=0\nvsp TP VCM dc 0 sin({offset/2} {amp} {freq})\n"
    check("deck param known answer", extract.deck_with_params(deck, amp="3.75e-4").splitlines()[1]
          == ".param amp=3.75e-4 freq=1k offset=0")
    check("deck param, others kept", extract.deck_with_params(deck, freq="300").splitlines()[1:]
          == [".param amp=125u freq=300 offset=0", "vsp TP VCM dc 0 sin({offset/2} {amp} {freq})"])
    check("deck param, missing fails", raises(lambda: extract.deck_with_params(deck, level="1")))
    check("deck param, set twice fails", raises(lambda: extract.deck_with_params(deck + ".param amp=1m\n", amp="1")))

    # bench includes rewritten to absolute paths
    with tempfile.TemporaryDirectory() as folder:
        bench = os.path.join(folder, "benches", "x.sp")
        os.makedirs(os.path.dirname(bench))
        with open(bench, "w") as handle:
            handle.write("title\n.include ../top/t.spice\n.include electrode.spice\nr1 a 0 1\n")
        deck = extract.deck_from_bench(bench, "/h.spice", "/n.spice").splitlines()
        check("bench includes", deck[:5] == ["title", ".include /h.spice", ".include /n.spice",
                                             ".include %s/top/t.spice" % folder,
                                             ".include %s/benches/electrode.spice" % folder])

        # a header that does not exist must fail the whole command
        env = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_HEADER=os.path.join(folder, "none.spice"),
                   SIGNOFF_NETLIST=os.path.join(folder, "none.spice"))
        result = subprocess.run([sys.executable, os.path.join(HERE, "..", "model", "extract.py")],
                                env=env, capture_output=True, text=True)
        check("missing header fails", result.returncode != 0 and "gain_error_db" not in result.stdout)

    # transistor THD points, one side's amplitude to the differential Vpp
    rows = [{"row": "thd", "where": "tt amp=125u", "value": "0.031"},
            {"row": "thd", "where": "tt amp=1m", "value": "13"},
            {"row": "out_dc", "where": "tt", "value": "1"}]
    check("thd points known answer", thd_points.points(rows) == [(5e-4, 0.031, "tt"), (4e-3, 13.0, "tt")])
    bad = [{"row": "thd", "where": "tt amp=12x", "value": "1"}]
    try:
        thd_points.points(bad)
        check("garbled amplitude fails", False)
    except ValueError:
        check("garbled amplitude fails", True)

    # rms about the mean
    check("rms known answer", abs(run_spikes.rms_about_mean([1.0, 3.0, 1.0, 3.0]) - 1.0) < 1e-12)

    # band rms of a 1 kHz sine in band and of a 50 kHz sine out of it
    step = 1e-6
    count = 100000
    inside = [math.sin(2 * math.pi * 1e3 * k * step) for k in range(count)]
    outside = [math.sin(2 * math.pi * 5e4 * k * step) for k in range(count)]
    check("band rms in band", abs(run_spikes.band_rms(inside, step, 300, 7.9e3) - math.sqrt(0.5)) < 1e-3)
    check("band rms out of band", run_spikes.band_rms(outside, step, 300, 7.9e3) < 1e-3)

    # spike-band gain: 500 times a 1 kHz tone on a 20 Hz field potential and a DC offset
    spikes = [1e-4 * math.sin(2 * math.pi * 1e3 * k * step) for k in range(count)]
    riding = [500 * v + 0.15 * math.sin(2 * math.pi * 20 * k * step) + 0.005 for k, v in enumerate(spikes)]
    check("spike-band gain known answer", abs(run_spikes.spike_band_gain(riding, spikes, step, 300, 7.9e3) - 500) < 0.5)
    check("spike-band gain, plain rms differs", run_spikes.rms_about_mean(riding) / run_spikes.rms_about_mean(spikes)
          > 600)
    check("spike-band gain, lengths differ", stops(run_spikes.spike_band_gain, riding[1:], spikes, step, 300, 7.9e3))
    check("spike-band gain, nothing in band", stops(run_spikes.spike_band_gain, riding, [0.005] * count, step, 300,
                                                    7.9e3))

    # a record inside the swing, and one that reaches either end
    check("inside swing", run_spikes.inside_swing([-0.2, 0.0, 0.3], -0.9, 0.65, 0.01))
    check("reaches the top", not run_spikes.inside_swing([-0.2, 0.0, 0.645], -0.9, 0.65, 0.01))
    check("reaches the bottom", not run_spikes.inside_swing([-0.895, 0.0, 0.3], -0.9, 0.65, 0.01))
    check("empty record fails", stops(run_spikes.inside_swing, [], -0.9, 0.65, 0.01))

    # the recording: offset and field potential alone in the run-in, then the spikes on them
    coarse = 1e-5
    whole, alone, times = spike_source.recording(coarse)
    lead = int(round(spike_source.LEAD_S / coarse))
    quarter = int(round(0.25 / spike_source.FIELD_HZ / coarse))
    check("recording length", len(whole) == lead + len(alone) == int(round((spike_source.LEAD_S + spike_source.STOP_S)
                                                                           / coarse)))
    check("recording starts at the offset", whole[0] == spike_source.OFFSET_V)
    check("field potential peak", abs(whole[quarter] - spike_source.OFFSET_V - spike_source.FIELD_VPP / 2) < 1e-12)
    check("spikes ride on the background", max(abs(w - g - a) for w, g, a in zip(
        whole[lead:], spike_source.background(len(whole), coarse)[lead:], alone)) < 1e-15)
    check("spikes seeded", times == spike_source.spike_times(random.Random(spike_source.SEED)) and len(times) > 50)

    # mean spike peak of two spikes of 2 and 4, either sign
    record = [0.0] * 100
    record[20] = 2.0
    record[70] = -4.0
    check("mean peak known answer", run_spikes.mean_peak(record, [21, 69], 3) == 3.0)
    check("no spike fails", stops(run_spikes.mean_peak, record, [], 3))

    # 1 % point between 0.5 % and 2 %, half way on log axes
    points = [(1e-3, 54.0, 0.5), (2e-3, 53.9, 2.0)]
    check("crossing known answer", abs(run_linearity.crossing(points) - 1e-3 * math.sqrt(2)) < 1e-9)

    # parameter files: complete, missing a name, garbled
    names = params.NAMES
    with tempfile.TemporaryDirectory() as folder:
        good = os.path.join(folder, "good.txt")
        with open(good, "w") as handle:
            handle.write("# values\n" + "".join("%s %g\n" % (name, k + 1) for k, name in enumerate(names)))
        values = params.parse(good)
        check("parameter file read", values[names[0]] == 1 and values[names[-1]] == len(names))
        short = os.path.join(folder, "short.txt")
        with open(short, "w") as handle:
            handle.write("".join("%s 1\n" % name for name in names[1:]))
        check("missing parameter fails", stops(params.parse, short))
        garbled = os.path.join(folder, "garbled.txt")
        with open(garbled, "w") as handle:
            handle.write("".join("%s x1\n" % name for name in names))
        check("garbled parameter fails", stops(params.parse, garbled))

    return CASES.finish()


if __name__ == "__main__":
    sys.exit(main())
