#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py  stock OpenROAD flow and routed timing of the logic
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
TIMING = ROOT / "flow" / "timing.tcl"

# ORFS folders below WORK_HOME, emptied before every run
FLOW_FOLDERS = ("logs", "objects", "reports", "results")

DRC = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ANTENNA = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")
AREA = re.compile(r"^Design area (\d+(?:\.\d+)?) um\^2 (\d+(?:\.\d+)?)% utilization\.$")
CELL_ROW = re.compile(r"^  (\S.*?)\s+(\d+)\s+(\d+(?:\.\d+)?)$")
SLACK = re.compile(r"^worst slack (max|min) (\S+)$")


class FlowError(Exception):
    pass


# ------------------------------------------------------------------ reports

def last_match(text, pattern, keyword, what):
    """Last value of pattern; a line that holds keyword but not pattern voids it."""
    values = []
    for number, line in enumerate(text.splitlines(), 1):
        if keyword not in line:
            continue
        match = pattern.match(line.strip())
        if not match:
            raise FlowError(f"line {number}: unreadable {what} line: {line!r}")
        values.append(match)
    if not values:
        raise FlowError(f"no {what} line")
    return values[-1]


def parse_route_log(text):
    """Routing DRC and antenna violations after the last router pass."""
    drc = int(last_match(text, DRC, "Number of violations", "routing DRC").group(1))
    antenna = int(last_match(text, ANTENNA, "net violations", "antenna").group(1))
    return {"drc": drc, "antenna": antenna}


def parse_report_log(text):
    """Cell area, utilization and cells without fill and taps, from 6_report.log."""
    area = last_match(text, AREA, "Design area", "design area")
    lines = text.splitlines()
    try:
        start = lines.index("Cell type report:                       Count       Area")
    except ValueError:
        raise FlowError("no cell type report") from None

    counts = {}
    total = None
    for line in lines[start + 1:]:
        match = CELL_ROW.match(line)
        if not match:
            raise FlowError(f"unreadable cell type row: {line!r}")
        kind, count = match.group(1), int(match.group(2))
        if kind == "Total":
            total = count
            break
        counts[kind] = count
    if total is None:
        raise FlowError("cell type report has no total")
    if sum(counts.values()) != total:
        raise FlowError(f"cell type rows add up to {sum(counts.values())}, not {total}")

    cells = total - counts.get("Fill cell", 0) - counts.get("Tap cell", 0)
    return {"cells": cells, "area_um2": float(area.group(1)),
            "utilization_pct": float(area.group(2))}


def parse_timing_log(text, corner):
    """Worst setup and hold slack (ns) of one corner's timing.tcl log."""
    lines = [line.strip() for line in text.splitlines()]
    if f"corner {corner}" not in lines:
        raise FlowError(f"{corner}: no corner line")
    if "---- end" not in lines:
        raise FlowError(f"{corner}: the timing session did not finish")

    slack = {}
    for line in lines:
        if not line.startswith("worst slack"):
            continue
        match = SLACK.match(line)
        if not match:
            raise FlowError(f"{corner}: unreadable slack line: {line!r}")
        side = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError:
            raise FlowError(f"{corner}: unreadable slack line: {line!r}") from None
        if not math.isfinite(value):
            raise FlowError(f"{corner}: no constrained {side} path ({line!r})")
        if side in slack:
            raise FlowError(f"{corner}: two worst {side} slack lines")
        slack[side] = value
    for side in ("max", "min"):
        if side not in slack:
            raise FlowError(f"{corner}: no worst {side} slack line")

    if "---- check_setup" not in lines:
        raise FlowError(f"{corner}: no check_setup section")
    start = lines.index("---- check_setup") + 1
    problems = [line for line in lines[start:lines.index("---- end")] if line]
    if problems:
        raise FlowError(f"{corner}: check_setup: " + "; ".join(problems))
    return {"setup": slack["max"], "hold": slack["min"]}


def worst(corners):
    """Worst setup and hold slack over the corners."""
    if not corners:
        raise FlowError("no corner timed")
    return {side: min(slacks[side] for slacks in corners.values())
            for side in ("setup", "hold")}


def figures(route, report, corners):
    both = worst(corners)
    lines = [
        ("violations", route["drc"] + route["antenna"]),
        ("setup_slack_ns", both["setup"]),
        ("hold_slack_ns", both["hold"]),
        ("drc_violations", route["drc"]),
        ("antenna_violations", route["antenna"]),
    ]
    for corner, slacks in corners.items():
        lines.append((f"setup_slack_{corner}_ns", slacks["setup"]))
        lines.append((f"hold_slack_{corner}_ns", slacks["hold"]))
    lines += [(name, report[name]) for name in ("cells", "area_um2", "utilization_pct")]
    return [f"{name} = {value}" for name, value in lines]


# ------------------------------------------------------------------ tools

def read(path):
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    return path.read_text(errors="replace")


def run(command, log, cwd, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, env=env, stdin=subprocess.DEVNULL,
                                stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} failed ({result.returncode}), see {log}:\n"
                        + "\n".join(tail))


def flow_variables(make, names):
    """Values of ORFS variables, as make prints them."""
    result = subprocess.run(make + [f"print-{name}" for name in names],
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"make print- failed: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.split()
    for name in names:
        if not values.get(name):
            raise FlowError(f"the flow has no {name}")
    return values


# ------------------------------------------------------------------ main

def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)

    make = ["make", "-s", "-f", str(Path(flow_home) / "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    places = flow_variables(make, ["RESULTS_DIR", "LOG_DIR", "CORNERS"])
    results = Path(places["RESULTS_DIR"][0])
    logs = Path(places["LOG_DIR"][0])
    corner_names = places["CORNERS"]
    libraries = flow_variables(make, [f"{name.upper()}_LIB_FILES" for name in corner_names])

    # The default target ends at the GDS. The flow's `make lvs` fails as
    # installed on sky130hd, so it is never called.
    run(make, work / "flow.log", work)

    route = parse_route_log(read(logs / "5_2_route.log"))
    report = parse_report_log(read(logs / "6_report.log"))

    # One corner in each session. The SPEF is the flow's one RCX extraction,
    # so both corners share the nominal RC.
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            raise FlowError(f"{path}: missing")
    corners = {}
    for name in corner_names:
        files = libraries[f"{name.upper()}_LIB_FILES"]
        if len(files) != 1:
            raise FlowError(f"{name}: expected one Liberty file, got {files}")
        env = dict(os.environ, TIMING_CORNER=name, TIMING_LIBERTY=files[0],
                   TIMING_ODB=str(odb), TIMING_SPEF=str(spef), TIMING_SDC=str(SDC))
        log = work / f"timing_{name}.log"
        run(["openroad", "-no_init", "-threads", "1", "-exit", str(TIMING)], log, work, env)
        corners[name] = parse_timing_log(read(log), name)

    print("\n".join(figures(route, report, corners)))


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
