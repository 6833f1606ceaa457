#!/usr/bin/env python3
"""Cases for the noise breakdown by device group."""

import os
import subprocess
import sys
import tempfile

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "noise_groups.py")
PREFIX = "inoise_total.m.xdut."
MODEL = ".msky130_fd_pr__nfet_01v8"


def contributions(devices, total=None):
    """Return the text of a contributions file for (path, volts) pairs."""
    if total is None:
        total = sum(value * value for _, value in devices) ** 0.5
    lines = ["inoise_total = %.6e" % total]
    for path, value in devices:
        lines.append("%s%s%s = %.6e" % (PREFIX, path, MODEL, value))
        lines.append("%s%s%s.1overf = %.6e" % (PREFIX, path, MODEL, value / 2))
    return "\n".join(lines) + "\n"


def run(text):
    """Run the script on one file and return its exit code and figures."""
    with tempfile.TemporaryDirectory() as folder:
        if text is not None:
            with open(os.path.join(folder, "noise_contributions.txt"), "w") as handle:
                handle.write(text)
        result = subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stdout


def main():
    failed = 0

    # check a known answer, 3 and 4 uV in one group make 5 uV
    devices = [("xls.xsp1_4", 3e-6), ("xls.xsn2_1", 4e-6), ("xcore.xpa1", 1e-6), ("xcs.xld2", 2e-6)]
    code, figures, _ = run(contributions(devices))
    ok = code == 0 and abs(figures.get("noise_ls_sinks_uv", 0) - 5.0) < 1e-3 \
        and abs(figures.get("noise_pair_uv", 0) - 1.0) < 1e-3 \
        and abs(figures.get("noise_y_load_uv", 0) - 2.0) < 1e-3
    print("test_noise_groups: known answer %s" % ("ok" if ok else "FAILED"))
    failed += not ok

    # check the order, largest first, from either input order
    for order in (devices, list(reversed(devices))):
        code, _, text = run(contributions(order))
        names = [line.split(" = ")[0] for line in text.splitlines()]
        ok = code == 0 and names == ["noise_ls_sinks_uv", "noise_y_load_uv", "noise_pair_uv"]
        print("test_noise_groups: largest first %s" % ("ok" if ok else "FAILED"))
        failed += not ok

    # check that bad inputs fail
    cases = [
        ("missing file", None),
        ("garbled file", "inoise_total = x\nnot a number\n"),
        ("total disagrees", contributions(devices, total=1e-5)),
        ("negative share", contributions([("xls.xsp1_4", -3e-6)], total=3e-6)),
    ]
    for name, text in cases:
        code, figures, _ = run(text)
        ok = code != 0 and not figures
        print("test_noise_groups: %s fails %s" % (name, "ok" if ok else "FAILED"))
        failed += not ok

    print("test_noise_groups: %d failed" % failed)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
