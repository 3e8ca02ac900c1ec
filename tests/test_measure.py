# ==============================================================================
# test_measure.py           measurement code against known answers
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import access, margin, snm, wave  # noqa: E402
from measure.wave import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"


# ------------------------------------------------------------------------------
# Edge finding
# ------------------------------------------------------------------------------

def ramp_table():
    time = np.linspace(0, 100, 101)
    return {"time": time, "up": time / 100.0, "down": 1 - time / 100.0}


def test_crossing_time_and_direction():
    table = ramp_table()
    assert wave.crossings(table, "up", 0.25, 0, 100) == pytest.approx([25.0])
    assert wave.crossings(table, "up", 0.25, 0, 100, direction=-1) == []
    assert wave.crossings(table, "down", 0.25, 0, 100, direction=-1) == pytest.approx([75.0])


def test_value_outside_the_run_fails():
    with pytest.raises(MeasureError, match="outside the run"):
        wave.value_at(ramp_table(), "up", 150)


def test_table_reader_rejects_garbled_and_missing(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 2\n1e-9 1 2\n")
    assert wave.read_table(good, ["a", "b"])["time"][1] == pytest.approx(1.0)
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 2\n1e-9 1\n")
    with pytest.raises(MeasureError, match="expected 3 columns"):
        wave.read_table(bad, ["a", "b"])
    text = tmp_path / "text.txt"
    text.write_text("0 1 2\n1e-9 x 2\n")
    with pytest.raises(MeasureError, match="not a number"):
        wave.read_table(text, ["a", "b"])
    with pytest.raises(MeasureError, match="no such file"):
        wave.read_table(tmp_path / "none.txt", ["a"])


# ------------------------------------------------------------------------------
# Static noise margin
# ------------------------------------------------------------------------------

def step_inverter(inputs, trip, vdd):
    return np.where(inputs < trip, vdd, 0.0)


def test_ideal_butterfly_gives_half_the_supply():
    vdd = 0.4
    sweep = np.linspace(0, vdd, 4001)
    high, low, value = snm.butterfly_snm(sweep, step_inverter(sweep, vdd / 2, vdd),
                                         sweep, step_inverter(sweep, vdd / 2, vdd))
    assert value == pytest.approx(vdd / 2, abs=2e-3)
    assert high == pytest.approx(low, abs=2e-3)


@pytest.mark.parametrize("trip_q, trip_qb", [(0.15, 0.20), (0.20, 0.15)])
def test_skewed_butterfly_takes_the_smaller_lobe(trip_q, trip_qb):
    # Step inverters with trips t1 (input Q) and t2 (input QB): the lobe with
    # Q high is a t1-wide square below t2, so its side is min(vdd - t1, t2),
    # and the other lobe's is min(t1, vdd - t2).
    vdd = 0.4
    sweep = np.linspace(0, vdd, 4001)
    high, low, value = snm.butterfly_snm(sweep, step_inverter(sweep, trip_q, vdd),
                                         sweep, step_inverter(sweep, trip_qb, vdd))
    assert high == pytest.approx(min(vdd - trip_q, trip_qb), abs=2e-3)
    assert low == pytest.approx(min(trip_q, vdd - trip_qb), abs=2e-3)
    assert value == pytest.approx(min(high, low))


def test_snm_reader_rejects_garbled_curve(tmp_path):
    path = tmp_path / "curve.txt"
    path.write_text("\n".join(f"{i * 0.01} {0.4 - i * 0.01}" for i in range(20)) + "\n0.5 nan\n")
    with pytest.raises(snm.MeasureError, match="not finite"):
        snm.read_curve(path)
    with pytest.raises(snm.MeasureError, match="no such file"):
        snm.read_curve(tmp_path / "missing.txt")


# ------------------------------------------------------------------------------
# Access time and errors
# ------------------------------------------------------------------------------

def dout_table(words, delays, vdd=0.6, vddh=1.8):
    """One read per cycle at edges 1000, 2000, ...; bit changes reach half
    swing `delays[cycle]` ns after the edge, with 2 ns ramps."""
    time = np.arange(0, 1000 * (len(words) + 1) + 1, 1.0)
    table = {"time": time, "clk": np.zeros_like(time)}
    for cycle in range(len(words)):
        edge = 1000 * (cycle + 1)
        table["clk"] += np.interp(time, [edge - 1, edge + 1, edge + 499, edge + 501],
                                  [0, vddh, vddh, 0], left=0, right=0)
    for column in range(16):
        level = np.zeros_like(time)
        previous = 0
        for cycle, word in enumerate(words):
            edge = 1000 * (cycle + 1)
            bit = (word >> column) & 1
            if bit != previous:
                start = edge + delays[cycle] - 1
                step = np.clip((time - start) / 2.0, 0, 1)
                level = level + (bit - previous) * vdd * step
            previous = bit
        table[f"dout{column}"] = level
    return table


def test_access_time_is_the_slowest_changing_bit():
    words = [0x5555, 0xAAAA, 0x5555]
    cycles = [(1000.0 * (n + 1), "read", word) for n, word in enumerate(words)]
    table = dout_table(words, [100, 180, 120])
    errors, delay, failures = access.analyse(table, cycles, 0.6, 1.8)
    assert errors == 0 and failures == []
    # the first read has no earlier word, so 180 ns from the second read
    assert delay == pytest.approx(180, abs=1.5)


def test_access_counts_wrong_bits_and_holds_through_idle():
    words = [0x5555, 0xAAAA]
    table = dout_table(words, [100, 100])
    cycles = [(1000.0, "read", 0x5555), (2000.0, "read", 0xAAAB)]
    errors, _, failures = access.analyse(table, cycles, 0.6, 1.8)
    assert errors == 1 and failures[0][2:] == (0xAAAA, 0xAAAB)


def test_access_without_a_changing_read_fails():
    table = dout_table([0x0000, 0x0000], [100, 100])
    cycles = [(1000.0, "read", 0), (2000.0, "read", 0)]
    with pytest.raises(MeasureError, match="access time was not measured"):
        access.analyse(table, cycles, 0.6, 1.8)


def test_access_report_prints_failures_peaks_and_figures():
    failures = [(2000.0, "read", 0xAAAA, 0xAAAB)]
    lines = access.report(1, 22.734, failures, ["vgnd_peak_mv = 30.00"])
    assert lines == ["* read at 2000 ns: DOUT 0xaaaa, expected 0xaaab",
                     "vgnd_peak_mv = 30.00", "errors = 1", "access_ns = 22.73"]


def test_top_bench_outside_signoff_fails_and_says_why(monkeypatch, capsys):
    from measure import top
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert top.main() == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_vgnd_peak_is_taken_in_each_read_high_phase():
    words = [0x5555, 0xAAAA]
    table = dout_table(words, [100, 100])
    time = table["time"]
    # a 30 mV bump on VGNDA in the first read and 12 mV on VGNDB in the
    # second, and 90 mV on VGNDA while the clock is low, which must not count
    table["vgnda"] = np.where((time > 1200) & (time < 1210), 0.030, 0.0)
    table["vgnda"] += np.where((time > 1700) & (time < 1710), 0.090, 0.0)
    table["vgndb"] = np.where((time > 2300) & (time < 2310), 0.012, 0.0)
    cycles = [(1000.0, "read", 0x5555), (2000.0, "write", None), (2000.0, "read", 0xAAAA)]
    peaks = access.vgnd_peaks(table, cycles, 1.8)
    assert [edge for edge, _, _ in peaks] == [1000.0, 2000.0]
    assert peaks[0][1] == pytest.approx(0.030) and peaks[0][2] == 0.0
    assert peaks[1][1] == 0.0 and peaks[1][2] == pytest.approx(0.012)
    assert access.vgnd_lines(peaks)[-1] == "vgnd_peak_mv = 30.00"
    assert access.vgnd_lines(list(reversed(peaks)))[-1] == "vgnd_peak_mv = 30.00"


def test_deck_cycle_lines(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* t\n*@ cycle 1000 write none\n*@ cycle 2000 read 0x5555\n")
    assert access.deck_cycles(deck) == [(1000.0, "write", None), (2000.0, "read", 0x5555)]
    deck.write_text("* t\n*@ cycle 1000 read 0xZZ\n")
    with pytest.raises(MeasureError, match="garbled"):
        access.deck_cycles(deck)
    deck.write_text("* t\n")
    with pytest.raises(MeasureError, match="no '\\*@ cycle' lines"):
        access.deck_cycles(deck)


# ------------------------------------------------------------------------------
# Sensing margin
# ------------------------------------------------------------------------------

def margin_table(low_levels, trips, vdd=0.6, vddh=1.8):
    """Reads at edges 1000 .. 8000, ramps after. low_levels[k]: column 1's
    bitline at the strobe of code k; trips[k]: both buffers' trip point."""
    reads = [1000.0 * (n + 1) for n in range(8)]
    windows = [9200.0 + 800 * k for k in range(8)]
    time = np.arange(0, 16000 + 1, 1.0)
    table = {name: np.zeros_like(time) for name in margin.SIGNALS}
    table["time"] = time
    table["vddp"][:] = vdd
    table["rbl0"][:] = vdd
    table["rbl1"][:] = vdd
    for code, edge in enumerate(reads):
        high = (time >= edge) & (time < edge + 500)
        table["clk"][high] = vddh
        shape = np.clip((time - edge) / 400.0, 0, 1) * (vdd - low_levels[code])
        table["rbl1"] -= np.where(high | ((time >= edge + 500) & (time < edge + 600)), shape, 0)
        sample = (time >= edge + 600) & (time < edge + 1000)
        table["dout1"][sample] = vdd
        table["dl0"][sample] = vdd
    for code, window in enumerate(windows):
        inside = (time >= window) & (time <= window + 700)
        ramp = np.where(time - window < 350, (time - window) / 350.0, (window + 700 - time) / 350.0) * vdd
        # the output lags the input by 10 ns on both edges
        lagged = np.interp(time - 10, time, ramp)
        for buffer in (0, 1):
            table[f"rbl{buffer}"][inside] = ramp[inside]
            table[f"x{buffer}"][inside] = np.where(lagged[inside] < trips[code], vdd, 0.0)
    return table, reads, windows


def test_margin_is_the_smaller_side_at_each_code():
    lows = [0.05] * 8
    trips = [0.30, 0.30, 0.20, 0.30, 0.30, 0.30, 0.30, 0.30]
    table, reads, windows = margin_table(lows, trips)
    per_code = margin.analyse(table, reads, windows, 700.0, 1.8)
    # code 0: high side 0.6 - 0.3 = 0.3, low side 0.3 - 0.05 = 0.25
    assert per_code[0]["margin"] == pytest.approx(0.25, abs=3e-3)
    assert per_code[0]["trip0"] == pytest.approx(0.30, abs=3e-3)
    # code 2: low side 0.2 - 0.05 = 0.15 is the smaller
    assert per_code[2]["margin"] == pytest.approx(0.15, abs=3e-3)
    # reversed: a trip near the top makes the high side the smaller
    trips[2] = 0.55
    table, reads, windows = margin_table(lows, trips)
    assert margin.analyse(table, reads, windows, 700.0, 1.8)[2]["margin"] == pytest.approx(0.05, abs=3e-3)


def test_margin_fails_a_code_that_reads_wrong():
    table, reads, windows = margin_table([0.05] * 8, [0.30] * 8)
    table["dout1"][(table["time"] > 4600) & (table["time"] < 5000)] = 0.0
    per_code = margin.analyse(table, reads, windows, 700.0, 1.8)
    assert [figures["pass"] for figures in per_code] == [True] * 3 + [False] + [True] * 4


def test_margin_report_takes_the_chosen_code():
    lows = [0.05] * 8
    trips = [0.30] * 8
    table, reads, windows = margin_table(lows, trips)
    per_code = margin.analyse(table, reads, windows, 700.0, 1.8)
    for code in (0, 1, 6, 7):
        per_code[code]["pass"] = False
    per_code[3]["margin"] = 0.123
    lines, chosen = margin.report(per_code)
    assert chosen == 3
    assert "margin_mv = 123.00" in lines
    assert "cal_err = 0" in lines


def test_no_passing_code_gives_a_failing_margin_and_says_why():
    table, reads, windows = margin_table([0.05] * 8, [0.30] * 8)
    table["dout1"][:] = 0.0
    per_code = margin.analyse(table, reads, windows, 700.0, 1.8)
    assert not any(figures["pass"] for figures in per_code)
    # the static figures alone would give 250 mV
    assert per_code[3]["margin"] == pytest.approx(0.25, abs=3e-3)
    lines, chosen = margin.report(per_code)
    assert chosen == 3
    assert "cal_err = 1" in lines and "margin_mv = 0.00" in lines
    assert "margin_uncal_mv = 0.00" in lines
    assert any("no code read back correctly" in line for line in lines)


def test_reset_code_that_fails_gives_no_uncalibrated_margin():
    table, reads, windows = margin_table([0.05] * 8, [0.30] * 8)
    per_code = margin.analyse(table, reads, windows, 700.0, 1.8)
    per_code[0]["pass"] = False
    lines, chosen = margin.report(per_code)
    assert "margin_uncal_mv = 0.00" in lines
    assert f"margin_mv = {per_code[chosen]['margin'] * 1e3:.2f}" in lines


def test_trim_gain_and_spans_are_reported():
    lows = [0.05] * 8
    trips = [0.32, 0.31, 0.30, 0.30, 0.30, 0.30, 0.30, 0.28]
    table, reads, windows = margin_table(lows, trips)
    table["vgnd"] += np.interp(table["time"], [0, 9000], [0.0, 0.008])
    per_code = margin.analyse(table, reads, windows, 700.0, 1.8)
    lines, chosen = margin.report(per_code)
    figures = dict(line.split(" = ") for line in lines if " = " in line and not line.startswith("*"))
    # code 0: low side 0.32 - 0.05; code 3: 0.30 - 0.05
    assert float(figures["cal_gain_mv"]) == pytest.approx(-20.0, abs=3)
    assert float(figures["trip_span_mv"]) == pytest.approx(40.0, abs=3)
    assert float(figures["vgnd_span_mv"]) == pytest.approx(6.2, abs=0.5)


def test_trim_gain_ignores_bitline_levels_that_differ_between_reads():
    # code 0's read leaves column 1's bitline 50 mV higher than the later
    # reads, while every trip point is the same
    lows = [0.10] + [0.05] * 7
    table, reads, windows = margin_table(lows, [0.30] * 8)
    per_code = margin.analyse(table, reads, windows, 700.0, 1.8)
    lines, chosen = margin.report(per_code)
    figures = dict(line.split(" = ") for line in lines if " = " in line and not line.startswith("*"))
    assert chosen == 3
    assert float(figures["cal_gain_mv"]) == pytest.approx(0.0, abs=0.5)
    assert float(figures["margin_change_mv"]) == pytest.approx(50.0, abs=3)

    # the same history in the other direction
    lows = [0.02] + [0.05] * 7
    table, reads, windows = margin_table(lows, [0.30] * 8)
    lines, _ = margin.report(margin.analyse(table, reads, windows, 700.0, 1.8))
    figures = dict(line.split(" = ") for line in lines if " = " in line and not line.startswith("*"))
    assert float(figures["cal_gain_mv"]) == pytest.approx(0.0, abs=0.5)
    assert float(figures["margin_change_mv"]) == pytest.approx(-30.0, abs=3)


def test_vgnd_peak_and_worst_case_flag_of_each_read():
    table, reads, windows = margin_table([0.05] * 8, [0.30] * 8)
    time = table["time"]
    table["vgnd"] += np.where((time > 3200) & (time < 3210), 0.015, 0.0)
    table["dl0"][(time > 5600) & (time < 6000)] = 0.0
    per_code = margin.analyse_reads(table, reads, 1.8)
    assert per_code[2]["vgnd_peak"] == pytest.approx(0.015)
    assert per_code[1]["vgnd_peak"] == 0.0
    assert [f["others_read_1"] for f in per_code] == [True] * 4 + [False] + [True] * 3
    lines, _ = margin.search_report(per_code)
    assert "vgnd_peak_code2_mv = 15.00" in lines
    assert any(line.startswith("* code 4: the six other buffers") for line in lines)
    assert "passing_set = 255" in lines and "code = 3" in lines


def test_search_deck_needs_no_ramps(tmp_path):
    deck = tmp_path / "search.sp"
    deck.write_text("* t\n*@ reads 1 2 3 4 5 6 7 8\n")
    assert margin.deck_marks(deck, ramps_needed=False)[1] is None
    with pytest.raises(MeasureError, match="ramps"):
        margin.deck_marks(deck)
    deck.write_text("* t\n*@ reads 1 2 x 4 5 6 7 8\n")
    with pytest.raises(MeasureError, match="garbled"):
        margin.deck_marks(deck, ramps_needed=False)


def test_margin_deck_marks_missing(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* t\n*@ reads 1 2 3\n*@ ramps 1 2 3 4 5 6 7 8 700\n")
    with pytest.raises(MeasureError, match="reads"):
        margin.deck_marks(deck)


def test_buffer_that_never_switches_fails():
    table, reads, windows = margin_table([0.05] * 8, [0.30] * 8)
    table["x0"][:] = 0.6
    with pytest.raises(MeasureError, match="never switched"):
        margin.analyse(table, reads, windows, 700.0, 1.8)


# ------------------------------------------------------------------------------
# Deck composition and measure results
# ------------------------------------------------------------------------------

from measure import macro, simulate  # noqa: E402


def test_measure_lines_are_read_and_missing_ones_fail(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("i_vdd               =  -1.250000e-09 from=  2.0e-06 to=  3.0e-06\n"
                   "i_vddh = 4.0e-09\n")
    assert simulate.measures(log, ["i_vdd", "i_vddh"]) == {"i_vdd": -1.25e-09, "i_vddh": 4.0e-09}
    with pytest.raises(MeasureError, match="no result for q_vdd"):
        simulate.measures(log, ["q_vdd"])
    log.write_text("i_vdd = failed\n")
    with pytest.raises(MeasureError, match="garbled"):
        simulate.measures(log, ["i_vdd"])


def test_drawn_current_flips_sign_of_currents_only():
    # ngspice gives the current into a source's positive end
    assert macro.drawn({"i_vdd": -2e-9, "q_vddh": -1e-15, "v_vddp": 0.01}) == \
        {"i_vdd": 2e-9, "q_vddh": 1e-15, "v_vddp": 0.01}


def test_compose_replaces_exact_lines_and_refuses_missing(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("* title\n.param code=3\nR1 a 0 1k\n")
    deck = simulate.compose(bench, tmp_path / "run", "h.spice", "n.spice",
                            replace={".param code=3": ".param code=5"})
    text = deck.read_text().splitlines()
    assert text[1:3] == [".include h.spice", ".include n.spice"]
    assert ".param code=5" in text and "* title" not in text
    with pytest.raises(MeasureError, match="no line"):
        simulate.compose(bench, tmp_path / "run", "h", "n", replace={".param x=1": ""})


def with_bitlines(table, reads, vdd=0.6):
    """Read bitlines of a dout_table: each falls to 0.1 V over the first
    half of the cycles whose edges are in reads, and sits at vdd otherwise."""
    level = np.full_like(table["time"], vdd)
    for edge in reads:
        level[(table["time"] > edge + 20) & (table["time"] < edge + 480)] = 0.1
    for column in range(16):
        table[f"rbl{column}"] = level.copy()
    return table


def test_power_deck_reads_are_checked_bit_by_bit(tmp_path):
    table = dout_table([0x5A5A, 0xFFFF, 0xFFFF], [100, 100, 100])
    deck = tmp_path / "deck.sp"
    deck.write_text("* t\n*@ cycle 1000 write none\n*@ cycle 2000 read 0xffff\n"
                    "*@ cycle 3000 read 0xffff\n")
    assert macro.read_errors(table, deck, 0.6) == (0, 2)
    deck.write_text("* t\n*@ cycle 1000 read 0x5a5b\n*@ cycle 2000 read 0xffff\n")
    assert macro.read_errors(table, deck, 0.6) == (1, 2)
    deck.write_text("* t\n*@ cycle 1000 write none\n")
    with pytest.raises(MeasureError, match="no read cycle"):
        macro.read_errors(table, deck, 0.6)
    deck.write_text("* t\n*@ cycle 3500 read 0xffff\n")
    with pytest.raises(MeasureError, match="outside the run"):
        macro.read_errors(table, deck, 0.6)


def test_power_deck_reads_show_on_the_bitlines(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* t\n*@ cycle 1000 write none\n*@ cycle 2000 read 0xffff\n"
                    "*@ cycle 3000 write 0xffff\n*@ cycle 4000 read 0xffff\n")
    table = with_bitlines(dout_table([0, 0xFFFF, 0xFFFF, 0xFFFF], [100] * 4), [2000, 4000])
    assert macro.bitline_faults(table, deck, 0.6) == ([], 2, 1)
    # a read that the macro missed leaves DOUT at 0xFFFF but its bitlines high
    table = with_bitlines(dout_table([0, 0xFFFF, 0xFFFF, 0xFFFF], [100] * 4), [2000])
    faults, _, _ = macro.bitline_faults(table, deck, 0.6)
    assert macro.read_errors(table, deck, 0.6) == (0, 2)
    assert len(faults) == 16 and faults[0] == "rbl0 stayed high in the read at 4000 ns"
    # a bitline that falls in a write
    table = with_bitlines(dout_table([0, 0xFFFF, 0xFFFF, 0xFFFF], [100] * 4), [2000, 3000, 4000])
    faults, _, _ = macro.bitline_faults(table, deck, 0.6)
    assert faults[0] == "rbl0 fell in the write at 3000 ns"
    deck.write_text("* t\n*@ cycle 1000 write none\n*@ cycle 2000 read 0xffff\n")
    with pytest.raises(MeasureError, match="no read or no write"):
        macro.bitline_faults(table, deck, 0.6)


def test_idle_cells_deck_count_and_power_top_mark():
    cells = macro.slice_cells()
    assert cells == 16 * 15
    absent = macro.deck_marks(macro.BENCHES / macro.POWER_TOP[0], "absent_cells", 1)[0]
    assert absent == 126 * 16
    text = (macro.BENCHES / macro.POWER_TOP[0]).read_text()
    assert ".include $ROOT/cells/etaram.spice" in text and "\nXMAC\n" in text


def test_power_window_is_read_from_the_deck(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* t\n*@ window 4000\n")
    assert macro.deck_window(deck) == pytest.approx(4e-6)
    deck.write_text("* t\n")
    with pytest.raises(MeasureError, match="window"):
        macro.deck_window(deck)


# ------------------------------------------------------------------------------
# Retention leakage
# ------------------------------------------------------------------------------

def drawn_windows(prefix, rail, first, second):
    return {f"{prefix}_{rail}_1": first, f"{prefix}_{rail}_2": second}


def leak_results(low_vdd=0.1e-9, high_vdd=1.2e-9, settle=1.0, vddh_current=0.4e-9):
    core, rows, cells = {}, {}, {}
    for state, vdd in (("low", low_vdd), ("high", high_vdd)):
        core.update(drawn_windows(f"i_{state}", "vdd", vdd * settle, vdd))
        core.update(drawn_windows(f"i_{state}", "vddh", vddh_current, vddh_current))
        core[f"v_{state}_vddp"] = 0.13e-3
        core[f"v_{state}_rbl"] = 0.13e-3
        rows.update(drawn_windows(f"i_{state}", "vddh", 10e-12, 10e-12))
        for source, current in (("vdd", 30e-12), ("bl", 2e-12), ("rbl", 0.0), ("vddp", 0.1e-12)):
            cells.update(drawn_windows(f"i_{state}", source, current, current))
    core["v_clock_clkg"] = 0.4e-3
    core.update(drawn_windows("i_clock", "vdd", low_vdd, low_vdd))
    core.update(drawn_windows("i_clock", "vddh", 20.4e-9, 20.4e-9))
    return core, rows, cells


def report(core, rows, cells):
    lines = macro.leakage_report(core, rows, cells, 0.4, 1.8)
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def test_leakage_known_answer():
    # inputs low: 0.1 + 4.5 * (0.4 + 0.01) + 7 * 0.0321 = 2.1697 nA, 1.05942 pA a bit;
    # inputs high: 1.2 nA on VDD instead of 0.1, 3.2697 nA, 1.59653 pA a bit
    figures = report(*leak_results())
    assert figures["leak_low_pa_per_bit"] == pytest.approx(1.059, abs=1e-3)
    assert figures["leak_high_pa_per_bit"] == pytest.approx(1.597, abs=1e-3)
    assert figures["leak_low_cells_vdd_na"] == pytest.approx(0.2247, abs=1e-4)
    assert figures["leak_high_vdd_na"] == pytest.approx(1.4247, abs=1e-4)
    assert figures["leak_high_vddh_na"] == pytest.approx(0.41, abs=1e-4)
    assert figures["leak_pa_per_bit"] == pytest.approx(1.597, abs=1e-3)
    # the clock adds 20 nA on VDDH: 4.5 * 20 nA / 2048 = 43.945 pA a bit
    assert figures["retention_clock_vddh_na"] == pytest.approx(20.0, abs=1e-4)
    assert figures["retention_clock_vdd_na"] == pytest.approx(0.0, abs=1e-4)
    assert figures["retention_clock_pa_per_bit"] == pytest.approx(43.945, abs=1e-3)


def test_leakage_takes_the_worse_input_state_in_either_order():
    high = report(*leak_results(low_vdd=0.1e-9, high_vdd=1.2e-9))
    low = report(*leak_results(low_vdd=1.2e-9, high_vdd=0.1e-9))
    assert high["leak_pa_per_bit"] == pytest.approx(low["leak_pa_per_bit"])
    assert high["leak_pa_per_bit"] == pytest.approx(high["leak_high_pa_per_bit"])
    assert low["leak_pa_per_bit"] == pytest.approx(low["leak_low_pa_per_bit"])
    assert (high["leak_worse_inputs_high"], low["leak_worse_inputs_high"]) == (1, 0)


def test_rail_that_returns_current_fails():
    core, rows, cells = leak_results()
    core["i_high_vdd_2"] = -0.19e-9
    with pytest.raises(MeasureError, match="inputs high, core VDD returns 0.1900 nA"):
        report(core, rows, cells)
    core, rows, cells = leak_results()
    cells["i_low_vdd_1"] = cells["i_low_vdd_2"] = -40e-12
    with pytest.raises(MeasureError, match="inputs low, cells VDD returns"):
        report(core, rows, cells)


def test_window_that_has_not_settled_fails():
    # 1.25 nA then 1.2 nA: 0.05 nA against a 3.27 nA total is 1.5%
    with pytest.raises(MeasureError, match="inputs high, core VDD has not settled"):
        report(*leak_results(settle=1.25 / 1.2))
    # 1.18 nA then 1.2 nA is 0.61% of the total and passes
    figures = report(*leak_results(settle=1.18 / 1.2))
    assert figures["leak_high_settle_pct"] == pytest.approx(100 * 0.02 / 3.2697, abs=1e-3)
    core, rows, cells = leak_results()
    core["i_clock_vddh_1"] = 21e-9
    with pytest.raises(MeasureError, match="clock running, core VDDH has not settled"):
        report(core, rows, cells)


def test_settled_total_reports_the_largest_change():
    total, share = macro.settled_total({"a": (1.0, 1.0e-9, 1.0e-9), "b": (2.0, 0.5e-9, 0.504e-9)})
    assert total == pytest.approx(2.008e-9)
    assert share == pytest.approx(0.008e-9 / 2.008e-9)
    with pytest.raises(MeasureError, match="no current"):
        macro.settled_total({"a": (1.0, 0.0, 0.0)})


def meter_deck(tmp_path, clock=True):
    deck = tmp_path / "deck.sp"
    text = "* t\n*@ meter 1e-12\n*@ hold 10000 15000 20000\n"
    if clock:
        text += "*@ clock 20002 20003 20004\n"
    deck.write_text(text)
    return deck


def write_charges(path, times_us, rails):
    """rails: name -> function of time in seconds giving the charge in C,
    written as the 1 pF meter's voltage."""
    rows = ["time " + " ".join(f"v(q{rail})" for rail in rails)]
    for time_us in times_us:
        time = time_us * 1e-6
        rows.append(f"{time:.10e} " + " ".join(f"{charge(time) / 1e-12:.10e}" for charge in rails.values()))
    path.write_text("\n".join(rows) + "\n")


def test_meter_windows_known_answer(tmp_path):
    # 0.4 nA drawn on VDD; VDDH runs 0.5 nA to 12 ms and 0.3 nA after, so its
    # first window (10 to 15 ms) averages 0.38 nA. Points miss the window edges.
    # The clock adds 20 nA on VDDH from 20.001 ms.
    def vddh(time):
        charge = 0.5e-9 * min(time, 12e-3) + 0.3e-9 * max(time - 12e-3, 0)
        return charge + 20e-9 * max(time - 20001e-6, 0)
    times = [0, 3000, 7500, 12000, 13300, 16100, 20000, 20001, 20002.5, 20004.2]
    rails = {"vdd": lambda time: 0.4e-9 * time, "vddh": vddh}
    write_charges(tmp_path / "charge_low.txt", times, rails)
    write_charges(tmp_path / "charge_high.txt", times, {"vdd": lambda time: -0.4e-9 * time, "vddh": vddh})
    results = macro.deck_currents(tmp_path, meter_deck(tmp_path), ["vdd", "vddh"])
    assert results["i_low_vdd_1"] == pytest.approx(0.4e-9, rel=1e-6)
    assert results["i_low_vddh_1"] == pytest.approx(0.38e-9, rel=1e-6)
    assert results["i_low_vddh_2"] == pytest.approx(0.3e-9, rel=1e-6)
    assert results["i_clock_vddh_2"] == pytest.approx(20.3e-9, rel=1e-6)
    # a meter that runs down is current returned to the source
    assert results["i_high_vdd_2"] == pytest.approx(-0.4e-9, rel=1e-6)
    assert "i_clock_vdd_1" in results and "i_clock_vdd_1".replace("clock", "high") in results
    assert not any(name.startswith("i_clock") for name in
                   macro.deck_currents(tmp_path, meter_deck(tmp_path, clock=False), ["vdd"]))


def test_meter_records_missing_short_or_garbled_fail(tmp_path):
    deck = meter_deck(tmp_path)
    write_charges(tmp_path / "charge_low.txt", [0, 12000, 20004], {"vdd": lambda time: 1e-10 * time})
    with pytest.raises(MeasureError, match="charge_high.txt: no such file"):
        macro.deck_currents(tmp_path, deck, ["vdd"])
    write_charges(tmp_path / "charge_high.txt", [0, 12000, 18000], {"vdd": lambda time: 1e-10 * time})
    with pytest.raises(MeasureError, match="outside the run"):
        macro.deck_currents(tmp_path, deck, ["vdd"])
    with pytest.raises(MeasureError, match="no charge meter of vddh"):
        macro.deck_currents(tmp_path, deck, ["vddh"])
    (tmp_path / "charge_low.txt").write_text("time v(qvdd)\n0 0\n0.01 1e4\n0.02 nan\n")
    with pytest.raises(MeasureError, match="not finite"):
        macro.deck_currents(tmp_path, deck, ["vdd"])
    deck.write_text("* t\n*@ meter 1e-12\n*@ hold 10000 15000\n")
    with pytest.raises(MeasureError, match="garbled line"):
        macro.deck_currents(tmp_path, deck, ["vdd"])
    deck.write_text("* t\n*@ hold 10000 15000 20000\n")
    with pytest.raises(MeasureError, match="no '\\*@ meter' line"):
        macro.deck_currents(tmp_path, deck, ["vdd"])


def test_leakage_voltage_measures_missing_or_garbled_fail(tmp_path):
    log = tmp_path / "run.log"
    text = "\n".join(f"{name} = 1.3e-04" for name in macro.CORE_VOLTAGES) + "\n"
    log.write_text(text)
    assert simulate.measures(log, macro.CORE_VOLTAGES)["v_high_rbl"] == pytest.approx(1.3e-4)
    log.write_text(text.replace("v_low_vddp = 1.3e-04\n", ""))
    with pytest.raises(MeasureError, match="no result for v_low_vddp"):
        simulate.measures(log, macro.CORE_VOLTAGES)
    log.write_text(text.replace("v_high_rbl = 1.3e-04", "v_high_rbl = nan(ind)"))
    with pytest.raises(MeasureError, match="garbled"):
        simulate.measures(log, macro.CORE_VOLTAGES)


def latch_case(tmp_path, flip_ms):
    deck = tmp_path / "deck.sp"
    deck.write_text("* t\n*@ hold 10000 15000 20000\n"
                    "*@ latch both vdd xc0_0.q xc0_0.qb\n"
                    "*@ latch high vddh ah0 vss\n")
    rows = ["time v(vdd) v(xc0_0.q) v(xc0_0.qb) v(vddh) v(ah0) v(vss)"]
    for time_ms in (0, 5, 10, 12, 15, 20):
        flipped = time_ms >= flip_ms
        q, qb = (0.0, 0.4) if flipped else (0.4, 0.0)
        rows.append(f"{time_ms * 1e-3:e} 0.4 {q} {qb} 1.8 0.0 0.0")
    (tmp_path / "latches_low.txt").write_text("\n".join(rows) + "\n")
    return deck


def test_latch_check_passes_a_start_up_and_fails_a_flip(tmp_path):
    # a cell that settles in the first 10 ms passes; the high-only latch is
    # not checked with the inputs low
    deck = latch_case(tmp_path, flip_ms=99)
    assert macro.latches_hold(tmp_path, deck, "low") == 1
    deck = latch_case(tmp_path, flip_ms=12)
    with pytest.raises(MeasureError, match="xc0_0.q fell to xc0_0.qb at 12000.000 us"):
        macro.latches_hold(tmp_path, deck, "low")
    with pytest.raises(MeasureError, match="latches_high.txt: no such file"):
        macro.latches_hold(tmp_path, deck, "high")


def test_latch_records_garbled_or_incomplete_fail(tmp_path):
    deck = latch_case(tmp_path, flip_ms=99)
    (tmp_path / "latches_high.txt").write_text("time v(vdd) v(xc0_0.q) v(xc0_0.qb)\n"
                                               "0 0.4 0.4 0\n0.02 0.4 0.4 0\n")
    with pytest.raises(MeasureError, match="no waveform of vddh"):
        macro.latches_hold(tmp_path, deck, "high")
    (tmp_path / "latches_high.txt").write_text("time v(vdd)\n0 0.4\n0.02 x\n")
    with pytest.raises(MeasureError, match="not a number"):
        macro.latches_hold(tmp_path, deck, "high")
    deck.write_text("* t\n*@ hold 10000 15000 20000\n*@ latch sometimes vdd a b\n")
    with pytest.raises(MeasureError, match="garbled latch line"):
        macro.deck_latches(deck)
    deck.write_text("* t\n*@ latch both vdd a b\n")
    with pytest.raises(MeasureError, match="hold"):
        macro.deck_hold(deck)


@pytest.mark.parametrize("bench, meters", [("leakage_core.sp", ["vdd", "vddh"]),
                                           ("idle_rows.sp", ["vddh"]),
                                           ("idle_cells.sp", list(macro.CELL_SOURCES))])
def test_retention_decks_record_every_latch_and_meter(bench, meters):
    deck = ROOT / "benches" / bench
    lines = deck.read_text().splitlines()
    latches = macro.deck_latches(deck)
    for state in macro.STATES:
        charge = next(line for line in lines if line.startswith(f"wrdata charge_{state}.txt"))
        assert charge.split()[2:] == [f"v(q{rail})" for rail in meters]
        if not latches:
            continue
        line = next(line for line in lines if line.startswith(f"wrdata latches_{state}.txt"))
        recorded = {name.removeprefix("v(").removesuffix(")") for name in line.split()[2:]}
        needed = {node for states, *nodes in latches if states in (state, "both") for node in nodes}
        assert needed <= recorded
    assert macro.deck_marks(deck, "meter", 1) == [1e-12]
    if bench == "leakage_core.sp":
        assert len(latches) == 384 + 2 * 18 + 16 + 1
