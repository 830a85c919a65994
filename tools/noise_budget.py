#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise_budget.py  ENC split by device group
# ----------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

# ------------------------------------------------------------------ groups
# First match wins. Paths are the channel's instance paths below xch.
GROUPS = [
    ("input device, 1/f",        r"xcsa\.xmin\.m\S+\.1overf$"),
    ("input device, white",      r"xcsa\.xmin\."),
    ("shaper OTA load mirror",   r"xshaper\.xml[ab]\."),
    ("shaper OTA pair",          r"xshaper\.xmp[ab]\."),
    ("CSA fold source",          r"xcsa\.xmsrc\."),
    ("CSA output sink and cascodes", r"xcsa\.xm(cp|cn|snk)\."),
    ("R_s",                      r"xshaper\.xrs\."),
    ("R_i",                      r"xshaper\.xri\."),
    ("PZ copies",                r"xcsa\.xmcopy\d+\."),
    ("M_f, keeper and leakage shot", r"xcsa\.xm(f|keep)\.|xfix\.rshot$"),
    ("CSA bias lines",           r"xcsa\."),
    ("bias lines",               r"xcsa\.|xshaper\.|xfix\.r"),
    ("comparators, injector, rest", r""),
]

# MOS: onoise_total.m.PATH.mMODEL, with one more part for each noise source.
# Resistors: onoise_total_r.PATH, with _thermal and _1overf copies of it.
MOS = re.compile(r"^onoise_total\.m\.(\S+\.msky130_fd_pr__\w+)(\.\w+)?$")
RESISTOR = re.compile(r"^onoise_total_r\.(\S+)$")
LINE = re.compile(r"^(\S+) = (\S+)$")


def read(path):
    """Device noise contributions (V rms) and the gain (uV per electron)."""
    sources = {}
    total = gain = None
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("gain_uv_e "):
            gain = float(line.split()[1])
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"{path}:{number}: unreadable line: {line!r}")
        name, value = match.group(1), float(match.group(2))
        if name.startswith("inoise"):
            continue
        if name == "onoise_total":
            total = value
            continue
        mos = MOS.match(name)
        resistor = RESISTOR.match(name)
        if mos:
            device, source = mos.groups()
            # the MOS total is the sum of its sources; keep 1/f apart
            if source == ".1overf":
                sources[device + ".1overf"] = value
            elif source is None:
                sources.setdefault(device, 0.0)
                sources[device] += value ** 2
        elif resistor:
            if not re.search(r"_(thermal|1overf)$", name):
                sources[resistor.group(1)] = value ** 2
        else:
            raise ValueError(f"{path}:{number}: unknown noise vector {name}")
    if total is None or gain is None:
        raise ValueError(f"{path}: onoise_total or gain_uv_e missing")
    if gain <= 0:
        raise ValueError(f"{path}: gain_uv_e must be positive")

    # white part of each MOS: its total less its 1/f part
    power = {}
    for name, value in sources.items():
        if name.endswith(".1overf"):
            power[name] = value ** 2
        else:
            power[name] = value
    for name in list(power):
        if name.endswith(".1overf"):
            device = name[: -len(".1overf")]
            power[device] = power.get(device, 0.0) - power[name]
    return power, total, gain


def split(power, total, gain):
    groups = {label: 0.0 for label, _ in GROUPS}
    for name, value in power.items():
        path = name.split("xch.", 1)[-1] if name.startswith("xch.") else name
        for label, pattern in GROUPS:
            if re.search(pattern, path):
                groups[label] += value
                break
    summed = sum(groups.values())
    if abs(math.sqrt(max(summed, 0.0)) - total) > 0.01 * total:
        raise ValueError(f"group sum {math.sqrt(max(summed, 0.0)):.4g} V "
                         f"differs from onoise_total {total:.4g} V by over 1 %")
    volts_to_e = 1e6 / gain
    return [(label, math.sqrt(max(value, 0.0)) * volts_to_e)
            for label, value in groups.items()], total * volts_to_e


def main(argv):
    if len(argv) != 2:
        print("usage: noise_budget.py DEVICE_NOISE_FILE", file=sys.stderr)
        return 2
    try:
        rows, enc = split(*read(argv[1]))
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for label, value in sorted(rows, key=lambda row: -row[1]):
        print(f"{label:<32} {value:8.1f} e-")
    print(f"{'total':<32} {enc:8.1f} e-")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
