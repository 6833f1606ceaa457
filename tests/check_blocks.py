#!/usr/bin/env python3
"""Netlist rules for the channel's leaf cells and top."""

import re
import sys

ALLOWED_DEVICES = {
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__cap_mim_m3_1",
    "sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor",
    "sky130_fd_pr__model__parasitic__diode_ps2dn",
}
MOS_PARAMETERS = ("w", "l", "ad", "as", "pd", "ps")
IDEAL_ELEMENTS = "vieghfbsw"


def logical_lines(text):
    """Join continuation lines and drop comments."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def check(path, lines, own_cells):
    """Return the rule breaks of one netlist file."""
    errors = []
    if not any(line.lower().startswith(".subckt") for line in lines):
        errors.append("%s: no subcircuit" % path)
    for line in lines:
        words = line.split()
        name = words[0].lower()
        if name.startswith("."):
            continue
        params = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line))
        lowered = {key.lower() for key in params}
        if "m" in lowered or "mult" in lowered:
            errors.append("%s: %s has a multiplier" % (path, words[0]))
        if name[0] in IDEAL_ELEMENTS:
            errors.append("%s: %s is an ideal element" % (path, words[0]))
            continue
        if name[0] not in "xcd":
            errors.append("%s: %s is not an allowed element" % (path, words[0]))
            continue
        if name[0] == "c":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        target = positional[-1] if positional else ""
        if target in own_cells:
            continue
        if target not in ALLOWED_DEVICES:
            errors.append("%s: %s uses %s" % (path, words[0], target or "nothing"))
            continue
        if "fet" in target:
            missing = [key for key in MOS_PARAMETERS if key not in lowered]
            if missing:
                errors.append("%s: %s lacks %s" % (path, words[0], " ".join(missing)))
    return errors


def main(paths):
    netlists = {}
    for path in paths:
        with open(path) as handle:
            netlists[path] = logical_lines(handle.read())
    own_cells = {line.split()[1] for lines in netlists.values()
                 for line in lines if line.lower().startswith(".subckt")}
    errors = []
    for path, lines in netlists.items():
        found = check(path, lines, own_cells)
        errors += found
        print("check_blocks: %s, %d problem(s)" % (path, len(found)))
    for error in errors:
        print("check_blocks: " + error)
    return 1 if errors or not paths else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
