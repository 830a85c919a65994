#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench_times.py  wall time of each bench in a sign-off run
# ----------------------------------------------------------------------------

import sys
from pathlib import Path


def run_times(spec_dir):
    # signoff writes run.sp as it starts a run and run.log until it ends
    runs = {}
    for deck in sorted(Path(spec_dir).glob("*/*/run.sp")):
        log = deck.with_name("run.log")
        if not log.is_file():
            raise ValueError(f"{deck.parent}: run.sp without run.log")
        seconds = log.stat().st_mtime - deck.stat().st_mtime
        if seconds < 0:
            raise ValueError(f"{deck.parent}: run.log is older than run.sp")
        runs.setdefault(deck.parent.parent.name, []).append(seconds)
    if not runs:
        raise ValueError(f"{spec_dir}: no run folders")
    return runs


def table(runs):
    lines = [f"{'bench':<16} {'runs':>5} {'total s':>9} {'longest s':>10}"]
    for bench, times in sorted(runs.items(), key=lambda item: (-sum(item[1]), item[0])):
        lines.append(f"{bench:<16} {len(times):>5} {sum(times):>9.0f} {max(times):>10.0f}")
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: bench_times.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        runs = run_times(Path(argv[1]) / "spec")
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(runs)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
