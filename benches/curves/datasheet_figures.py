#!/usr/bin/env python3
"""Datasheet figures from the bench runs."""

import math
import os
import re
import sys

CORNERS = ("tt", "ss_1v62_0c", "ff_1v98_70c")

# physical constants, SI
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

# recording band of the noise figure, 300 Hz to 7.9 kHz
BANDWIDTH_HZ = 7.6e3

# offset sweep and the rows that it holds
OFFSET_STEP_MV = 1
OFFSET_STEPS = 20
GAIN_MIN_DB = 48.0
GAIN_MAX_DB = 60.0
PASSBAND_MAX_DB = 3.0

# figures read from the bench runs: bench, figure, unit
BENCH_FIGURES = [
    ("psrr", "psrr_1k_db", "dB"),
    ("psrr", "supply_gain_1k_db", "dB"),
    ("overload", "overload_recovery_ms", "ms"),
    ("overload", "overload_peak_out_v", "V"),
    ("gain_curve", "gain_1k_db", "dB"),
    ("gain_curve", "f_high_hz", "Hz"),
    ("noise_curve", "irn_uv", "uVrms"),
    ("noise_curve", "onoise_100k_uv", "uVrms"),
    ("noise_curve", "irn_100k_uv", "uVrms"),
    ("supply", "idd_ua", "uA"),
]

LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)")
TEMP = re.compile(r"^\.temp\s+(\S+)\s*$", re.IGNORECASE)
OFFSET_FOLDER = re.compile(r"^(?P<corner>\w+?)_offset_(?P<volts>-?[0-9.]+(?:e-?[0-9]+)?)$")
OP_FAILED = "operating point failed"


class FigureError(Exception):
    """A figure that is missing, garbled or out of its domain."""


def parse_number(text, what):
    """Return a finite float, or raise FigureError."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise FigureError("%s is not a number: %r" % (what, text))
    if not math.isfinite(value):
        raise FigureError("%s is not finite: %r" % (what, text))
    return value


def read_log(path):
    """Return every 'name = value' of a run log as name -> list of raw values."""
    if not os.path.isfile(path):
        raise FigureError("no run log at %s" % path)
    printed = {}
    with open(path) as handle:
        text = handle.read()
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match:
            printed.setdefault(match.group(1), []).append(match.group(2))
    return printed, text


def figure(printed, name, where):
    """Return the one value printed under name, or raise FigureError."""
    if name not in printed:
        raise FigureError("%s printed no %s" % (where, name))
    values = {parse_number(raw, "%s %s" % (where, name)) for raw in printed[name]}
    if len(values) != 1:
        raise FigureError("%s printed %s %d times with different values" % (where, name, len(printed[name])))
    return values.pop()


def read_temperature(deck_path):
    """Return the temperature in C of the one .temp line of a run deck."""
    if not os.path.isfile(deck_path):
        raise FigureError("no run deck at %s" % deck_path)
    with open(deck_path) as handle:
        found = [match.group(1) for match in map(TEMP.match, handle) if match]
    if len(found) != 1:
        raise FigureError("%s holds %d .temp lines, not one" % (deck_path, len(found)))
    return parse_number(found[0], "%s .temp" % deck_path)


def noise_efficiency_factor(irn_uv, supply_ua, temp_c, bandwidth_hz=BANDWIDTH_HZ):
    """Return the NEF of a channel from its input noise and supply current."""
    for name, value in (("irn_uv", irn_uv), ("supply_ua", supply_ua), ("bandwidth_hz", bandwidth_hz)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise FigureError("NEF needs a positive %s, not %r" % (name, value))
    if not isinstance(temp_c, (int, float)) or not math.isfinite(temp_c) or temp_c <= -ZERO_CELSIUS:
        raise FigureError("NEF needs a temperature above absolute zero, not %r" % (temp_c,))

    # NEF = irn * sqrt(2 * I_total / (pi * U_T * 4 k T * BW)), with U_T = k T / q
    kelvin = temp_c + ZERO_CELSIUS
    thermal_voltage = BOLTZMANN * kelvin / CHARGE
    irn = irn_uv * 1e-6
    current = supply_ua * 1e-6
    return irn * math.sqrt(2 * current / (math.pi * thermal_voltage * 4 * BOLTZMANN * kelvin * bandwidth_hz))


def offset_passes(gain_db, passband_dev_db):
    """Return whether one offset point holds the gain and passband rows."""
    if gain_db is None or passband_dev_db is None:
        return False
    return GAIN_MIN_DB <= gain_db <= GAIN_MAX_DB and passband_dev_db <= PASSBAND_MAX_DB


def largest_offsets(points):
    """Return the largest passing offsets in mV, positive and negative.

    points holds (offset_mv, gain_db, passband_dev_db) in any order, with None
    for a run whose operating point failed. Each side walks out from zero and
    stops at its first failing step.
    """
    passing = {}
    for offset_mv, gain_db, passband_dev_db in points:
        step = parse_number(offset_mv, "offset") / OFFSET_STEP_MV
        if abs(step - round(step)) > 1e-6:
            raise FigureError("offset %r mV is off the %d mV grid" % (offset_mv, OFFSET_STEP_MV))
        step = int(round(step))
        if step in passing:
            raise FigureError("offset %d mV appears twice" % (step * OFFSET_STEP_MV))
        if (gain_db is None) != (passband_dev_db is None):
            raise FigureError("offset %d mV has only one of gain and passband departure" % (step * OFFSET_STEP_MV))
        if gain_db is not None:
            gain_db = parse_number(gain_db, "gain at %d mV" % (step * OFFSET_STEP_MV))
            passband_dev_db = parse_number(passband_dev_db, "passband departure at %d mV" % (step * OFFSET_STEP_MV))
        passing[step] = offset_passes(gain_db, passband_dev_db)

    # check that the sweep is whole
    expected = set(range(-OFFSET_STEPS, OFFSET_STEPS + 1))
    if set(passing) != expected:
        missing = sorted(expected - set(passing))
        extra = sorted(set(passing) - expected)
        raise FigureError("offset sweep is not whole: missing %s, extra %s" % (missing, extra))
    if not passing[0]:
        raise FigureError("the channel fails its gain or passband row at zero offset")

    # walk out from zero on each side
    largest = {}
    for sign in (1, -1):
        reached = 0
        for step in range(1, OFFSET_STEPS + 1):
            if not passing[sign * step]:
                break
            reached = step
        largest[sign] = sign * reached * OFFSET_STEP_MV
    return largest[1], largest[-1]


def read_offset_sweep(folder, corner):
    """Return the offset points of one corner from the ac runs of the sweep."""
    runs = os.path.join(folder, "spec", "ac")
    if not os.path.isdir(runs):
        raise FigureError("no ac runs in %s" % runs)
    points = []
    for name in sorted(os.listdir(runs)):
        match = OFFSET_FOLDER.match(name)
        if not match or match.group("corner") != corner:
            continue
        offset_mv = parse_number(match.group("volts"), name) * 1000
        printed, text = read_log(os.path.join(runs, name, "run.log"))
        if "gain_1k_db" in printed or "passband_dev_db" in printed:
            gain_db = figure(printed, "gain_1k_db", name)
            passband_dev_db = figure(printed, "passband_dev_db", name)
        elif OP_FAILED in text:
            gain_db = passband_dev_db = None
        else:
            raise FigureError("%s printed neither figures nor a failed operating point" % name)
        points.append((offset_mv, gain_db, passband_dev_db))
    if not points:
        raise FigureError("no offset runs for %s in %s" % (corner, runs))
    return points


def format_value(value):
    """Return a figure as text with five significant digits."""
    return "%.5g" % value


def corner_figures(benches, offsets, corner):
    """Return the (name, value, unit) rows of one corner."""
    rows = []
    read = {}
    for bench, name, unit in BENCH_FIGURES:
        where = "%s %s" % (bench, corner)
        if bench not in read:
            read[bench] = read_log(os.path.join(benches, "spec", bench, corner, "run.log"))[0]
        value = figure(read[bench], name, where)
        rows.append((name, value, unit))
        print("datasheet_figures: %s %s = %s %s" % (corner, name, format_value(value), unit))

    # compute the NEF at the corner's own temperature
    values = {name: value for name, value, _ in rows}
    temp_c = read_temperature(os.path.join(benches, "spec", "noise_curve", corner, "run.sp"))
    nef = noise_efficiency_factor(values["irn_uv"], values["idd_ua"], temp_c)
    rows.append(("nef", nef, "-"))
    print("datasheet_figures: %s nef = %s at %g C" % (corner, format_value(nef), temp_c))

    # pick the largest offsets that hold gain and passband
    positive_mv, negative_mv = largest_offsets(read_offset_sweep(offsets, corner))
    for name, value in (("offset_limit_positive_mv", positive_mv), ("offset_limit_negative_mv", negative_mv)):
        rows.append((name, value, "mV"))
        note = ", the end of the sweep" if abs(value) == OFFSET_STEPS * OFFSET_STEP_MV else ""
        print("datasheet_figures: %s %s = %d mV%s" % (corner, name, value, note))
    rows.append(("offset_limit_mv", min(positive_mv, -negative_mv), "mV"))
    return rows


def figure_line(name, corner, value, unit):
    """Return one line of the figures file."""
    line = "%-26s %-12s %-10s %s" % (name, corner, format_value(value), unit)
    if name.startswith("offset_limit") and abs(value) == OFFSET_STEPS * OFFSET_STEP_MV:
        line += "  # the end of the sweep: the limit lies beyond it"
    return line


def main(argv):
    if len(argv) not in (4, 5):
        print("usage: datasheet_figures.py BENCH_RUNS OFFSET_RUNS FIGURES_TXT [CORNER,...]", file=sys.stderr)
        return 2
    benches, offsets, output = argv[1:4]
    corners = argv[4].split(",") if len(argv) == 5 else CORNERS

    # gather every corner before writing anything
    lines = ["# name corner value unit, from signoff sim runs in %s and %s" % (benches, offsets)]
    for corner in corners:
        print("datasheet_figures: reading %s" % corner)
        for name, value, unit in corner_figures(benches, offsets, corner):
            lines.append(figure_line(name, corner, value, unit))

    # write the figures
    with open(output + ".tmp", "w") as handle:
        handle.write("\n".join(lines) + "\n")
    os.replace(output + ".tmp", output)
    print("datasheet_figures: wrote %d figures to %s" % (len(lines) - 1, output))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, FigureError) as error:
        print("datasheet_figures: %s" % error, file=sys.stderr)
        sys.exit(1)
