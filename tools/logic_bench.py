#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_bench.py  self-test, configuration and reset testbenches in Icarus
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL_LIST = ROOT / "rtl" / "luzbin.f"
INCLUDES = [ROOT / "benches", ROOT / "tests" / "logic"]

# ------------------------------------------------------------------ benches
# top module, sources after the RTL, figures it prints. A figure printed by
# more than one bench is reported as their sum.
BENCHES = [
    ("selftest_tb",
     ["tests/logic/chain_model.sv", "tests/logic/selftest_tb.sv"],
     ["failures", "checks"]),
    ("config_tb",
     ["tests/logic/config_tb.sv"],
     ["failures", "checks"]),
    ("reset_tb",
     ["tests/logic/reset_tb.sv"],
     ["reset_unknowns"]),
]

FIGURE = re.compile(r"^(\w+) = (\d+)$")


class BenchError(Exception):
    pass


def rtl_sources(path=RTL_LIST):
    """Source files of an RTL compile list, relative to the project root."""
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    sources = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        if len(line.split()) != 1 or line.startswith(("+", "-")):
            raise BenchError(f"{path.name} line {number}: not a source file: {line!r}")
        sources.append(line)
    if not sources:
        raise BenchError(f"{path}: no source file")
    return sources


def totals(bench_figures):
    """Each figure summed over the benches that print it, in first-seen order."""
    summed = {}
    for found in bench_figures:
        for name, value in found.items():
            summed[name] = summed.get(name, 0) + value
    return summed


def figures(text, names):
    """The named counts in a bench's output, each printed exactly once."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in names:
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise BenchError(f"unparsed figure line: {line.strip()!r}")
        if words[0] in found:
            raise BenchError(f"{words[0]} printed twice")
        found[words[0]] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("no figure line for " + ", ".join(missing))
    return found


def run(command, log):
    """Run a command in the log's folder and keep its output in the log."""
    try:
        result = subprocess.run(command, cwd=log.parent, text=True,
                                stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT)
    except OSError as error:
        raise BenchError(f"{command[0]}: {error}") from None
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with "
                         f"{result.returncode}, see {log}")
    return result.stdout


def run_bench(top, sources, names, folder, rtl=None):
    """Compile and run one testbench in folder and return its figures."""
    iverilog = os.environ.get("IVERILOG", "iverilog")
    vvp = os.environ.get("VVP", "vvp")
    image = folder / f"{top}.vvp"
    if rtl is None:
        rtl = rtl_sources()
    files = [str(ROOT / source) for source in rtl + sources]

    includes = [f"-I{include}" for include in INCLUDES]
    run([iverilog, "-g2012", "-Wall"] + includes + ["-s", top, "-o", str(image)] + files,
        folder / f"{top}_compile.log")
    output = run([vvp, "-n", str(image)], folder / f"{top}.log")

    # failure messages go to stderr, so that only figures reach stdout
    for line in output.splitlines():
        if line.startswith("FAIL"):
            print(f"{top}: {line}", file=sys.stderr)
    return figures(output, names)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        rtl = rtl_sources()
        results = totals(run_bench(top, sources, names, folder, rtl)
                         for top, sources, names in BENCHES)
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
