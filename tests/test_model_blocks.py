# ==============================================================================
# test_model_blocks.py      model parameter extraction against known answers
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import model_blocks as blocks  # noqa: E402
from measure.wave import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
SUPPLIES = list(blocks.SUPPLIES)
VDD = 0.6


# ------------------------------------------------------------------------------
# Bitline capacitance and fall time
# ------------------------------------------------------------------------------

def current_tables():
    """A saturating read current and an idle current large enough that its
    sign and the count of 128 both move the answer."""
    grid = blocks.rbl_grid(VDD)
    read1 = 4e-6 * np.tanh(grid / 0.06)
    idle = 8e-9 * (1.2 - grid / VDD)
    return read1, idle


def discharge(capacitance, read1, idle, stop=200e-9, step=2e-11):
    """RBL falling from VDD under the tables' net current into capacitance,
    integrated with the midpoint rule on a fine grid and then thinned to
    uneven points, as a simulator leaves them."""
    grid = blocks.rbl_grid(VDD)
    net = lambda v: np.interp(v, grid, read1) - 128 * np.interp(v, grid, idle)  # noqa: E731
    times = np.arange(0, stop, step)
    levels = np.empty_like(times)
    level = VDD
    for index in range(len(times)):
        levels[index] = level
        half = level - 0.5 * step * net(level) / capacitance
        level = level - step * net(half) / capacitance
    keep = np.unique(np.concatenate((np.arange(0, len(times), 7), np.arange(0, len(times), 11))))
    return times[keep], levels[keep]


def test_capacitance_of_a_synthetic_fall():
    read1, idle = current_tables()
    for farads in (50e-15, 120e-15):
        time, rbl = discharge(farads, read1, idle)
        assert blocks.bitline_capacitance(time, rbl, VDD, read1, idle) == pytest.approx(farads, rel=5e-4, abs=0)


def test_capacitance_counts_the_idle_cells_against_the_read():
    read1, idle = current_tables()
    time, rbl = discharge(80e-15, read1, idle)
    # the same fall read as if the idle cells were absent is 15% off
    assert blocks.bitline_capacitance(time, rbl, VDD, read1, 0 * idle) > 1.1 * 80e-15


def test_capacitance_with_swapped_sign_fails():
    read1, idle = current_tables()
    time, rbl = discharge(80e-15, read1, idle)
    with pytest.raises(MeasureError, match="not positive"):
        blocks.bitline_capacitance(time, rbl, VDD, -read1, -idle)


def test_capacitance_needs_the_whole_fall():
    read1, idle = current_tables()
    time, rbl = discharge(80e-15, read1, idle)
    cut = rbl > 0.5 * VDD
    with pytest.raises(MeasureError, match="never falls"):
        blocks.bitline_capacitance(time[cut], rbl[cut], VDD, read1, idle)


def test_fall_time_of_a_ramp():
    time = np.linspace(0, 300e-9, 301)
    rbl = np.clip(VDD * (1 - (time - 100e-9) / 100e-9), 0, VDD)
    assert blocks.fall_time(time, rbl, VDD) == pytest.approx(80e-9, rel=1e-6, abs=0)


def test_fall_time_to_a_high_floor():
    time = np.linspace(0, 1000e-9, 2001)
    floor = 0.2 * VDD
    rbl = floor + (VDD - floor) * np.exp(-time / 50e-9)
    # from 0.9 VDD down to the floor plus a tenth of VDD less the floor
    start = -50e-9 * np.log((0.9 * VDD - floor) / (VDD - floor))
    stop = -50e-9 * np.log(0.1)
    assert blocks.fall_time(time, rbl, VDD) == pytest.approx(stop - start, rel=1e-3, abs=0)


def test_fall_time_with_a_moving_floor_fails():
    time = np.linspace(0, 300e-9, 301)
    rbl = VDD - 0.5 * VDD * time / 300e-9
    with pytest.raises(MeasureError, match="not settled"):
        blocks.fall_time(time, rbl, VDD)


# ------------------------------------------------------------------------------
# Cell currents and trip points
# ------------------------------------------------------------------------------

def cell_table():
    grid = blocks.rbl_grid(VDD)
    return {"i(vam1)": 1e-6 * grid / VDD + 1e-12, "i(vam0)": 1e-12 + 0 * grid,
            "i(vami1)": np.where(grid < 0.3, -3e-13, -1e-15),
            "i(vami0)": np.where(grid < 0.3, -1e-13, -2e-15)}


def test_cell_currents_take_the_ammeters_and_the_worse_idle_store():
    table = cell_table()
    currents = blocks.cell_currents(table, VDD)
    assert currents["i_read1"] == pytest.approx(list(table["i(vam1)"]), abs=0)
    assert currents["i_read0"] == pytest.approx(list(table["i(vam0)"]), abs=0)
    grid = blocks.rbl_grid(VDD)
    # storing 1 is worse below 0.3 V and storing 0 above it
    expected = np.where(grid < 0.3, 3e-13, 2e-15)
    assert currents["i_idle"] == pytest.approx(list(expected), abs=0)
    swapped = {**table, "i(vami1)": table["i(vami0)"], "i(vami0)": table["i(vami1)"]}
    assert blocks.cell_currents(swapped, VDD)["i_idle"] == pytest.approx(list(expected), abs=0)


def test_cell_currents_with_a_swapped_ammeter_fail():
    table = cell_table()
    with pytest.raises(MeasureError, match="not above"):
        blocks.cell_currents({**table, "i(vam1)": -table["i(vam1)"]}, VDD)


def inverter(rbl, trip, ground):
    return ground + (VDD - ground) / (1 + np.exp((rbl - trip) / 0.012))


def test_trip_point_of_a_synthetic_inverter():
    rbl = np.linspace(0, VDD, 513)
    for trip, ground in ((0.3707, 0.0), (0.4539, 0.128)):
        found = blocks.trip_point(rbl, inverter(rbl, trip, ground), (VDD + ground) / 2)
        assert found == pytest.approx(trip, abs=2e-5)


def test_trip_point_rejects_a_curve_that_crosses_twice_or_never():
    rbl = np.linspace(0, VDD, 513)
    bump = inverter(rbl, 0.37, 0) + np.where(np.abs(rbl - 0.5) < 0.01, 0.5, 0)
    with pytest.raises(MeasureError, match="3 times"):
        blocks.trip_point(rbl, bump, VDD / 2)
    with pytest.raises(MeasureError, match="0 times"):
        blocks.trip_point(rbl, inverter(rbl, 0.37, 0), 0.9)


# ------------------------------------------------------------------------------
# Delays and latch levels
# ------------------------------------------------------------------------------

def buffer_values(rise, fall):
    return {"t_buf_rise": 12e-9, "t_buf_fall": 8e-9, "t_qcal_rise": rise, "t_qcal_fall": fall,
            "dout_ramp": 0.0, "dout_strobe": VDD, "dout_back": VDD, "dout_cal0": 0.001,
            "qcal_cal1": 0.0, "qcal_back": 1.8, "qcal_stop": 0.0}


def test_qcal_delay_is_the_worse_edge_in_both_orders():
    assert blocks.buffer_figures(buffer_values(30e-9, 148e-9), VDD, 1.8)["t_qcal"] == 148e-9
    assert blocks.buffer_figures(buffer_values(148e-9, 30e-9), VDD, 1.8)["t_qcal"] == 148e-9


def test_buffer_figures_fail_on_a_latch_that_lost_its_level():
    values = buffer_values(30e-9, 40e-9)
    values["dout_back"] = 0.02
    with pytest.raises(MeasureError, match="dout_back"):
        blocks.buffer_figures(values, VDD, 1.8)
    values = buffer_values(30e-9, -1e-9)
    with pytest.raises(MeasureError, match="t_qcal_fall"):
        blocks.buffer_figures(values, VDD, 1.8)


def test_control_figures_need_a_wordline_that_rose():
    values = {"t_clk_rwl": 6.9e-9, "t_clk_lato": 6.3e-9, "t_clk_strobe": 0.54e-9,
              "t_clk_rwl_fall": 0.9e-9, "rwl_high": 1.8, "rwl_low": 0.0}
    assert blocks.control_figures(values, 1.8)["t_clk_rwl"] == 6.9e-9
    with pytest.raises(MeasureError, match="RWL"):
        blocks.control_figures({**values, "rwl_high": 0.9}, 1.8)


def test_measure_that_is_not_a_number_fails():
    with pytest.raises(MeasureError, match="not finite"):
        blocks.measured(CASES / "model_measure_nan.log", ["t_clk_rwl", "t_clk_lato"])
    with pytest.raises(MeasureError, match="no result"):
        blocks.measured(CASES / "model_measure_nan.log", ["t_clk_strobe"])


# ------------------------------------------------------------------------------
# Sweep tables and DC logs
# ------------------------------------------------------------------------------

NAMES = ["v(gl)", "i(vgl)", "i(vgs)"]


def test_sweep_table_reads_every_point():
    table = blocks.read_sweep(CASES / "model_sweep_good.txt", NAMES, SUPPLIES)
    assert table["i(vgl)"][0] == pytest.approx(1.2e-13, abs=0)
    assert table["i(vgs)"][-1] == pytest.approx(-6.5e-8, abs=0)


def test_sweep_table_rejects_short_garbled_and_missing():
    with pytest.raises(MeasureError, match="9 points, expected 10"):
        blocks.read_sweep(CASES / "model_sweep_short.txt", NAMES, SUPPLIES)
    with pytest.raises(MeasureError, match="not finite"):
        blocks.read_sweep(CASES / "model_sweep_nan.txt", NAMES, SUPPLIES)
    with pytest.raises(MeasureError, match="columns"):
        blocks.read_sweep(CASES / "model_sweep_good.txt", ["v(gl)", "i(vgs)", "i(vgl)"], SUPPLIES)
    with pytest.raises(MeasureError, match="differ from the grid"):
        blocks.read_sweep(CASES / "model_sweep_good.txt", NAMES, [s + 0.01 for s in SUPPLIES])
    with pytest.raises(MeasureError, match="no such file"):
        blocks.read_sweep(CASES / "model_sweep_none.txt", NAMES, SUPPLIES)


def test_dc_logs():
    blocks.check_dc(CASES / "model_dc_good.log")
    with pytest.raises(MeasureError, match="aborted|too small"):
        blocks.check_dc(CASES / "model_dc_aborted.log")
    with pytest.raises(MeasureError, match="Transient op"):
        blocks.check_dc(CASES / "model_dc_transient_op.log")


def synthetic_vgnd(supply, code, low):
    """Over 10 mV from 0.50 V down at code 7 with every bitline high."""
    return 0.0105 * np.exp((0.5 - supply) / 0.15) * (1 + code) / 8 / (2 if low else 1)


def write_vgnd_files(folder, vddh, wrong_code=None):
    """Files as model_vgnd.sp writes them; wrong_code leaves that code's
    lines at 0, as a deck whose code test never matched would."""
    for low in (0, 7):
        for code in blocks.SWEEP_CODES:
            lines = [" v-sweep v(vddp) v(vgnd) v(rbls) v(c0) v(c1) v(c2)"]
            for supply in SUPPLIES:
                bits = [0 if code == wrong_code else vddh * ((code >> bit) & 1) for bit in range(3)]
                vgnd = synthetic_vgnd(supply, code, low)
                bitline = supply if low == 0 else 1e-9 * supply
                values = [supply, supply, vgnd, bitline] + bits
                lines.append(" " + "  ".join(f"{value:.10e}" for value in values))
            (folder / f"vgnd_{code}_{low}.txt").write_text("\n".join(lines) + "\n")


def test_vgnd_rows_carry_pattern_code_and_supply(tmp_path):
    write_vgnd_files(tmp_path, 1.8)
    rows = blocks.sweep_rows(tmp_path, 512, 1.8)
    assert len(rows) == 2 * len(blocks.SWEEP_CODES) * len(SUPPLIES)
    row = next(row for row in rows if row["bitlines"] == "seven_low" and row["code"] == 7
               and row["vdd"] == 0.25)
    assert row["vgnd"] == pytest.approx(synthetic_vgnd(0.25, 7, 7), rel=1e-9, abs=0)
    assert row["n_leakers"] == 512
    summary = blocks.first_above(rows, 0.01)
    assert summary[512] == pytest.approx(0.50, abs=0)
    assert summary[128] is None


def test_vgnd_rows_fail_on_a_code_that_was_not_set(tmp_path):
    write_vgnd_files(tmp_path, 1.8, wrong_code=7)
    with pytest.raises(MeasureError, match="code line"):
        blocks.sweep_rows(tmp_path, 128, 1.8)


def test_leaker_groups_of_the_deck(tmp_path):
    deck = ROOT / "benches" / "model_vgnd.sp"
    assert blocks.leaker_lines(deck, 128) == {}
    assert len(blocks.leaker_lines(deck, 512)) == 12
    enabled = blocks.leaker_lines(deck, 1024)
    assert len(enabled) == 28
    assert all(not line.startswith("*") and line.endswith("leakers32") for line in enabled.values())
    with pytest.raises(MeasureError, match="no deck"):
        blocks.leaker_lines(deck, 256)
    short = tmp_path / "short.sp"
    short.write_text("\n".join(line for line in deck.read_text().splitlines()
                               if not line.startswith("*1024 xlb15")))
    with pytest.raises(MeasureError, match="leaker groups"):
        blocks.leaker_lines(short, 1024)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def some_parameters():
    return {name: (index + 1) * 1.234567e-9 for index, name in enumerate(blocks.parameter_names())}


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model_params.txt"
    values = some_parameters()
    blocks.write_parameters(path, values, "fs_cold")
    lines = path.read_text().splitlines()
    assert lines[0] == "# corner fs_cold"
    assert lines[1] == "vdd 1.234567e-09"
    assert len(lines) == 624
    back = blocks.read_parameters(path)
    assert list(back) == blocks.parameter_names()
    assert back == pytest.approx(values, rel=1e-6, abs=0)
    assert blocks.table(back, "i_stack").shape == (10, 11)
    assert blocks.table(back, "i_read1")[16] == back["i_read1_16"]
    assert blocks.table(back, "i_bufhigh")[7, 3] == back["i_bufhigh_7_3"]


def edited(tmp_path, change):
    path = tmp_path / "model_params.txt"
    blocks.write_parameters(path, some_parameters(), "tt")
    lines = path.read_text().splitlines()
    change(lines)
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines.pop(40), "no line for"),
    (lambda lines: lines.insert(40, lines[39]), "given twice"),
    (lambda lines: lines.__setitem__(40, lines[40] + " 1"), "garbled"),
    (lambda lines: lines.__setitem__(40, lines[40].split()[0] + " 1.2.3"), "not a number"),
    (lambda lines: lines.__setitem__(40, lines[40].split()[0] + " nan"), "not finite"),
    (lambda lines: lines.__setitem__(40, "c_bitlines 1e-13"), "garbled"),
    (lambda lines: lines.insert(40, ""), "garbled"),
    (lambda lines: lines.pop(0), "corner"),
])
def test_parameter_file_rejects(tmp_path, change, message):
    with pytest.raises(MeasureError, match=message):
        blocks.read_parameters(edited(tmp_path, change))


def test_parameter_file_rejects_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        blocks.read_parameters(tmp_path / "none.txt")


def test_write_parameters_refuses_incomplete_or_bad(tmp_path):
    values = some_parameters()
    del values["t_qcal"]
    with pytest.raises(MeasureError, match="missing"):
        blocks.write_parameters(tmp_path / "p.txt", values, "tt")
    with pytest.raises(MeasureError, match="not finite"):
        blocks.write_parameters(tmp_path / "p.txt", {**some_parameters(), "t_qcal": float("nan")}, "tt")
    with pytest.raises(MeasureError, match="one word"):
        blocks.write_parameters(tmp_path / "p.txt", some_parameters(), "tt cold")


# ------------------------------------------------------------------------------
# Currents into VGND
# ------------------------------------------------------------------------------

def current_sweeps():
    """Branch currents as the deck's VGND sources read them: the leaker and
    the buffers push current into VGND, the stacks draw it out."""
    supplies = np.array(SUPPLIES)
    sweeps = []
    for k, level in enumerate(blocks.VGND_LEVELS):
        sweeps.append({"v(gl)": level + 0 * supplies, "i(vgl)": 1e-13 * supplies / (1 + k),
                       "i(vgs)": -1e-7 * supplies * (k + 0.5), "i(vgo)": -1e-15 + 0 * supplies,
                       "i(vgbh)": 5e-11 * supplies, "i(vgbl)": 1e-13 * supplies})
    return sweeps


def test_vgnd_currents_take_each_source_with_its_sign():
    tables = blocks.vgnd_currents(current_sweeps())
    assert tables["i_leaker"][7, 2] == pytest.approx(1e-13 * 0.55 / 3, rel=1e-12, abs=0)
    assert tables["i_stack"][9, 10] == pytest.approx(1e-7 * 0.65 * 10.5, rel=1e-12, abs=0)
    assert tables["i_stackoff"][0, 0] == pytest.approx(1e-15, rel=1e-12, abs=0)
    assert tables["i_bufhigh"][8, 4] == pytest.approx(5e-11 * 0.6, rel=1e-12, abs=0)
    assert tables["i_buflow"][1, 1] == pytest.approx(1e-13 * 0.25, rel=1e-12, abs=0)


def test_vgnd_currents_fail_on_a_swapped_source_or_level():
    sweeps = current_sweeps()
    sweeps[3] = {**sweeps[3], "i(vgs)": -sweeps[3]["i(vgs)"]}
    with pytest.raises(MeasureError, match="stack"):
        blocks.vgnd_currents(sweeps)
    sweeps = current_sweeps()
    sweeps[0] = {**sweeps[0], "i(vgbh)": -sweeps[0]["i(vgbh)"]}
    with pytest.raises(MeasureError, match="buffer"):
        blocks.vgnd_currents(sweeps)
    sweeps = current_sweeps()
    sweeps[5] = {**sweeps[5], "v(gl)": sweeps[6]["v(gl)"]}
    with pytest.raises(MeasureError, match="level 5"):
        blocks.vgnd_currents(sweeps)
    with pytest.raises(MeasureError, match="10 VGND levels"):
        blocks.vgnd_currents(current_sweeps()[:10])


def test_bitline_source_keeps_each_millivolt_and_both_ends():
    time = np.linspace(0, 100e-9, 1001)
    level = 0.6 - 0.006e9 * time          # 6 mV a nanosecond, down to 0
    points = blocks.bitline_source((time, level))
    assert points[0] == (0.0, 0.6)
    assert points[-1][0] == pytest.approx(100e-9)
    assert points[-1][1] == pytest.approx(0.0, abs=1e-12)
    steps = np.diff([v for _, v in points[:-1]])
    assert np.all(np.abs(steps) >= 1e-3 - 1e-12)
    # a flat tail adds no points
    flat = np.concatenate([level, np.zeros(500)])
    longer = np.concatenate([time, 100e-9 + np.arange(1, 501) * 1e-10])
    assert len(blocks.bitline_source((longer, flat))) == len(points) + 1
