# ==============================================================================
# read_path.py              access path of one VGND group on transistors
# ==============================================================================
"""Figures of benches/read_path.sp, the transistor reference of the
access-time model. Access time is read_access's definition (measure.access),
taken over the eight DOUT bits of the group. Times are from the clock's
rising crossing of VDDH/2; the strobe is its falling crossing.

A bench that runs this lists the leaf blocks in its cell key, not etaram:
under a listed parent signoff simulates the drawn blocks from their
schematics, and the access time comes out 12% (tt) to 18% (ss_cold) short."""

import re
import sys
from pathlib import Path

from measure import access, simulate
from measure.wave import MeasureError, crossings, env_float, read_table, value_at

DECK = simulate.ROOT / "benches" / "read_path.sp"
CODE_LINE = ".param code=3"
LOG = "run.log"
GROUP = 8
RELTOL_MAX = 1e-4
BEFORE_NS = 10.0

REQUIRED = (["clk", "lato", "vgnda", "vddp"] + [f"dout{c}" for c in range(GROUP)]
            + [f"rbl{c}" for c in range(GROUP)] + [f"xrb{c}.x" for c in range(GROUP)])


# ------------------------------------------------------------------------------
# Deck and log
# ------------------------------------------------------------------------------

def deck_marks(deck):
    """(table file, its column names, wordline of each read edge) from the
    deck's '*@ table FILE NAME ...' and '*@ wordline EDGE NAME' lines."""
    deck = Path(deck)
    if not deck.is_file():
        raise MeasureError(f"{deck}: no such file")
    table, names, wordline_of = None, None, {}
    for number, line in enumerate(deck.read_text().splitlines(), 1):
        fields = line.split()
        if fields[:2] == ["*@", "table"]:
            if len(fields) < 4 or table is not None:
                raise MeasureError(f"{deck}:{number}: garbled or repeated table line")
            table, names = fields[2], fields[3:]
        elif fields[:2] == ["*@", "wordline"]:
            try:
                if len(fields) != 4:
                    raise ValueError
                wordline_of[float(fields[2])] = fields[3]
            except ValueError:
                raise MeasureError(f"{deck}:{number}: garbled wordline line: {line.strip()!r}") from None
    if table is None:
        raise MeasureError(f"{deck}: no '*@ table' line")
    missing = [name for name in REQUIRED + list(wordline_of.values()) if name not in names]
    if missing:
        raise MeasureError(f"{deck}: the table holds no {', '.join(missing)}")
    return table, names, wordline_of


def run_log(path):
    """Reltol in force after the run and the elapsed seconds, from the log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    reltol = re.findall(r"^\s*reltol\s+\(current\)\s*=\s*(\S+)", text, re.MULTILINE)
    elapsed = re.findall(r"^\s*Total elapsed time \(seconds\) =\s*(\S+)", text, re.MULTILINE)
    if not reltol:
        raise MeasureError(f"{path}: the options in force were not printed")
    if not elapsed:
        raise MeasureError(f"{path}: no elapsed time, so the run did not finish")
    try:
        reltol, seconds = float(reltol[-1]), float(elapsed[-1])
    except ValueError:
        raise MeasureError(f"{path}: garbled reltol or elapsed time") from None
    if reltol > RELTOL_MAX * (1 + 1e-6):
        raise MeasureError(f"{path}: reltol {reltol:g} is looser than {RELTOL_MAX:g}")
    return reltol, seconds


# ------------------------------------------------------------------------------
# One read
# ------------------------------------------------------------------------------

def group_word(table, time_ns, threshold):
    word = 0
    for column in range(GROUP):
        if value_at(table, f"dout{column}", time_ns) > threshold:
            word |= 1 << column
    return word


def rise_after(table, name, level, start, stop, edge):
    found = crossings(table, name, level, start, stop, direction=1)
    if not found:
        raise MeasureError(f"{name} never rose through {level:.3f} V in the read at {edge:.0f} ns")
    return found[0] - start


def trip_time(table, column, start, strobe):
    """Last rise of X through the middle of its swing (VGND to VDDP) before
    the strobe. A latch that opens holding a 1 lifts X early, so the first
    crossing is not the trip."""
    key = f"mid{column}"
    if key not in table:
        table[key] = table[f"xrb{column}.x"] - (table["vddp"] + table["vgnda"]) / 2
    found = crossings(table, key, 0.0, start, strobe, direction=1)
    return found[-1] if found else None


def one_read(table, edge, want, wordline, vdd, vddh):
    """Figures of the read at edge (ns) of the 16-bit word want, and
    (edge, DOUT, expected) of the group if any bit is wrong."""
    start = access.clock_edge(table, edge, vddh)
    falls = crossings(table, "clk", vddh / 2, start + 100, start + access.CYCLE_NS - 100, direction=-1)
    if not falls:
        raise MeasureError(f"no falling clock edge after the read at {edge:.0f} ns")
    strobe = falls[0]
    sample = edge + access.SAMPLE_NS
    threshold = vdd / 2
    tag = f"{want:04x}"
    want &= (1 << GROUP) - 1
    before = group_word(table, start - BEFORE_NS, threshold)
    got = group_word(table, sample, threshold)

    delay = None
    for column in range(GROUP):
        if (got >> column) & 1 == (before >> column) & 1:
            continue
        found = crossings(table, f"dout{column}", threshold, start, sample)
        if found:
            delay = found[-1] - start if delay is None else max(delay, found[-1] - start)
    if delay is None:
        raise MeasureError(f"no DOUT bit changed in the read at {edge:.0f} ns, so its access time was not measured")

    figures = {
        f"access_{tag}_ns": delay,
        f"rwl_{tag}_ns": rise_after(table, wordline, vddh / 2, start, strobe, edge),
        f"lato_{tag}_ns": rise_after(table, "lato", vddh / 2, start, strobe, edge),
    }
    falling = [c for c in range(GROUP) if (want >> c) & 1]
    holding = [c for c in range(GROUP) if not (want >> c) & 1]
    if falling:
        trips = {}
        for column in falling:
            trips[column] = trip_time(table, column, start, strobe)
            if trips[column] is None:
                raise MeasureError(f"the read inverter of column {column} never tripped in the read at "
                                   f"{edge:.0f} ns (DOUT 0x{got:02x}, expected 0x{want:02x})")
        slowest = max(trips, key=trips.get)
        figures[f"trip_{tag}_ns"] = trips[slowest] - start
        figures[f"trip_{tag}_column"] = slowest
        figures[f"trip_{tag}_mv"] = 1e3 * value_at(table, f"rbl{slowest}", trips[slowest])
        figures[f"bl_low_{tag}_mv"] = 1e3 * max(value_at(table, f"rbl{c}", strobe) for c in falling)
    if holding:
        figures[f"bl_high_{tag}_mv"] = 1e3 * min(value_at(table, f"rbl{c}", strobe) for c in holding)
    inside = (table["time"] >= start) & (table["time"] <= strobe)
    figures[f"vgnd_strobe_{tag}_mv"] = 1e3 * value_at(table, "vgnda", strobe)
    figures[f"vgnd_peak_{tag}_mv"] = 1e3 * float(table["vgnda"][inside].max())
    lowest = min(value_at(table, f"rbl{c}", start - BEFORE_NS) for c in range(GROUP))
    figures[f"precharge_gap_{tag}_mv"] = 1e3 * (value_at(table, "vddp", start - BEFORE_NS) - lowest)
    errors = bin(got ^ want).count("1")
    figures[f"errors_{tag}"] = errors
    return figures, (edge, got, want) if errors else None


# ------------------------------------------------------------------------------
# Whole run
# ------------------------------------------------------------------------------

def measure(folder, vdd, vddh):
    """Figures of the finished run in folder (run.sp, run.log and the table)
    as a dict of numbers, and under 'failures' the (edge, DOUT, expected) of
    each wrong read."""
    folder = Path(folder)
    deck = folder / "run.sp"
    cycles = [cycle for cycle in access.deck_cycles(deck) if cycle[1] == "read"]
    if not cycles:
        raise MeasureError(f"{deck}: no read cycle")
    table_name, names, wordline_of = deck_marks(deck)
    reltol, seconds = run_log(folder / LOG)
    table = read_table(folder / table_name, names)
    result = {"reltol": reltol, "elapsed_s": seconds}
    failures = []
    for edge, _, want in cycles:
        if edge not in wordline_of:
            raise MeasureError(f"{deck}: no wordline line for the read at {edge:.0f} ns")
        figures, failure = one_read(table, edge, want, wordline_of[edge], vdd, vddh)
        if set(figures) & set(result):
            raise MeasureError(f"{deck}: the word 0x{want:04x} is read twice")
        result.update(figures)
        if failure:
            failures.append(failure)
    result["access_ns"] = max(value for key, value in result.items() if re.fullmatch(r"access_\w{4}_ns", key))
    result["errors"] = sum(value for key, value in result.items() if key.startswith("errors_"))
    result["failures"] = failures
    return result


def reference(folder, header, netlist, vdd, vddh, code=3):
    """Compose benches/read_path.sp at the trim code in folder, run it and
    return measure()'s dict. Raises MeasureError on any failure."""
    deck = simulate.compose(DECK, folder, header, netlist, replace={CODE_LINE: f".param code={code}"})
    table_name, _, _ = deck_marks(deck)
    simulate.run(deck, [table_name])
    return measure(deck.parent, vdd, vddh)


def lines(result):
    text = [f"* read at {edge:.0f} ns: DOUT 0x{got:02x}, expected 0x{want:02x}"
            for edge, got, want in result["failures"]]
    for key, value in result.items():
        if key == "failures":
            continue
        # fixed point, so that a level near zero does not print as 3e-05 mV
        if isinstance(value, int) or key == "reltol":
            text.append(f"{key} = {value:g}")
        else:
            text.append(f"{key} = {value:.4f}")
    return text


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) > 1:
            raise MeasureError("usage: python3 -m measure.read_path [CODE]")
        code = int(argv[0]) if argv else 3
        header, netlist, folder = simulate.signoff_inputs()
        result = reference(folder / "read_path", header, netlist,
                           env_float("SIGNOFF_VDD"), env_float("SIGNOFF_VDDH"), code)
    except (MeasureError, ValueError) as error:
        print(f"read_path: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
