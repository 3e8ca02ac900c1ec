# ==============================================================================
# test_read_path.py         read path measurement against known answers
# ==============================================================================

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import read_path  # noqa: E402
from measure.wave import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
MARKS = CASES / "read_path_run.sp"
LOG = CASES / "read_path_run.log"
VDD = 0.6
VDDH = 1.8
LOW = 0.002


# ------------------------------------------------------------------------------
# Synthetic run
# ------------------------------------------------------------------------------
# Edges at 500 and 1500 ns cross VDDH/2 at 501 and 1501 ns. Read 1 gives
# 0xFE on the group: columns 1 to 7 trip at 518 + c ns and their DOUT rises
# through VDD/2 at 520 + c ns. Read 2 gives 0x01: column 0 trips at 1518 ns
# and DOUT0 rises at 1531 ns. X of columns 0 and 1 jumps early as a latch
# opens, which must not count as the trip.

def signals(slow_first=False, reversed_trips=False, stuck_dout7=False, falling_x=False):
    def trip(column):
        return 8 - column if reversed_trips else column

    shapes = {
        "clk": [(0, 0), (500, 0), (502, 1.8), (1000, 1.8), (1002, 0), (1500, 0), (1502, 1.8),
                (2000, 1.8), (2002, 0)],
        "lato": [(0, 0), (506, 0), (508, 1.8), (1001, 1.8), (1003, 0), (1506, 0), (1508, 1.8),
                 (2001, 1.8), (2003, 0)],
        "rwl2": [(0, 0), (508, 0), (510, 1.8), (1001, 1.8), (1003, 0)],
        "rwl3": [(0, 0), (1509, 0), (1511, 1.8), (2001, 1.8), (2003, 0)],
        "vgnda": [(0, LOW), (505, LOW), (510, 0.032), (515, LOW), (1505, LOW), (1510, 0.052),
                  (1515, LOW)],
        "vddp": [(0, 0.6)],
    }
    rise = 1510 if slow_first else 1530
    shapes["dout0"] = [(0, 0.6), (507, 0.6), (509, 0), (rise, 0), (rise + 2, 0.6)]
    shapes["rbl0"] = [(0, 0.6), (501, 0.6), (1001, 0.59), (1021, 0.6), (1510, 0.6), (1530, 0.005),
                      (2003, 0.005), (2023, 0.6)]
    shapes["xrb0.x"] = [(0, LOW), (1505, LOW), (1506, 0.5), (1508, LOW), (1516, LOW), (1520, 0.6),
                        (2003, 0.6), (2010, LOW)]
    for column in range(1, 8):
        if stuck_dout7 and column == 7:
            shapes[f"dout{column}"] = [(0, 0)]
        else:
            shapes[f"dout{column}"] = [(0, 0), (519 + column, 0), (521 + column, 0.6), (1507, 0.6),
                                       (1509, 0)]
        floor = 0.02 if column == 3 else 0.01
        droop = 0.57 if column == 4 else 0.6
        shapes[f"rbl{column}"] = [(0, 0.6), (510, 0.6), (530, floor), (1003, floor), (1023, 0.6),
                                  (1501, 0.6), (2001, droop), (2021, 0.6)]
        start = 516 + trip(column)
        if falling_x and column == 5:
            shapes[f"xrb{column}.x"] = [(0, 0.6), (start, 0.6), (start + 4, LOW)]
        else:
            shapes[f"xrb{column}.x"] = [(0, LOW), (start, LOW), (start + 4, 0.6), (1003, 0.6),
                                        (1010, LOW)]
    shapes["xrb1.x"][1:1] = [(505, LOW), (506, 0.5), (508, LOW)]
    return shapes


def write_run(folder, marks=MARKS, log=LOG, names=None, **options):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(marks, folder / "run.sp")
    if log is not None:
        shutil.copy(log, folder / "run.log")
    shapes = signals(**options)
    names = names or [line.split()[3:] for line in marks.read_text().splitlines()
                      if line.startswith("*@ table")][0]
    time = np.arange(0, 2500.25, 0.5)
    columns = [time * 1e-9]
    for name in names:
        points = shapes[name]
        columns.append(np.interp(time, [p[0] for p in points], [p[1] for p in points]))
    rows = np.column_stack(columns)
    (folder / "read_path_tran.txt").write_text(
        "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    return folder


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_answer(tmp_path):
    result = read_path.measure(write_run(tmp_path), VDD, VDDH)
    assert result["access_fefe_ns"] == pytest.approx(26.0)
    assert result["access_0101_ns"] == pytest.approx(30.0)
    assert result["access_ns"] == pytest.approx(30.0)
    assert result["rwl_fefe_ns"] == pytest.approx(8.0)
    assert result["rwl_0101_ns"] == pytest.approx(9.0)
    assert result["lato_fefe_ns"] == pytest.approx(6.0)
    assert result["trip_fefe_ns"] == pytest.approx(24.0)
    assert result["trip_fefe_column"] == 7
    assert result["trip_fefe_mv"] == pytest.approx(157.5)
    assert result["trip_0101_ns"] == pytest.approx(17.0)
    assert result["trip_0101_column"] == 0
    assert result["trip_0101_mv"] == pytest.approx(362.0)
    assert result["bl_high_fefe_mv"] == pytest.approx(590.0)
    assert result["bl_low_fefe_mv"] == pytest.approx(20.0)
    assert result["bl_high_0101_mv"] == pytest.approx(570.0)
    assert result["bl_low_0101_mv"] == pytest.approx(5.0)
    assert result["vgnd_strobe_fefe_mv"] == pytest.approx(2.0)
    assert result["vgnd_peak_fefe_mv"] == pytest.approx(32.0)
    assert result["vgnd_peak_0101_mv"] == pytest.approx(52.0)
    assert result["precharge_gap_0101_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["errors"] == 0 and result["failures"] == []
    assert result["reltol"] == pytest.approx(1e-4)
    assert result["elapsed_s"] == pytest.approx(71.12)


def test_worst_read_in_either_order(tmp_path):
    result = read_path.measure(write_run(tmp_path, slow_first=True), VDD, VDDH)
    assert result["access_0101_ns"] == pytest.approx(10.0)
    assert result["access_ns"] == pytest.approx(26.0)


def test_slowest_trip_in_either_order(tmp_path):
    result = read_path.measure(write_run(tmp_path, reversed_trips=True), VDD, VDDH)
    assert result["trip_fefe_column"] == 1
    assert result["trip_fefe_ns"] == pytest.approx(24.0)


def test_missing_dout_edge_counts_and_moves_access(tmp_path):
    result = read_path.measure(write_run(tmp_path, stuck_dout7=True), VDD, VDDH)
    assert result["errors"] == 1
    assert result["failures"] == [(500.0, 0x7E, 0xFE)]
    assert result["access_fefe_ns"] == pytest.approx(25.0)


def test_falling_inverter_output_is_no_trip(tmp_path):
    with pytest.raises(MeasureError, match="column 5 never tripped"):
        read_path.measure(write_run(tmp_path, falling_x=True), VDD, VDDH)


def test_clock_edges_swapped_fail(tmp_path):
    folder = write_run(tmp_path)
    table = folder / "read_path_tran.txt"
    rows = [line.split() for line in table.read_text().splitlines()]
    table.write_text("\n".join(" ".join([row[0], f"{VDDH - float(row[1]):.12e}"] + row[2:])
                               for row in rows) + "\n")
    with pytest.raises(MeasureError, match="rising clock edge"):
        read_path.measure(folder, VDD, VDDH)


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="run.log: no such file"):
        read_path.measure(write_run(tmp_path, log=None), VDD, VDDH)


def test_loose_reltol_fails(tmp_path):
    folder = write_run(tmp_path)
    log = folder / "run.log"
    log.write_text(log.read_text().replace("= 0.0001", "= 0.002"))
    with pytest.raises(MeasureError, match="looser"):
        read_path.measure(folder, VDD, VDDH)


def test_log_without_options_fails(tmp_path):
    folder = write_run(tmp_path)
    log = folder / "run.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "reltol" not in line))
    with pytest.raises(MeasureError, match="options in force"):
        read_path.measure(folder, VDD, VDDH)


def test_missing_table_fails(tmp_path):
    folder = write_run(tmp_path)
    (folder / "read_path_tran.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        read_path.measure(folder, VDD, VDDH)


def test_garbled_table_fails(tmp_path):
    folder = write_run(tmp_path)
    table = folder / "read_path_tran.txt"
    lines = table.read_text().splitlines()
    lines[1200] = lines[1200].replace(" ", " nan? ", 1)
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        read_path.measure(folder, VDD, VDDH)


def test_short_run_fails(tmp_path):
    folder = write_run(tmp_path)
    table = folder / "read_path_tran.txt"
    table.write_text("\n".join(table.read_text().splitlines()[:4300]) + "\n")
    with pytest.raises(MeasureError, match="outside the run"):
        read_path.measure(folder, VDD, VDDH)


def test_garbled_wordline_line_fails(tmp_path):
    marks = tmp_path / "marks.sp"
    marks.write_text(MARKS.read_text().replace("*@ wordline 1500 rwl3", "*@ wordline 15x0 rwl3"))
    with pytest.raises(MeasureError, match="garbled wordline"):
        read_path.measure(write_run(tmp_path / "run", marks=marks), VDD, VDDH)


def test_table_without_a_needed_column_fails(tmp_path):
    marks = tmp_path / "marks.sp"
    marks.write_text(MARKS.read_text().replace(" xrb7.x", ""))
    with pytest.raises(MeasureError, match="holds no xrb7.x"):
        read_path.measure(write_run(tmp_path / "run", marks=marks), VDD, VDDH)


# ------------------------------------------------------------------------------
# Generated deck
# ------------------------------------------------------------------------------

def test_deck_marks_match_the_measurement():
    deck = ROOT / "benches" / "read_path.sp"
    table, names, wordline_of = read_path.deck_marks(deck)
    assert table == "read_path_tran.txt"
    assert wordline_of == {500.0: "rwl2", 1500.0: "rwl3"}
    text = deck.read_text()
    assert read_path.CODE_LINE in text.splitlines()
    assert ".options reltol=1e-4" in text.splitlines()
    assert "wrdata read_path_tran.txt " + " ".join(f"v({name})" for name in names) in text


def test_printed_lines_name_every_figure_and_failure(tmp_path):
    result = read_path.measure(write_run(tmp_path, stuck_dout7=True), VDD, VDDH)
    text = read_path.lines(result)
    assert text[0] == "* read at 500 ns: DOUT 0x7e, expected 0xfe"
    assert "access_ns = 30.0000" in text
    assert "errors = 1" in text
    assert "reltol = 0.0001" in text
    assert not any("e-" in line for line in text[1:])
