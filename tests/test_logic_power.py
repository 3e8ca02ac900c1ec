# ==============================================================================
# test_logic_power.py       logic leakage from OpenSTA power reports
# ==============================================================================

import importlib.util
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import logic_power  # noqa: E402
from measure.wave import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
GOOD = CASES / "logic_power_tt.rpt"

spec = importlib.util.spec_from_file_location("flow_script", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def good_text():
    return GOOD.read_text()


# ------------------------------------------------------------------------------
# Known answer and units
# ------------------------------------------------------------------------------

def test_routed_report_known_answer():
    assert logic_power.read_leakage_nw(GOOD) == pytest.approx(1.433519, rel=1e-6)


def test_leakage_per_bit_is_in_picoamperes():
    # 1.433519 nW at 0.40 V is 3.5838 nA, 1.74991 pA for each of 2048 bits
    nanowatts = logic_power.read_leakage_nw(GOOD)
    assert nanowatts * 1e-9 / 0.40 / 2048 * 1e12 == pytest.approx(1.74991, abs=1e-4)


def test_header_unit_scales_the_figure():
    milliwatts = good_text().replace("(Watts)", "(mW)")
    assert logic_power.leakage_nw(milliwatts) == pytest.approx(1.433519e-3, rel=1e-6)
    nanowatts = good_text().replace("(Watts)", "(nW)")
    assert logic_power.leakage_nw(nanowatts) == pytest.approx(1.433519e-9, rel=1e-6)


def test_report_without_unit_fails():
    with pytest.raises(MeasureError, match="no known power unit"):
        logic_power.leakage_nw(good_text().replace(" (Watts)", ""))
    with pytest.raises(MeasureError, match="no known power unit"):
        logic_power.leakage_nw(good_text().replace("(Watts)", "(kW)"))


# ------------------------------------------------------------------------------
# Garbled and missing reports
# ------------------------------------------------------------------------------

def test_cut_report_fails():
    with pytest.raises(MeasureError, match="no Total row"):
        logic_power.read_leakage_nw(CASES / "logic_power_cut.rpt")


def test_missing_or_empty_report_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        logic_power.read_leakage_nw(tmp_path / "none.rpt")
    empty = tmp_path / "empty.rpt"
    empty.write_text("")
    with pytest.raises(MeasureError, match="no report_power table"):
        logic_power.read_leakage_nw(empty)


def test_garbled_total_row_fails():
    text = good_text().replace("1.433519e-09", "nan-ish")
    with pytest.raises(MeasureError, match="garbled Total row"):
        logic_power.leakage_nw(text)
    text = good_text().replace("Total                5.292440e-06 5.037030e-06 1.433519e-09",
                               "Total                5.292440e-06")
    with pytest.raises(MeasureError, match="garbled Total row"):
        logic_power.leakage_nw(text)


def test_zero_or_oversized_leakage_fails():
    with pytest.raises(MeasureError, match="implausible leakage"):
        logic_power.leakage_nw(good_text().replace("1.433519e-09", "0.000000e+00"))
    with pytest.raises(MeasureError, match="implausible leakage"):
        logic_power.leakage_nw(good_text().replace("1.433519e-09", "2.000000e-04"))


def test_two_tables_fail():
    with pytest.raises(MeasureError, match="2 report_power tables"):
        logic_power.leakage_nw(good_text() + good_text())


def test_unknown_corner_fails():
    with pytest.raises(MeasureError, match="no Liberty"):
        logic_power.corner_liberty("ss_cold", 0)
    with pytest.raises(MeasureError, match="outside"):
        logic_power.corner_liberty("tt", 150)


def test_liberty_nearest_in_temperature():
    assert logic_power.corner_liberty("tt", 0)[0].name == "sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert logic_power.corner_liberty("tt", 27)[0].name == "sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert logic_power.corner_liberty("tt", 62.5)[0].name == "sky130_fd_sc_hd__tt_100C_1v80.lib"
    assert logic_power.corner_liberty("tt", 70)[0].name == "sky130_fd_sc_hd__tt_100C_1v80.lib"
    assert logic_power.corner_liberty("ff_hot", 70)[0].name == "sky130_fd_sc_hd__ff_100C_1v95.lib"


# ------------------------------------------------------------------------------
# Retention figure
# ------------------------------------------------------------------------------

def macro_results():
    """Drawn currents of the three retention decks, flat and settled."""
    core, rows, cells = {"v_clock_clkg": 0.4e-3}, {}, {}
    for window in (1, 2):
        for state in ("low", "high", "clock"):
            core[f"i_{state}_vdd_{window}"] = 1.0e-9
            core[f"i_{state}_vddh_{window}"] = 0.4e-9
        for state in ("low", "high"):
            rows[f"i_{state}_vddh_{window}"] = 10e-12
            for source in ("vdd", "bl", "rbl", "vddp"):
                cells[f"i_{state}_{source}_{window}"] = 30e-12
    for state in ("low", "high"):
        core[f"v_{state}_vddp"] = core[f"v_{state}_rbl"] = 0.13e-3
    return core, rows, cells


def test_logic_leakage_is_added_to_the_retention_figure():
    from measure import macro

    def figures(logic):
        lines = macro.leakage_report(*macro_results(), 0.4, 1.8, logic=logic)
        return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}

    # 3.5838 nA at 0.40 V is 1.750 pA a bit
    without, added = figures(0.0), figures(3.5838e-9)
    assert added["leak_pa_per_bit"] - without["leak_pa_per_bit"] == pytest.approx(1.750, abs=2e-3)
    assert added["leak_high_pa_per_bit"] == without["leak_high_pa_per_bit"]


def test_synthesis_at_typical(tmp_path):
    # Yosys and OpenSTA on the real RTL, about two seconds
    lines, current, netlist = logic_power.retention_lines(tmp_path, 0.40, corner="tt", temperature=27)
    assert lines[0].startswith("* ") and "not the routed netlist" in lines[0]
    figures = dict(line.split(" = ") for line in lines[1:])
    assert 0.1 < float(figures["logic_liberty_nw"]) < 20
    assert float(figures["logic_liberty_pa_per_bit"]) == pytest.approx(current / 2048 * 1e12, abs=1e-3)
    assert netlist.is_file()


def test_synthesised_netlist_on_the_kit(tmp_path):
    # Every cell of the real synthesis is found in the kit and fully connected
    from measure import gate_spice, macro
    netlist = logic_power.synthesise(tmp_path, logic_power.liberty(logic_power.TYPICAL))
    module, spice = gate_spice.write_spice(netlist, tmp_path / "etaram_cal.spice",
                                           logic_power.liberty(logic_power.TYPICAL))
    assert len(module.instances) > 100
    assert len(spice.stored) >= 35
    assert set(macro.sleep_levels(spice)) == {"state[0]", "state[1]", "state[2]", *macro.SLEEP_LOW}
    active = macro.active_levels(spice)
    assert [active[f"state[{bit}]"] for bit in range(3)] == [0, 1, 1]
    assert all(active[port] == 1 for port in macro.ACTIVE_HIGH)
    assert all(active[port] == 0 for port in macro.ACTIVE_LOW)


# ------------------------------------------------------------------------------
# Flow reports
# ------------------------------------------------------------------------------

def test_script_values_are_read_once_each():
    text = "[INFO] x\netaram setup_slack 396.19\netaram max_slew 0\n"
    assert flow.script_values(text, "log") == {"setup_slack": 396.19, "max_slew": 0.0}
    with pytest.raises(MeasureError, match="garbled"):
        flow.script_values(text + "etaram max_slew 1\n", "log")
    with pytest.raises(MeasureError, match="garbled"):
        flow.script_values("etaram hold_slack INF-ish\n", "log")
    with pytest.raises(MeasureError, match="no result for hold_slack"):
        flow.require(flow.script_values(text, "log"), ["setup_slack", "hold_slack"], "log")


def route_folders(tmp_path, monkeypatch, count, report):
    monkeypatch.setattr(flow, "REPORTS", tmp_path)
    monkeypatch.setattr(flow, "LOGS", tmp_path)
    (tmp_path / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": count}))
    (tmp_path / "5_route_drc.rpt").write_text(report)


def test_route_drc_count_must_match_its_report(tmp_path, monkeypatch):
    markers = (CASES / "route_drc.rpt").read_text()
    assert flow.drc_markers(CASES / "route_drc.rpt") == 2
    route_folders(tmp_path, monkeypatch, 2, markers)
    assert flow.route_drc() == 2
    route_folders(tmp_path, monkeypatch, 0, markers)
    with pytest.raises(MeasureError, match="gives 0 violations but"):
        flow.route_drc()
    route_folders(tmp_path, monkeypatch, 0, "")
    assert flow.route_drc() == 0
    (tmp_path / "5_2_route.json").write_text("{}")
    with pytest.raises(MeasureError, match="no detailedroute__route__drc_errors"):
        flow.route_drc()
    (tmp_path / "5_route_drc.rpt").unlink()
    with pytest.raises(MeasureError, match="left no"):
        flow.route_drc()
