#!/usr/bin/env python3
"""Input-referred noise of the channel by device group."""

import math
import os
import re
import sys

# device groups, by block and instance prefix, first match wins
# An extracted core loses its device names, so its devices fall into core.
GROUPS = [
    ("ls_followers", "xls", "xf"),
    ("ls_sinks", "xls", "xs"),
    ("pair", "xcore", "xp"),
    ("mirror_inputs", "xcore", ("xmia", "xmib", "xcia", "xcib")),
    ("mirror_outputs", "xcore", ("xmo", "xco")),
    ("core", "xcore", ""),
    ("fold", "xfold", ("xfa", "xfb", "xfc")),
    ("tail", "xfold", "xt"),
    ("y_load", "xcs", "xld"),
    ("second_stage", "xcs", ("xl", "xm2")),
    ("y_load", "xbias", ("xdio_pbl", "xsnk_pbl")),
    ("servo", "xservo", ""),
    ("servo", "xbias", "xsnk_irep"),
    ("buffer", "xbuf", ""),
    ("bias", "xbias", ""),
]

LINE = re.compile(r"^inoise_total\.m\.xdut\.(\w+)\.(\S+?)\.m[\w]+ = (\S+)$")


def group_of(block, device):
    """Return the group name of one device."""
    for name, group_block, prefix in GROUPS:
        if block == group_block and device.startswith(prefix):
            return name
    return block[1:] + "_other"


def read_contributions(path):
    """Return the total and a dict of device contributions in V rms."""
    total = None
    devices = {}
    with open(path) as handle:
        for raw in handle:
            line = raw.strip()
            if line.startswith("inoise_total ="):
                total = float(line.split("=")[1])
                continue
            match = LINE.match(line)
            if match:
                value = float(match.group(3))
                if value < 0 or math.isnan(value):
                    raise ValueError("bad contribution: %s" % line)
                devices[(match.group(1), match.group(2))] = value
    if total is None or not devices:
        raise ValueError("%s holds no noise contributions" % path)
    return total, devices


def group_noise(devices):
    """Sum contributions in power by group, return V rms per group."""
    power = {}
    for (block, device), value in devices.items():
        name = group_of(block, device)
        power[name] = power.get(name, 0.0) + value * value
    return {name: math.sqrt(total) for name, total in power.items()}


def main(path):
    total, devices = read_contributions(path)

    # check that the devices account for the total
    summed = math.sqrt(sum(value * value for value in devices.values()))
    if abs(summed - total) > 0.01 * total:
        raise ValueError("devices sum to %.4g V, the total is %.4g V" % (summed, total))

    # print each group in uV rms, largest first
    groups = group_noise(devices)
    for name, value in sorted(groups.items(), key=lambda item: -item[1]):
        print("noise_%s_uv = %.4f" % (name, value * 1e6))
    return 0


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        sys.exit(main(os.path.join(folder, "noise_contributions.txt")))
    except (OSError, ValueError) as error:
        print("noise_groups: %s" % error, file=sys.stderr)
        sys.exit(1)
