# ==============================================================================
# test_results_table.py     README results table from sign-off tables
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import results_table  # noqa: E402

TABLE = """\
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read access | at most 350 | 188.8 | ns | fs_cold | 19.1 | 188.8 | met after extraction |
| Sensing margin | at least 50 | 172.6 | mV | fs_cold | 172.6 | 172.6 | met on the schematic |
"""


def folder_with(tmp_path, text, name="etaram"):
    spec = tmp_path / name / "spec"
    spec.mkdir(parents=True)
    (spec / "table.md").write_text(text)
    return tmp_path / name


def test_rows_keep_their_figures_and_sources(tmp_path):
    table = results_table.render([folder_with(tmp_path, TABLE)], "CI run")
    lines = table.splitlines()
    assert lines[2] == ("| etaram | Read access | at most 350 | 188.8 ns (fs_cold), range 19.1 to 188.8 | "
                        "met after extraction | extracted | CI run |")
    assert lines[3].endswith("| 172.6 mV (fs_cold) | met on the schematic | schematic | CI run |")


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(results_table.TableError, match="no such file"):
        results_table.render([tmp_path / "absent"], "run")
    garbled = TABLE.replace("| Read access | at most 350 |", "| Read access |")
    with pytest.raises(results_table.TableError, match="expected 8 cells"):
        results_table.render([folder_with(tmp_path, garbled)], "run")


def test_block_between_markers_is_replaced_and_markers_are_required():
    text = f"intro\n{results_table.BEGIN}\nold\n{results_table.END}\nafter\n"
    assert results_table.replace_block(text, "new") == (
        f"intro\n{results_table.BEGIN}\nnew\n{results_table.END}\nafter\n")
    with pytest.raises(results_table.TableError, match="markers"):
        results_table.replace_block("no markers here", "new")


def test_rows_on_benches_with_the_drawn_core_say_so(tmp_path):
    folder = folder_with(tmp_path, TABLE)
    (folder / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "read_access,fs_cold,188.8,ns,schematic\n"
        "read_access,tt,19.1,ns,schematic\n"
        "sensing_margin,fs_cold,172.6,mV,layout\n")
    figures = {"read_access": "function.access_ns", "sensing_margin": "rbuf.margin_mv"}
    lines = results_table.render([folder], "run", figures).splitlines()
    assert "| met after extraction | extracted |" in lines[2]
    assert "| met on the schematic | extracted |" in lines[3]
    figures["read_access"] = "snm.access_ns"
    (folder / "spec" / "table.md").write_text(TABLE.replace("met after extraction", "met on the schematic"))
    lines = results_table.render([folder], "run", figures).splitlines()
    assert "| schematic | run |" in lines[2]
    figures["read_access"] = "function.access_ns"
    lines = results_table.render([folder], "run", figures).splitlines()
    assert "| schematic, drawn cell and core extracted | run |" in lines[2]


def test_rounded_figure_finds_its_netlist(tmp_path):
    table = TABLE.replace("| 188.8 | ns | fs_cold | 19.1 | 188.8 | met after extraction |",
                          "| 188.8 | ns | fs_cold | 19.1 | 188.8 | met |")
    folder = folder_with(tmp_path, table)
    (folder / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "read_access,fs_cold,188.8374,ns,layout\n"
        "read_access,tt,19.0912,ns,layout\n")
    lines = results_table.render([folder], "run", {"read_access": "rbuf.delay_ns"}).splitlines()
    assert "| met | extracted | run |" in lines[2]


def test_model_logic_and_flow_rows_name_their_source(tmp_path):
    text = """\
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Model access time against the transistors | at most 15 | 8.65 | % | ff_hot | 0.9 | 8.65 | met on the schematic |
| Worst hold slack of the logic, slow and fast | at least 0 | 0.16 | ns | tt | 0.16 | 0.16 | met |
| Outputs unknown after reset | at most 0 | - | - | - | - | - | not measured |
"""
    abouts = {"model_access_agreement": "Model access time against the transistors",
              "flow_hold_slack": "Worst hold slack of the logic, slow and fast",
              "logic_reset": "Outputs unknown after reset"}
    lines = results_table.render([folder_with(tmp_path, text)], "run", {}, abouts).splitlines()
    assert "| model against schematic, drawn cell and core extracted | run |" in lines[2]
    assert "| routed layout of the logic | run |" in lines[3]
    # a row with no figure is never credited to a source
    assert "| not measured | not measured | run |" in lines[4]


def test_rows_are_named_from_their_own_configuration(tmp_path):
    # the crossing configuration has a row named "function" too, on another
    # bench; the etaram folder must take the one of signoff/etaram.toml
    text = """\
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Checkerboard and complement read back after calibration | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
"""
    folder = folder_with(tmp_path, text)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nfunction,tt,0.0,bits,schematic\n")
    line = results_table.render([folder], "run").splitlines()[2]
    assert "| schematic, drawn cell and core extracted | run |" in line
    with pytest.raises(results_table.TableError, match="no configuration"):
        results_table.render([folder_with(tmp_path / "x", text, name="nokit")], "run")


def test_bench_whose_every_block_is_drawn_reads_extracted(tmp_path):
    # signoff labels such a bench of a models configuration "configured"
    table = TABLE.replace("| 172.6 | mV | fs_cold | 172.6 | 172.6 | met on the schematic |",
                          "| 172.6 | mV | fs_cold | 172.6 | 172.6 | met |")
    folder = folder_with(tmp_path, table)
    (folder / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "read_access,fs_cold,188.8,ns,schematic\n"
        "sensing_margin,fs_cold,172.6,mV,configured\n")
    figures = {"read_access": "function.access_ns", "sensing_margin": "snm.hold_snm_mv"}
    lines = results_table.render([folder], "run", figures).splitlines()
    assert lines[3].endswith("| met | extracted | run |")
