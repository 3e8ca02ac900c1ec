# ==============================================================================
# margin.py                 sensing margin at every trim code
# ==============================================================================
"""Sensing margin from the margin bench.

Each code k is read at one rising edge. Row 0 holds 0 in column 0, whose
bitline stays high, and 1 in column 1, whose bitline falls. The static trip
point of each buffer comes from the ramp window of that code. The margin of
a code is the smaller of column 0's bitline-high minus its trip and column
1's trip minus its bitline-low, both at the strobe.
"""

import sys
from pathlib import Path

from measure.codes import choose_code
from measure.wave import MeasureError, crossings, read_table, run_folder, value_at

DECK = Path(__file__).resolve().parent.parent / "benches" / "margin.sp"
SIGNALS = ["clk", "rbl0", "rbl1", "vgnd", "x0", "x1", "dout0", "dout1", "vddp", "sw"]
CODES = 8


def deck_marks(deck):
    """The '*@ reads' and '*@ ramps' lines that the generator writes."""
    deck = Path(deck)
    if not deck.is_file():
        raise MeasureError(f"{deck}: no such file")
    reads = ramps = None
    for line in deck.read_text().splitlines():
        fields = line.split()
        if fields[:2] == ["*@", "reads"]:
            reads = [float(value) for value in fields[2:]]
        elif fields[:2] == ["*@", "ramps"]:
            ramps = [float(value) for value in fields[2:]]
    if reads is None or len(reads) != CODES:
        raise MeasureError(f"{deck}: no '*@ reads' line with {CODES} edges")
    if ramps is None or len(ramps) != CODES + 1:
        raise MeasureError(f"{deck}: no '*@ ramps' line with {CODES} windows and a length")
    return reads, ramps[:-1], ramps[-1]


def strobe(table, edge, vddh):
    """The falling clock edge that closes the output latch."""
    falls = crossings(table, "clk", vddh / 2, edge + 300, edge + 700, direction=-1)
    if not falls:
        raise MeasureError(f"no falling clock edge after the rising edge at {edge:.0f} ns")
    return falls[0]


def trip_point(table, buffer, window, length):
    """Bitline level where the buffer output crosses mid-swing, averaged over
    the rising and the falling half of the ramp so that the buffer's delay
    cancels."""
    half = length / 2
    levels = []
    for start, direction in ((window, -1), (window + half, 1)):
        mid = (value_at(table, "vddp", start + half / 2) + value_at(table, "vgnd", start + half / 2)) / 2
        found = crossings(table, f"x{buffer}", mid, start, start + half, direction=direction)
        if not found:
            raise MeasureError(f"read buffer {buffer} never switched on the ramp at {start:.0f} ns")
        levels.append(value_at(table, f"rbl{buffer}", found[0]))
    return sum(levels) / 2


def bit(table, name, time_ns):
    return int(value_at(table, name, time_ns) > value_at(table, "vddp", time_ns) / 2)


def analyse(table, reads, windows, length, vddh):
    per_code = []
    for code in range(CODES):
        edge = reads[code]
        moment = strobe(table, edge, vddh)
        trip0 = trip_point(table, 0, windows[code], length)
        trip1 = trip_point(table, 1, windows[code], length)
        margins = [
            value_at(table, "rbl0", moment) - trip0,   # column 0 reads 0
            trip1 - value_at(table, "rbl1", moment),   # column 1 reads 1
        ]
        sample = edge + 990
        correct = bit(table, "dout0", sample) == 0 and bit(table, "dout1", sample) == 1
        per_code.append({"pass": correct, "margin": min(margins),
                         "vgnd": value_at(table, "vgnd", moment),
                         "trip0": trip0, "trip1": trip1})
    return per_code


def report(per_code):
    lines = []
    passing = 0
    for code, figures in enumerate(per_code):
        passing |= int(figures["pass"]) << code
        lines.append(f"pass_code{code} = {int(figures['pass'])}")
        lines.append(f"margin_code{code}_mv = {figures['margin'] * 1e3:.2f}")
        lines.append(f"vgnd_code{code}_mv = {figures['vgnd'] * 1e3:.2f}")
        lines.append(f"trip0_code{code}_mv = {figures['trip0'] * 1e3:.2f}")
        lines.append(f"trip1_code{code}_mv = {figures['trip1'] * 1e3:.2f}")
    chosen, error = choose_code(passing)
    figures = per_code[chosen]
    lines.append(f"passing_set = {passing}")
    lines.append(f"code = {chosen}")
    lines.append(f"cal_err = {int(error)}")
    lines.append(f"margin_mv = {figures['margin'] * 1e3:.2f}")
    lines.append(f"margin_uncal_mv = {per_code[0]['margin'] * 1e3:.2f}")
    lines.append(f"vgnd_mv = {figures['vgnd'] * 1e3:.2f}")
    lines.append(f"trip_mv = {min(figures['trip0'], figures['trip1']) * 1e3:.2f}")
    return lines, chosen


def measure(folder, vddh, deck=DECK):
    reads, windows, length = deck_marks(deck)
    table = read_table(Path(folder) / "margin_tran.txt", SIGNALS)
    return report(analyse(table, reads, windows, length, vddh))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        from measure.wave import env_float
        if len(argv) != 1:
            raise MeasureError("usage: python3 -m measure.margin DECK (run folder from SIGNOFF_DIR)")
        folder = run_folder([])
        lines, _ = measure(folder, env_float("SIGNOFF_VDDH"), argv[0])
    except MeasureError as error:
        print(f"margin: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
