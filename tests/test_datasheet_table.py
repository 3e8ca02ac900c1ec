# ==============================================================================
# test_datasheet_table.py   datasheet table of every row at every corner
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import datasheet_table  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def folder_with(tmp_path, text, name="etaram"):
    spec = tmp_path / name / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(HEADER + text)
    return tmp_path / name


def row_lines(table, title):
    lines = table.splitlines()
    start = lines.index(f"   * - {title}")
    return [line.split("- ", 1)[1] for line in lines[start:start + 9]]


def test_worst_sample_follows_the_limit_in_both_orders(tmp_path):
    # sensing_margin_mismatch is at least 30: the smallest sample is its worst
    for first, second in ((240.5, 232.9), (232.9, 240.5)):
        text = (f"sensing_margin_mismatch,tt sample 1,{first},mV,schematic\n"
                f"sensing_margin_mismatch,tt sample 2,{second},mV,schematic\n"
                "read_access,tt,21.5,ns,schematic\nread_access,ss_cold,97.9,ns,schematic\n"
                "read_access,ss_cold,12.0,ns,schematic\n")
        table = datasheet_table.render([folder_with(tmp_path / str(first), text)], "test run")
        mismatch = row_lines(table, "Sensing margin after calibration, fixed-seed mismatch, worst of 20 samples")
        assert mismatch[1] == ">= 30" and mismatch[3] == "232.9" and mismatch[4] == "-"
        # read_access is at most 350: the largest is its worst
        access = row_lines(table, "Read access, clock edge to valid output")
        assert access[3:5] == ["21.5", "97.9"]


def test_a_row_at_its_own_supply_gets_its_own_line(tmp_path):
    text = ("sensing_margin_050,fs_cold vdd=0.5,107.1,mV,schematic\n"
            "sensing_margin,fs_cold,137.2,mV,schematic\n")
    table = datasheet_table.render([folder_with(tmp_path, text)], "test run")
    assert row_lines(table, "Sensing margin after calibration at 0.50 V (vdd=0.5)")[6] == "107.1"
    assert row_lines(table, "Sensing margin after calibration, worst-case data")[6] == "137.2"


def test_garbled_or_unknown_inputs_fail(tmp_path):
    with pytest.raises(datasheet_table.TableError, match="no such file"):
        datasheet_table.render([tmp_path / "etaram"], "run")
    with pytest.raises(datasheet_table.TableError, match="not a number"):
        datasheet_table.render([folder_with(tmp_path / "a", "read_access,tt,fast,ns,schematic\n")], "run")
    with pytest.raises(datasheet_table.TableError, match="unknown place"):
        datasheet_table.render([folder_with(tmp_path / "b", "read_access,nokit,1,ns,schematic\n")], "run")
    with pytest.raises(datasheet_table.TableError, match="in no configuration"):
        datasheet_table.render([folder_with(tmp_path / "c", "slew,tt,1,ns,schematic\n")], "run")
    with pytest.raises(datasheet_table.TableError, match="markers"):
        datasheet_table.replace_block("no markers here", "table", datasheet_table.BEGIN, datasheet_table.END)
