#!/usr/bin/env python3
# ==============================================================================
# run_times.py              start and end of each ngspice deck of a run
# ==============================================================================
"""Lists every ngspice deck of a sign-off run with the minute at which it
started and ended, counted from the first deck's start. A deck starts when
its run.sp is written and ends when its log was last written; a log whose
run printed no elapsed time is flagged. With --big, only the array-size decks
(the array and function block decks, the wake deck and the power and leakage
core decks) are listed.

    python3 tools/run_times.py [--big] build/signoff/etaram
"""

import argparse
import re
import sys
from pathlib import Path

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)", re.M)
BIG_DECKS = {"array", "wake", "leakage_core", "power_core"}


def deck_runs(spec):
    """[(bench, run, deck folder, start s, end s, elapsed s or None)]."""
    runs = []
    for deck in sorted(Path(spec).rglob("*.sp")):
        folder = deck.parent
        logs = sorted(folder.glob("*.log"))
        logs = [log for log in logs if log.name != "post.log"]
        if not logs:
            continue
        log = max(logs, key=lambda path: path.stat().st_mtime)
        times = ELAPSED.findall(log.read_text(errors="replace"))
        parts = deck.relative_to(spec).parts
        runs.append((parts[0], "/".join(parts[1:-1]), deck, deck.stat().st_mtime,
                     log.stat().st_mtime, float(times[-1]) if times else None))
    return runs


def is_big(bench, run, deck):
    name = deck.stem if deck.name != "run.sp" else Path(run).name
    if bench == "array":
        return True
    return name in BIG_DECKS or Path(run).name in BIG_DECKS


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--big", action="store_true", help="array-size decks only")
    parser.add_argument("folder", help="build/signoff/NAME")
    args = parser.parse_args(argv)
    spec = Path(args.folder) / "spec"
    if not spec.is_dir():
        print(f"run_times: {spec}: no such folder", file=sys.stderr)
        return 1
    runs = deck_runs(spec)
    if not runs:
        print(f"run_times: no deck with a log under {spec}", file=sys.stderr)
        return 1
    first = min(run[3] for run in runs)
    print(f"{'bench':<10}{'run':<26}{'start':>8}{'end':>8}{'elapsed':>9}")
    for bench, run, deck, start, end, elapsed in sorted(runs, key=lambda run: run[3]):
        if args.big and not is_big(bench, run, deck):
            continue
        seconds = f"{elapsed / 60:9.1f}" if elapsed is not None else "  no time"
        print(f"{bench:<10}{run:<26}{(start - first) / 60:8.1f}{(end - first) / 60:8.1f}{seconds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
