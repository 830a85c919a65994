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
SDC = ROOT / "flow" / "constraint.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
POWER = ROOT / "flow" / "power.tcl"

# figure prefix and flow settings of each design; the channel's logic also
# gets its area and power
DESIGNS = [
    ("logic", ROOT / "flow" / "channel.mk"),
    ("sequencer", ROOT / "flow" / "sequencer.mk"),
]

# Power is taken at tt from the activity of a zero-delay gate-level run of
# the routed netlist, idle and under a Poisson hit train of 5 Mcps on the
# chain model (tests/logic/power_tb.sv).
POWER_LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"
POWER_BENCH = ["tests/logic/chain_model.sv", "tests/logic/power_tb.sv"]
POWER_RUNS = [("idle", 0.0), ("5mcps", 5.0)]
POWER_NOTE = ("logic power at tt from OpenSTA on the routed netlist and its SPEF, with the "
              "switching activity of a zero-delay Icarus run of that netlist over 50 us, "
              "idle and under a 5 Mcps Poisson hit train from the chain model "
              "(tests/logic/power_tb.sv), with cfg_data, cfg_shift and cfg_load held low "
              "as they are while the channel counts")

# ORFS folders below WORK_HOME, emptied before every run
FLOW_FOLDERS = ("logs", "objects", "reports", "results")

DRC = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ANTENNA = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")
AREA = re.compile(r"^Design area (\d+(?:\.\d+)?) um\^2 (\d+(?:\.\d+)?)% utilization\.$")
CELL_ROW = re.compile(r"^  (\S.*?)\s+(\d+)\s+(\d+(?:\.\d+)?)$")
SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
AREA_LINE = re.compile(r"^(die|core|cell)_um2 (\d+(?:\.\d+)?)$")
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100(?:\.0+)?%$")
INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\(")
FLOP = re.compile(r"^sky130_fd_sc_hd__(?:df|edf|sdf|dfb)\w*$")
CLOCK_GATE = re.compile(r"^sky130_fd_sc_hd__(?:dlclkp|sdlclkp)_\d+$")
BENCH_LINE = re.compile(r"^(hits|counted) = (\d+)$")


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


def parse_power_log(text):
    """Die, core and cell area (um2) and total power (uW) of a power.tcl log."""
    lines = [line.strip() for line in text.splitlines()]
    for marker in ("---- area", "---- power", "---- end"):
        if marker not in lines:
            raise FlowError(f"power log has no '{marker}' section")
    area_at = lines.index("---- area")
    power_at = lines.index("---- power")
    end_at = lines.index("---- end")
    if not area_at < power_at < end_at:
        raise FlowError("power log sections out of order")

    areas = {}
    for line in lines[area_at + 1:power_at]:
        if not line:
            continue
        match = AREA_LINE.match(line)
        if not match:
            raise FlowError(f"unreadable area line: {line!r}")
        areas[match.group(1)] = float(match.group(2))
    for name in ("die", "core", "cell"):
        if name not in areas:
            raise FlowError(f"power log has no {name} area")
    if not 0 < areas["cell"] <= areas["core"] <= areas["die"]:
        raise FlowError(f"areas out of order: {areas}")

    totals = []
    for line in lines[power_at + 1:end_at]:
        if not line.startswith("Total"):
            continue
        match = POWER_TOTAL.match(line)
        if not match:
            raise FlowError(f"unreadable power total: {line!r}")
        try:
            parts = [float(value) for value in match.groups()]
        except ValueError:
            raise FlowError(f"unreadable power total: {line!r}") from None
        totals.append(parts)
    if len(totals) != 1:
        raise FlowError(f"power log has {len(totals)} total lines, not one")
    internal, switching, leakage, total = totals[0]
    if min(internal, switching, leakage) < 0 or not math.isfinite(total):
        raise FlowError(f"power total out of range: {totals[0]}")
    if abs(internal + switching + leakage - total) > 1e-3 * total + 1e-12:
        raise FlowError(f"power parts add up to {internal + switching + leakage}, not {total}")
    return {"die_um2": areas["die"], "core_um2": areas["core"],
            "cell_um2": areas["cell"], "power_uw": total * 1e6}


def parse_netlist(text):
    """Flip-flops and clock gates among the cells of a flat netlist."""
    flops = gates = cells = 0
    for line in text.splitlines():
        match = INSTANCE.match(line)
        if not match:
            continue
        cells += 1
        flops += bool(FLOP.match(match.group(1)))
        gates += bool(CLOCK_GATE.match(match.group(1)))
    if cells == 0:
        raise FlowError("netlist has no sky130_fd_sc_hd cell")
    return {"flops": flops, "clock_gates": gates}


def parse_bench_log(text):
    """Hits sent and counted by one run of the power testbench."""
    found = {}
    for line in text.splitlines():
        match = BENCH_LINE.match(line.strip())
        if match:
            if match.group(1) in found:
                raise FlowError(f"power bench printed {match.group(1)} twice")
            found[match.group(1)] = int(match.group(2))
    for name in ("hits", "counted"):
        if name not in found:
            raise FlowError(f"power bench printed no {name}")
    return found


def figures(route, report, corners, extra=()):
    """Printed lines of one design."""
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
    lines += list(extra)
    return [f"{name} = {value}" for name, value in lines]


def all_figures(designs):
    """Printed lines: the totals over every design, then each design's own."""
    if not designs:
        raise FlowError("no design run")
    violations = sum(design["route"]["drc"] + design["route"]["antenna"]
                     for design in designs.values())
    slacks = [worst(design["corners"]) for design in designs.values()]
    lines = [
        f"violations = {violations}",
        f"setup_slack_ns = {min(slack['setup'] for slack in slacks)}",
        f"hold_slack_ns = {min(slack['hold'] for slack in slacks)}",
    ]
    for prefix, design in designs.items():
        extra = [("flops", design["netlist"]["flops"]),
                 ("clock_gates", design["netlist"]["clock_gates"])]
        extra += design.get("extra", [])
        lines += [f"{prefix}_{line}" for line in
                  figures(design["route"], design["report"], design["corners"], extra)]
    return lines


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


# ------------------------------------------------------------------ power

def gate_level_power(make, places, work, name, rate_mcps):
    """Power (uW) at tt and the bench's counts for one activity of the channel."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FlowError("PDK_ROOT is not set")
    kit = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    models = [kit / "verilog" / "primitives.v", kit / "verilog" / "sky130_fd_sc_hd.v"]
    liberty = kit / "lib" / POWER_LIBERTY
    results = Path(places["RESULTS_DIR"][0])
    netlist = results / "6_final.v"
    for path in models + [liberty, netlist]:
        if not path.is_file():
            raise FlowError(f"{path}: missing")

    # zero-delay functional models of the kit's cells
    image = work / f"power_{name}.vvp"
    vcd = work / f"power_{name}.vcd"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-s", "power_tb", "-o", str(image)]
        + [str(path) for path in models + [netlist]]
        + [str(ROOT / source) for source in POWER_BENCH],
        work / f"power_{name}_compile.log", work)
    bench_log = work / f"power_{name}_bench.log"
    run(["vvp", "-n", str(image), f"+rate_mcps={rate_mcps}", f"+vcd={vcd}"],
        bench_log, work)
    counts = parse_bench_log(read(bench_log))

    env = dict(os.environ, POWER_LIBERTY=str(liberty),
               POWER_ODB=str(results / "6_final.odb"),
               POWER_SPEF=str(results / "6_final.spef"), POWER_SDC=str(SDC),
               POWER_VCD=str(vcd), POWER_SCOPE="power_tb/dut")
    log = work / f"power_{name}.log"
    run(["openroad", "-no_init", "-threads", "1", "-exit", str(POWER)], log, work, env)
    return parse_power_log(read(log)), counts


# ------------------------------------------------------------------ main

def run_design(flow_home, config, work):
    """Flow, routed timing and cell counts of one design in its own folder."""
    work.mkdir(parents=True, exist_ok=True)
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)

    make = ["make", "-s", "-f", str(Path(flow_home) / "Makefile"),
            f"DESIGN_CONFIG={config}", f"WORK_HOME={work}"]
    places = flow_variables(make, ["RESULTS_DIR", "LOG_DIR", "CORNERS"])
    results = Path(places["RESULTS_DIR"][0])
    logs = Path(places["LOG_DIR"][0])
    corner_names = places["CORNERS"]
    libraries = flow_variables(make, [f"{name.upper()}_LIB_FILES" for name in corner_names])

    # The default target ends at the GDS. The flow's `make lvs` fails as
    # installed on sky130hd, so it is never called.
    run(make, work / "flow.log", work)

    design = {
        "make": make,
        "places": places,
        "route": parse_route_log(read(logs / "5_2_route.log")),
        "report": parse_report_log(read(logs / "6_report.log")),
        "netlist": parse_netlist(read(results / "6_final.v")),
    }

    # One corner in each session. The SPEF is the flow's one RCX extraction,
    # so both corners share the nominal RC.
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            raise FlowError(f"{path}: missing")
    design["corners"] = {}
    for name in corner_names:
        files = libraries[f"{name.upper()}_LIB_FILES"]
        if len(files) != 1:
            raise FlowError(f"{name}: expected one Liberty file, got {files}")
        env = dict(os.environ, TIMING_CORNER=name, TIMING_LIBERTY=files[0],
                   TIMING_ODB=str(odb), TIMING_SPEF=str(spef), TIMING_SDC=str(SDC))
        log = work / f"timing_{name}.log"
        run(["openroad", "-no_init", "-threads", "1", "-exit", str(TIMING)], log, work, env)
        design["corners"][name] = parse_timing_log(read(log), name)
    return design


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()

    designs = {}
    for prefix, config in DESIGNS:
        designs[prefix] = run_design(flow_home, config, work / prefix)

    # area and power of the channel's logic
    channel = designs["logic"]
    extra = []
    for name, rate in POWER_RUNS:
        power, counts = gate_level_power(channel["make"], channel["places"],
                                         work / "logic", name, rate)
        if name == POWER_RUNS[0][0]:
            extra += [("die_um2", power["die_um2"]), ("core_um2", power["core_um2"]),
                      ("cell_um2", power["cell_um2"])]
        extra += [(f"power_{name}_uw", round(power["power_uw"], 3)),
                  (f"power_{name}_hits", counts["hits"]),
                  (f"power_{name}_counted", counts["counted"])]
    channel["extra"] = extra

    print(POWER_NOTE)
    print("\n".join(all_figures(designs)))


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
