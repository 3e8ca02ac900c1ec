#!/usr/bin/env python3
# ==============================================================================
# cpu_minutes.py            CPU minutes of each bench from a sign-off run
# ==============================================================================
"""Sums the time that every ngspice run of a sign-off run printed ('Total
elapsed time', from `rusage everything` at the end of each deck), bench by
bench. ngspice's elapsed time counts from the start of its process, so a log
that prints it twice (the wake deck's does) counts once at its last figure,
and a figure lower than the one before it starts a new process. Each run is
one thread, so its elapsed time, reading of the models included, bounds its
CPU time from above. Runs whose logs print no time are counted and named,
never taken as zero. A command bench that prints the CPU time of the tools
it ran (measure.simulate.tool_cpu_line) is counted by that line instead,
which also covers Icarus, Yosys and OpenROAD.

    python3 tools/cpu_minutes.py build/signoff/etaram
"""

import re
import sys
from pathlib import Path

TIME = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)", re.M)
COMMAND_CPU = re.compile(r"^\* CPU time of the tools that this command ran: ([0-9.]+) min", re.M)


def process_seconds(times):
    """Seconds of the processes behind a log's elapsed-time figures, which
    grow within a process and start again from zero in the next."""
    total = 0.0
    for index, value in enumerate(times):
        if index + 1 == len(times) or times[index + 1] < value:
            total += value
    return total


def command_minutes(log):
    """The CPU minutes that a command bench printed for the tools it ran, or
    None for a log without that line."""
    found = COMMAND_CPU.findall(Path(log).read_text(errors="replace"))
    return float(found[-1]) if found else None


def bench_minutes(spec_folder):
    """{bench: (minutes, runs, logs without a time)} for one spec folder."""
    result = {}
    for bench in sorted(path for path in Path(spec_folder).iterdir() if path.is_dir()):
        seconds, runs, silent = 0.0, 0, []
        commanded = []
        for log in sorted(bench.rglob("command.log")):
            minutes = command_minutes(log)
            if minutes is not None:
                commanded.append(log.parent)
                seconds += 60 * minutes
                runs += 1
        for log in sorted(bench.rglob("*.log")):
            if log.name == "post.log" or any(folder in log.parents or folder == log.parent
                                             for folder in commanded):
                continue
            times = [float(value) for value in TIME.findall(log.read_text(errors="replace"))]
            if times:
                seconds += process_seconds(times)
                runs += 1
            elif "ngspice" in log.read_text(errors="replace")[:2000].lower() or log.name == "run.log":
                silent.append(str(log.relative_to(bench)))
        result[bench.name] = (seconds / 60, runs, silent)
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 tools/cpu_minutes.py build/signoff/NAME", file=sys.stderr)
        return 2
    spec = Path(argv[0]) / "spec"
    if not spec.is_dir():
        print(f"cpu_minutes: {spec}: no such folder", file=sys.stderr)
        return 1
    total = 0.0
    print(f"{'bench':<12}{'runs':>6}{'CPU min':>10}")
    for bench, (minutes, runs, silent) in bench_minutes(spec).items():
        total += minutes
        print(f"{bench:<12}{runs:>6}{minutes:>10.2f}")
        for log in silent:
            print(f"  no analysis time in {log}")
    print(f"{'total':<12}{'':>6}{total:>10.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
