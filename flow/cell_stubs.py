#!/usr/bin/env python3
"""Verilog black boxes of a SPICE library's subcircuits, ports in the subcircuit's order."""

import argparse
import re
import sys


def subcircuits(lines):
    """Return (name, ports) for each .subckt card, continuation lines joined."""
    cards = []
    for line in lines:
        text = line.rstrip("\n")
        if text.startswith("+") and cards:
            cards[-1] += " " + text[1:]
        else:
            cards.append(text)
    found = []
    for card in cards:
        fields = card.split()
        if not fields or fields[0].lower() != ".subckt":
            continue
        if len(fields) < 3:
            raise ValueError("a .subckt card has no ports: %r" % card)
        ports = [field for field in fields[2:] if "=" not in field]
        for name in [fields[1]] + ports:
            if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
                raise ValueError("%r is no plain Verilog name" % name)
        found.append((fields[1], ports))
    return found


def stubs(found):
    """Return one black-box module a subcircuit, every port inout."""
    text = []
    for name, ports in found:
        text.append("(* blackbox *)\nmodule %s (%s);\n" % (name, ", ".join(ports)))
        text.append("".join("  inout %s;\n" % port for port in ports))
        text.append("endmodule\n\n")
    return "".join(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spice", nargs="+", help="SPICE libraries")
    parser.add_argument("--output", required=True)
    args = parser.parse_args()

    # collect every library's subcircuits
    found = []
    for path in args.spice:
        with open(path) as handle:
            found += subcircuits(handle)
    names = [name for name, _ in found]
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        sys.exit("cell_stubs: subcircuits defined twice: %s" % ", ".join(duplicates))
    if not found:
        sys.exit("cell_stubs: no subcircuit found")

    # write the black boxes
    with open(args.output, "w") as handle:
        handle.write(stubs(found))
    print("cell_stubs: %d black boxes into %s" % (len(found), args.output))


if __name__ == "__main__":
    main()
