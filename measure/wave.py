# ==============================================================================
# wave.py                   waveform reading and edge finding
# ==============================================================================

import os
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def run_folder(argv):
    if argv:
        return Path(argv[0])
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"])
    raise MeasureError("no run folder given and SIGNOFF_DIR is not set")


def env_float(name):
    if name not in os.environ:
        raise MeasureError(f"{name} is not set")
    try:
        return float(os.environ[name])
    except ValueError:
        raise MeasureError(f"{name} is not a number: {os.environ[name]!r}") from None


def read_table(path, names):
    """Read an ngspice wrdata file (wr_singlescale): time, then one column per
    name. Returns a dict of arrays, with 'time' in ns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    width = len(names) + 1
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: expected {width} columns, got {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: no waveform")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not finite")
    time = data[:, 0] * 1e9
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    table = {"time": time}
    for index, name in enumerate(names, 1):
        table[name] = data[:, index]
    return table


def value_at(table, name, time_ns):
    time = table["time"]
    if time_ns < time[0] or time_ns > time[-1]:
        raise MeasureError(f"{name} at {time_ns} ns is outside the run ({time[0]:.0f} to {time[-1]:.0f} ns)")
    return float(np.interp(time_ns, time, table[name]))


def crossings(table, name, level, start_ns, stop_ns, direction=0):
    """Times in [start_ns, stop_ns] where the signal crosses level; direction
    +1 rising, -1 falling, 0 either. Linear interpolation between points."""
    time = table["time"]
    values = table[name] - level
    inside = np.nonzero((time >= start_ns) & (time <= stop_ns))[0]
    if inside.size < 2:
        return []
    first, last = inside[0], inside[-1]
    result = []
    for index in range(max(first, 1), last + 1):
        before, after = values[index - 1], values[index]
        if before == after:
            continue
        rising = before < 0 <= after
        falling = before >= 0 > after
        if (rising and direction >= 0) or (falling and direction <= 0):
            fraction = -before / (after - before)
            moment = time[index - 1] + fraction * (time[index] - time[index - 1])
            if start_ns <= moment <= stop_ns:
                result.append(float(moment))
    return result
