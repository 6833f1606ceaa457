"""Channel model parameters and bench builds."""

import math
import os
import re
import subprocess
import sys

NAMES = ("LS_GAIN", "CORE_GM", "Y_RES", "LP_HZ", "BUF_GAIN", "X_SERVO_HZ", "SERVO_GM_HZ", "SERVO_GM_S", "SERVO_I_MAX", "OFFSET_V",
         "OUT_HIGH_V", "OUT_LOW_V", "KNEE_HIGH_V", "KNEE_LOW_V", "KNEE_HIGH_WIDTH_V", "KNEE_LOW_WIDTH_V", "NOISE_VHZ",
         "A2", "A3")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "model")
CORNER_FILE = os.path.join(BUILD, "params.txt")
TYPICAL_FILE = os.path.join(ROOT, "model", "params_tt.txt")


def fail(message):
    print("params: " + message, file=sys.stderr)
    sys.exit(1)


def parse(path):
    """Read NAME value lines, leniently: comments, case, '=' or ':' and unknown names pass."""
    values = {}
    shown = os.path.relpath(path, ROOT)
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = re.split(r"#|//|;", line, maxsplit=1)[0].strip()
            if not text or text.startswith("*"):
                continue
            fields = [field for field in re.split(r"[\s=:,]+", text) if field]
            name = fields[0].upper()
            if name not in NAMES:
                print("params: %s:%d: %s is not a model parameter, left out" % (shown, number, fields[0]))
                continue
            try:
                value = float(fields[1])
            except (IndexError, ValueError):
                fail("%s:%d: %s has no number" % (shown, number, name))
            if not math.isfinite(value):
                fail("%s:%d: %s is not finite" % (shown, number, name))
            values[name] = value
    missing = [name for name in NAMES if name not in values]
    if missing:
        fail("%s lacks %s" % (shown, ", ".join(missing)))
    return values


def load():
    """Take the corner's file when there is one, else the typical values."""
    path = CORNER_FILE if os.path.exists(CORNER_FILE) else TYPICAL_FILE
    values = parse(path)
    print("params: %s" % os.path.relpath(path, ROOT))
    return values


def plusargs(values):
    return ["+%s=%.9g" % (name, values[name]) for name in NAMES]


def compile_bench(top, sources, output):
    """Build one Icarus bench into build/model."""
    os.makedirs(BUILD, exist_ok=True)
    command = ["iverilog", "-g2012", "-s", top, "-o", output] + [os.path.join(ROOT, "model", s) for s in sources]
    subprocess.run(command, check=True)

