#!/usr/bin/env python3
"""Cases for the model's parameter extraction and long records."""

import math
import os
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))

import extract  # noqa: E402
import params  # noqa: E402
import run_linearity  # noqa: E402
import run_spikes  # noqa: E402
import thd_points  # noqa: E402

failed = 0


def check(name, ok):
    """Report one case and count it if it failed."""
    global failed
    print("test_model_scripts: %s %s" % (name, "ok" if ok else "FAILED"))
    failed += not ok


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

    # compression, 0.5 % THD at 250 uV amplitude
    check("compression known answer", abs(extract.compression(0.5) - 3.2e5) < 1.0)
    check("negative THD fails", raises(extract.compression, -0.1))

    # two poles, equal and far apart, in both orders
    check("two equal poles", abs(extract.two_pole_corner(1e4, 1e4) - 1e4 * math.sqrt(math.sqrt(2) - 1)) < 1e-3)
    check("dominant pole", abs(extract.two_pole_corner(1e3, 1e7) - 1e3) < 0.1)
    check("poles in either order", extract.two_pole_corner(3e4, 8e4) == extract.two_pole_corner(8e4, 3e4))
    check("zero pole fails", raises(extract.two_pole_corner, 0.0, 1e4))

    # gain error, model above and below the transistors
    check("gain error, model high", abs(extract.gain_error_db(54.2, 54.0) - 0.2) < 1e-9)
    check("gain error, model low", abs(extract.gain_error_db(53.8, 54.0) - 0.2) < 1e-9)

    # parameters from bench figures
    stage2 = {"y_res_ohm": 4e6, "y_pole_hz": 8e4, "buf_gain": 0.98, "servo_gm_hz": 6e-6,
              "out_offset_v": -2e-3, "x_v": 0.6}
    front = {"ls_gain": 0.85, "core_gm": 1.4e-4, "core_pole_hz": 8e4}
    fitted = extract.parameters(stage2, front, {"irn_uv": 0.1 * math.sqrt(7600.0)}, {"thd_pct": 0.5})
    check("parameters", fitted["CORE_GM"] == 1.4e-4 and fitted["OFFSET_V"] == -2e-3
          and abs(fitted["LP_HZ"] - 8e4 * math.sqrt(math.sqrt(2) - 1)) < 1e-3
          and abs(fitted["C3"] - 3.2e5) < 1.0 and sorted(fitted) == sorted(extract.PARAMETERS))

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

    print("test_model_scripts: %d failed" % failed)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
