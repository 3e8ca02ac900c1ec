# ==============================================================================
# margin.py                 sensing margin at every trim code
# ==============================================================================
"""Sensing margin from the margin bench, and the trim search.

Each code k is read at one rising edge. Row 0 holds 0 in column 0, whose
bitline stays high, and 1 in column 1, whose bitline falls, while the six
other buffers of the generator read 1. The static trip point of each buffer
comes from the ramp window of that code. The margin of a code is the smaller
of column 0's bitline-high minus its trip and column 1's trip minus its
bitline-low, both at the strobe. A margin after calibration exists only at a
code that read back correctly.
"""

import sys
from pathlib import Path

from measure.codes import choose_code
from measure.wave import MeasureError, crossings, read_table, run_folder, value_at

BENCHES = Path(__file__).resolve().parent.parent / "benches"
DECK = BENCHES / "margin.sp"
SEARCH_DECK = BENCHES / "search.sp"
SEARCH_SIGNALS = ["clk", "rbl0", "rbl1", "vgnd", "x0", "x1", "dout0", "dout1", "vddp", "dl0"]
SIGNALS = SEARCH_SIGNALS + ["sw"]
CODES = 8
RESET_CODE = 0


def deck_marks(deck, ramps_needed=True):
    """The '*@ reads' and '*@ ramps' lines that the generator writes."""
    deck = Path(deck)
    if not deck.is_file():
        raise MeasureError(f"{deck}: no such file")
    reads = ramps = None
    for line in deck.read_text().splitlines():
        fields = line.split()
        try:
            if fields[:2] == ["*@", "reads"]:
                reads = [float(value) for value in fields[2:]]
            elif fields[:2] == ["*@", "ramps"]:
                ramps = [float(value) for value in fields[2:]]
        except ValueError:
            raise MeasureError(f"{deck}: garbled mark: {line.strip()!r}") from None
    if reads is None or len(reads) != CODES:
        raise MeasureError(f"{deck}: no '*@ reads' line with {CODES} edges")
    if not ramps_needed:
        return reads, None, None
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


def peak(table, name, start_ns, stop_ns):
    time = table["time"]
    inside = (time >= start_ns) & (time <= stop_ns)
    if not inside.any():
        raise MeasureError(f"no {name} sample between {start_ns:.0f} and {stop_ns:.0f} ns")
    return float(table[name][inside].max())


def analyse_reads(table, reads, vddh):
    """Pass or fail, VGND and bitline levels of each code's read."""
    per_code = []
    for edge in reads:
        moment = strobe(table, edge, vddh)
        sample = edge + 990
        per_code.append({
            "pass": bit(table, "dout0", sample) == 0 and bit(table, "dout1", sample) == 1,
            "others_read_1": bit(table, "dl0", sample) == 1,
            "strobe": moment,
            "vgnd": value_at(table, "vgnd", moment),
            "vgnd_peak": peak(table, "vgnd", edge, moment),
            "high": value_at(table, "rbl0", moment),
            "low": value_at(table, "rbl1", moment),
        })
    return per_code


def analyse(table, reads, windows, length, vddh):
    per_code = analyse_reads(table, reads, vddh)
    for code, figures in enumerate(per_code):
        figures["trip0"] = trip_point(table, 0, windows[code], length)
        figures["trip1"] = trip_point(table, 1, windows[code], length)
        figures["margin"] = min(figures["high"] - figures["trip0"],   # column 0 reads 0
                                figures["trip1"] - figures["low"])    # column 1 reads 1
    return per_code


def trim_margin(figures, reference):
    """Margin of one code's trip points against another read's bitline
    levels. The codes are read one after another, and the first read's high
    bitline stands some millivolts below the later ones', so only a margin
    taken at common levels shows what the trim itself moves."""
    return min(reference["high"] - figures["trip0"], figures["trip1"] - reference["low"])


def passing_set(per_code):
    passing = 0
    for code, figures in enumerate(per_code):
        passing |= int(figures["pass"]) << code
    return passing


def code_lines(per_code, with_trips=True):
    lines = []
    for code, figures in enumerate(per_code):
        lines.append(f"pass_code{code} = {int(figures['pass'])}")
        if with_trips:
            lines.append(f"margin_code{code}_mv = {figures['margin'] * 1e3:.2f}")
        lines.append(f"vgnd_code{code}_mv = {figures['vgnd'] * 1e3:.2f}")
        lines.append(f"vgnd_peak_code{code}_mv = {figures['vgnd_peak'] * 1e3:.2f}")
        if with_trips:
            lines.append(f"trip0_code{code}_mv = {figures['trip0'] * 1e3:.2f}")
            lines.append(f"trip1_code{code}_mv = {figures['trip1'] * 1e3:.2f}")
        if not figures["others_read_1"]:
            lines.append(f"* code {code}: the six other buffers on VGND did not read 1, "
                         "so this read is not the worst case for column 0")
    return lines


def report(per_code):
    """Figure lines and the chosen code. With no passing code, and for the
    reset code when it does not read back, the margin is printed as 0."""
    passing = passing_set(per_code)
    chosen, error = choose_code(passing)
    lines = code_lines(per_code)
    lines.append(f"passing_set = {passing}")
    lines.append(f"code = {chosen}")
    lines.append(f"cal_err = {int(error)}")

    calibrated = per_code[chosen]["margin"] if not error else 0.0
    if error:
        lines.append("* no code read back correctly, so there is no margin after calibration; "
                     "margin_mv is printed as 0")
    reset = per_code[RESET_CODE]
    uncalibrated = reset["margin"] if reset["pass"] else 0.0
    if not reset["pass"]:
        lines.append(f"* the reset code {RESET_CODE} did not read back correctly; "
                     "margin_uncal_mv is printed as 0")
    lines.append(f"margin_mv = {calibrated * 1e3:.2f}")
    lines.append(f"margin_uncal_mv = {uncalibrated * 1e3:.2f}")

    # what the trim buys at this corner
    vgnds = [figures["vgnd"] for figures in per_code]
    trips = [min(figures["trip0"], figures["trip1"]) for figures in per_code]
    reference = per_code[chosen]
    gain = trim_margin(per_code[chosen], reference) - trim_margin(reset, reference)
    change = calibrated - uncalibrated
    lines.append(f"* trim over codes 0 to 7: VGND spans {(max(vgnds) - min(vgnds)) * 1e3:.2f} mV "
                 f"and the trip point {(max(trips) - min(trips)) * 1e3:.2f} mV; at the bitline levels "
                 f"of the code {chosen} read, the chosen code's margin exceeds the reset code's by "
                 f"{gain * 1e3:.2f} mV")
    lines.append("* margin_change_mv compares each code at its own read's bitline levels, so it "
                 "also holds the difference between the first read and the later ones")
    lines.append(f"vgnd_span_mv = {(max(vgnds) - min(vgnds)) * 1e3:.2f}")
    lines.append(f"trip_span_mv = {(max(trips) - min(trips)) * 1e3:.2f}")
    lines.append(f"cal_gain_mv = {gain * 1e3:.2f}")
    lines.append(f"margin_change_mv = {change * 1e3:.2f}")
    figures = per_code[chosen]
    lines.append(f"vgnd_mv = {figures['vgnd'] * 1e3:.2f}")
    lines.append(f"vgnd_peak_mv = {max(f['vgnd_peak'] for f in per_code) * 1e3:.2f}")
    lines.append(f"trip_mv = {min(figures['trip0'], figures['trip1']) * 1e3:.2f}")
    lines.append(f"bitline_high_mv = {figures['high'] * 1e3:.2f}")
    lines.append(f"bitline_low_mv = {figures['low'] * 1e3:.2f}")
    return lines, chosen


def search_report(per_code):
    passing = passing_set(per_code)
    chosen, error = choose_code(passing)
    lines = code_lines(per_code, with_trips=False)
    lines += [f"passing_set = {passing}", f"code = {chosen}", f"cal_err = {int(error)}"]
    return lines, chosen


def measure(folder, vddh, deck=DECK):
    reads, windows, length = deck_marks(deck)
    table = read_table(Path(folder) / "margin_tran.txt", SIGNALS)
    return report(analyse(table, reads, windows, length, vddh))


def search(folder, vddh, deck=SEARCH_DECK):
    """The trim search alone: pass or fail of each code, and the chosen code."""
    reads, _, _ = deck_marks(deck, ramps_needed=False)
    table = read_table(Path(folder) / "search_tran.txt", SEARCH_SIGNALS)
    return search_report(analyse_reads(table, reads, vddh))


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
