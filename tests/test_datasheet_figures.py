#!/usr/bin/env python3
"""Cases for the datasheet figures."""

import os
import subprocess
import sys
import tempfile

FOLDER = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "curves")
SCRIPT = os.path.join(FOLDER, "datasheet_figures.py")
sys.path.insert(0, FOLDER)

import datasheet_figures as figures  # noqa: E402

GOOD = (54.0, 0.3)


def sweep(positive, negative, extra=None):
    """Return a whole offset sweep passing out to +positive and -negative mV."""
    points = []
    for offset_mv in range(-20, 21):
        inside = -negative <= offset_mv <= positive
        points.append((float(offset_mv), *(GOOD if inside else (None, None))))
    for offset_mv, gain_db, passband_dev_db in extra or []:
        points[offset_mv + 20] = (float(offset_mv), gain_db, passband_dev_db)
    return points


def fails(function, *args):
    """Return whether function raises FigureError on args."""
    try:
        function(*args)
    except figures.FigureError:
        return True
    return False


def write(path, text):
    """Write text to path, making its folder."""
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def bench_runs(root, drop=None, garble=None):
    """Write the runs of one corner for the whole script, tt only."""
    logs = {
        "psrr": "psrr_1k_db = 6.1e+01\nsupply_gain_1k_db = -7.0e+00\n",
        "overload": "overload_recovery_ms = 1.4e+01\noverload_peak_out_v = 1.5e+00\n",
        "gain_curve": "gain_1k_db = 5.4e+01\nf_high_hz = 3.8e+04\n",
        "noise_curve": "irn_uv = 5.0e+00\nonoise_100k_uv = 6.5e+03\nirn_100k_uv = 1.3e+01\n",
        "supply": "idd_ua = 3.0e+01\n",
    }
    for bench, text in logs.items():
        if drop:
            text = "\n".join(line for line in text.splitlines() if not line.startswith(drop)) + "\n"
        if garble:
            text = text.replace(garble + " = ", garble + " = 5x")
        write(os.path.join(root, "benches", "spec", bench, "tt", "run.log"), text)
    write(os.path.join(root, "benches", "spec", "noise_curve", "tt", "run.sp"), "* run\n.temp 27\n.param vdd=1.8\n")
    for offset_mv, gain_db, passband_dev_db in sweep(12, 9):
        run = os.path.join(root, "offset", "spec", "ac", "tt_offset_%r" % (offset_mv / 1000))
        if gain_db is None:
            write(os.path.join(run, "run.log"), "operating point failed: OUT is not near mid-supply\n")
        else:
            write(os.path.join(run, "run.log"), "gain_1k_db = %g at= 1e3\npassband_dev_db = %g\n" % (gain_db, passband_dev_db))


def run_script(root):
    """Run the script on tt alone and return its exit code and output file."""
    output = os.path.join(root, "figures.txt")
    command = [sys.executable, SCRIPT, os.path.join(root, "benches"), os.path.join(root, "offset"), output, "tt"]
    result = subprocess.run(command, capture_output=True, text=True)
    return result.returncode, output


def main():
    failed = 0

    # check the NEF against a hand answer, 5 uVrms and 30 uA at 27 C
    # U_T = 25.865 mV, 4kT = 1.6576e-20 J, sqrt(60e-6 / (pi U_T 4kT 7.6e3)) = 2.4210e6 per V
    nef = figures.noise_efficiency_factor(5.0, 30.0, 27.0)
    ok = abs(nef - 12.105) < 0.01
    print("test_datasheet_figures: NEF known answer %.4f %s" % (nef, "ok" if ok else "FAILED"))
    failed += not ok

    # check that the NEF scales with 1/T, in kelvin
    ratio = figures.noise_efficiency_factor(5.0, 30.0, 0.0) / nef
    ok = abs(ratio - 300.15 / 273.15) < 1e-6
    print("test_datasheet_figures: NEF at 0 C %s" % ("ok" if ok else "FAILED"))
    failed += not ok

    # check that bad NEF inputs fail
    for args in [(0.0, 30.0, 27.0), (5.0, -30.0, 27.0), (float("nan"), 30.0, 27.0), (None, 30.0, 27.0),
                 ("5.0", 30.0, 27.0), (5.0, 30.0, -300.0)]:
        ok = fails(figures.noise_efficiency_factor, *args)
        print("test_datasheet_figures: NEF refuses %r %s" % (args, "ok" if ok else "FAILED"))
        failed += not ok

    # check the largest offsets, unequal sides, in both orders
    for positive, negative in ((12, 9), (9, 12)):
        for order in ("ascending", "descending"):
            points = sweep(positive, negative)
            if order == "descending":
                points.reverse()
            got = figures.largest_offsets(points)
            ok = got == (positive, -negative)
            print("test_datasheet_figures: offsets +%d/-%d %s gave %r %s"
                  % (positive, negative, order, got, "ok" if ok else "FAILED"))
            failed += not ok

    # check that each side stops at its first failing step
    extra = [(5, 47.5, 0.3), (8, 54.0, 3.2), (-3, 60.5, 0.3), (15, 54.0, 0.3)]
    got = figures.largest_offsets(sweep(20, 20, extra))
    ok = got == (4, -2)
    print("test_datasheet_figures: first failing step gave %r %s" % (got, "ok" if ok else "FAILED"))
    failed += not ok

    # check that a whole passing sweep gives its ends
    got = figures.largest_offsets(sweep(20, 20))
    ok = got == (20, -20)
    print("test_datasheet_figures: whole sweep gave %r %s" % (got, "ok" if ok else "FAILED"))
    failed += not ok

    # check that a broken sweep fails
    cases = {
        "missing point": sweep(12, 9)[:25] + sweep(12, 9)[26:],
        "garbled gain": sweep(12, 9, [(3, "5x.0", 0.3)]),
        "half a point": sweep(12, 9, [(2, 54.0, None)]),
        "failing zero": sweep(12, 9, [(0, None, None)]),
        "repeated point": sweep(12, 9) + [(4.0, 54.0, 0.3)],
        "off the grid": sweep(12, 9)[:-1] + [(19.5, 54.0, 0.3)],
    }
    for name, points in cases.items():
        ok = fails(figures.largest_offsets, points)
        print("test_datasheet_figures: sweep with %s fails %s" % (name, "ok" if ok else "FAILED"))
        failed += not ok

    # check the whole script on written runs, then with a value missing or garbled
    for name, options in (("whole runs", {}), ("missing irn_uv", {"drop": "irn_uv"}),
                          ("garbled idd_ua", {"garble": "idd_ua"})):
        with tempfile.TemporaryDirectory() as root:
            bench_runs(root, **options)
            code, output = run_script(root)
            written = os.path.exists(output)
            lines = open(output).read().splitlines() if written else []
            if options:
                ok = code != 0 and not written
            else:
                nef_lines = [line.split() for line in lines if line.startswith("nef ")]
                ok = code == 0 and len(nef_lines) == 1 and abs(float(nef_lines[0][2]) - 12.105) < 0.01 \
                    and any(line.split()[:3] == ["offset_limit_mv", "tt", "9"] for line in lines)
        print("test_datasheet_figures: script with %s %s" % (name, "ok" if ok else "FAILED"))
        failed += not ok

    print("test_datasheet_figures: %d failed" % failed)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
