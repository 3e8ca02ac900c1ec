# ==============================================================================
# access.py                 read errors and access time from DOUT waveforms
# ==============================================================================
"""Errors and access time of a bench that reads the macro.

The deck lists every rising edge as '*@ cycle EDGE_NS KIND DATA', where DATA
is the word that DOUT must show before the next edge ('none' before the
first read). DOUT is sampled 10 ns before the next edge. The access time of
a read is taken from the clock's rising crossing of VDDH/2 to the last
crossing of VDD/2 by any DOUT bit that ends at a new value; the figure is
the worst over all reads.
"""

import sys
from pathlib import Path

from measure.wave import MeasureError, crossings, env_float, read_table, run_folder, value_at

COLUMNS = 16
CYCLE_NS = 1000.0
SAMPLE_NS = 990.0


def deck_cycles(deck):
    deck = Path(deck)
    if not deck.is_file():
        raise MeasureError(f"{deck}: no such file")
    cycles = []
    for number, line in enumerate(deck.read_text().splitlines(), 1):
        fields = line.split()
        if fields[:2] != ["*@", "cycle"]:
            continue
        if len(fields) != 5 or fields[3] not in ("read", "write", "idle"):
            raise MeasureError(f"{deck}:{number}: garbled cycle line: {line.strip()!r}")
        try:
            edge = float(fields[2])
            data = None if fields[4] == "none" else int(fields[4], 16)
        except ValueError:
            raise MeasureError(f"{deck}:{number}: garbled cycle line: {line.strip()!r}") from None
        if data is not None and not 0 <= data < 1 << COLUMNS:
            raise MeasureError(f"{deck}:{number}: data out of range")
        cycles.append((edge, fields[3], data))
    if not cycles:
        raise MeasureError(f"{deck}: no '*@ cycle' lines")
    return cycles


def word_at(table, time_ns, threshold):
    word = 0
    for column in range(COLUMNS):
        if value_at(table, f"dout{column}", time_ns) > threshold:
            word |= 1 << column
    return word


def clock_edge(table, edge, vddh):
    rises = crossings(table, "clk", vddh / 2, edge - 5, edge + 50, direction=1)
    if not rises:
        raise MeasureError(f"no rising clock edge near {edge:.0f} ns")
    return rises[0]


def analyse(table, cycles, vdd, vddh):
    """Return (errors, access_ns, failures) where failures lists (edge, got, want)."""
    threshold = vdd / 2
    errors = 0
    failures = []
    access = None
    previous = None
    for edge, kind, want in cycles:
        sample = edge + SAMPLE_NS
        got = word_at(table, sample, threshold)
        if want is not None:
            wrong = bin(got ^ want).count("1")
            if wrong:
                errors += wrong
                failures.append((edge, kind, got, want))
        if kind == "read" and previous is not None:
            start = clock_edge(table, edge, vddh)
            for column in range(COLUMNS):
                if (got >> column) & 1 == (previous >> column) & 1:
                    continue
                found = crossings(table, f"dout{column}", threshold, start, sample)
                if found:
                    delay = found[-1] - start
                    access = delay if access is None else max(access, delay)
        if kind == "read":
            previous = got
    if access is None:
        raise MeasureError("no read changed DOUT, so the access time was not measured")
    return errors, access, failures


def vgnd_peaks(table, cycles, vddh):
    """Highest level of each VGND in the high phase of every read, as
    (edge, peak of VGNDA, peak of VGNDB) in volts."""
    peaks = []
    for edge, kind, _ in cycles:
        if kind != "read":
            continue
        start = clock_edge(table, edge, vddh)
        falls = crossings(table, "clk", vddh / 2, start + 100, start + CYCLE_NS - 100, direction=-1)
        if not falls:
            raise MeasureError(f"no falling clock edge after the read at {edge:.0f} ns")
        inside = (table["time"] >= start) & (table["time"] <= falls[0])
        if not inside.any():
            raise MeasureError(f"no VGND sample in the read at {edge:.0f} ns")
        peaks.append((edge, float(table["vgnda"][inside].max()), float(table["vgndb"][inside].max())))
    return peaks


def vgnd_lines(peaks):
    lines = [f"* read at {edge:.0f} ns: VGNDA peak {a * 1e3:.2f} mV, VGNDB peak {b * 1e3:.2f} mV"
             for edge, a, b in peaks]
    worst = max(max(a, b) for _, a, b in peaks)
    return lines + [f"vgnd_peak_mv = {worst * 1e3:.2f}"]


def measure(folder, deck, vdd, vddh, waves="array_tran.txt"):
    """Errors, access time, failures and the VGND peak lines of a run whose
    waves file holds CLK, DOUT0 to DOUT15, VGNDA and VGNDB in that order."""
    folder = Path(folder)
    cycles = deck_cycles(deck)
    names = ["clk"] + [f"dout{column}" for column in range(COLUMNS)] + ["vgnda", "vgndb"]
    table = read_table(folder / waves, names)
    errors, access, failures = analyse(table, cycles, vdd, vddh)
    return errors, access, failures, vgnd_lines(vgnd_peaks(table, cycles, vddh))


def report(errors, access, failures, vgnd):
    """The lines that a bench prints: the first failures, the VGND peaks,
    errors and the access time."""
    lines = [f"* {kind} at {edge:.0f} ns: DOUT 0x{got:04x}, expected 0x{want:04x}"
             for edge, kind, got, want in failures[:8]]
    return lines + vgnd + [f"errors = {errors}", f"access_ns = {access:.2f}"]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) != 1:
            raise MeasureError("usage: python3 -m measure.access DECK (run folder from SIGNOFF_DIR)")
        folder = run_folder([])
        errors, access, failures, vgnd = measure(folder, argv[0], env_float("SIGNOFF_VDD"),
                                                 env_float("SIGNOFF_VDDH"))
    except MeasureError as error:
        print(f"access: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(errors, access, failures, vgnd)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
