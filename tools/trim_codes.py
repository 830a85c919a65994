#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim_codes.py  trim codes and residuals from trim bench runs
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

THRESHOLDS = (1, 2, 3, 4)


# ------------------------------------------------------------------ run logs
def samples(run_dir):
    """{seed: {figure: value}} for every mismatch sample of a trim run."""
    found = {}
    for log in Path(run_dir).glob("spec/trim/*_sample_*/run.log"):
        seed = int(log.parent.name.rsplit("_", 1)[1])
        figures = {}
        for line in log.read_text().splitlines():
            match = re.match(r"^(\w+) = (\S+)$", line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
        found[seed] = figures
    if not found:
        sys.exit(f"trim_codes: no sample runs under {run_dir}")
    return found


def figure(runs, seed, name):
    try:
        return runs[seed][name]
    except KeyError:
        sys.exit(f"trim_codes: sample {seed} printed no {name}")


# ------------------------------------------------------------------ codes file
def write_codes(run_dir, path):
    """ASCII raw file with code1 to code4 indexed by seed; index 0 is code 16."""
    runs = samples(run_dir)
    points = max(runs) + 1
    lines = ["Title: trim codes", "Date: none", "Plotname: codes",
             "Flags: real", "No. Variables: 4", f"No. Points: {points}",
             "Variables:"]
    lines += [f"\t{k - 1}\tcode{k}\tnone" for k in THRESHOLDS]
    lines.append("Values:")
    for seed in range(points):
        codes = [16] * 4
        if seed in runs:
            codes = [int(figure(runs, seed, f"code{k}")) for k in THRESHOLDS]
        lines.append(f" {seed}\t{codes[0]}")
        lines += [f"\t{code}" for code in codes[1:]]
    Path(path).write_text("\n".join(lines) + "\n")
    print(f"{len(runs)} samples' codes written to {path}")


# ------------------------------------------------------------------ residuals
def residuals(run_dir):
    """Each threshold's spread about its mean over the samples, in fC."""
    runs = samples(run_dir)
    print(f"{run_dir}: {len(runs)} samples")
    print(f"{'threshold':>9} {'mean fC':>9} {'sigma fC':>9} {'largest fC':>11} "
          f"{'codes at 0 or 31':>17}")
    for k in THRESHOLDS:
        values = [figure(runs, seed, f"th{k}_fc") for seed in sorted(runs)]
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
        largest = max(abs(v - mean) for v in values)
        ends = sum(1 for seed in runs
                   if figure(runs, seed, f"code{k}") in (0.0, 31.0))
        print(f"{k:>9} {mean:>9.3f} {sigma:>9.4f} {largest:>11.4f} {ends:>17}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run_dir", nargs="+")
    parser.add_argument("--codes", help="write the codes of one run to this raw file")
    arguments = parser.parse_args()
    if arguments.codes:
        write_codes(arguments.run_dir[0], arguments.codes)
        return
    for run_dir in arguments.run_dir:
        residuals(run_dir)


if __name__ == "__main__":
    main()
