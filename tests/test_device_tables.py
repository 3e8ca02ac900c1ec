# ==============================================================================
# test_device_tables.py     Sanity checks on the committed device tables
# ==============================================================================

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("device_tables", ROOT / "tools" / "device_tables.py")
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)

CORNERS = tables.load_corners()
CORNER_NAMES = [corner.name for corner in CORNERS]
DEVICE_NAMES = [device.name for device in tables.DEVICES]


def load(name):
    return tables.read_table(tables.TABLES / f"{name}.csv")


def value(rows, column, **match):
    return tables.only(rows, **match)[column]


# ------------------------------------------------------------------------------
# Completeness
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", tables.FILES)
def test_every_corner_present(name):
    rows = load(name)
    assert {row["corner"] for row in rows} == set(CORNER_NAMES)


@pytest.mark.parametrize("name", ["current_density", "gm_over_id", "off_current", "capacitance"])
def test_every_device_at_every_corner(name):
    rows = load(name)
    for corner in CORNER_NAMES:
        assert {row["device"] for row in tables.select(rows, corner=corner)} == set(DEVICE_NAMES)


def test_current_density_grid_complete():
    rows = load("current_density")
    for corner in CORNER_NAMES:
        for device in tables.DEVICES:
            for length in tables.lengths_of(device):
                for supply in tables.SUPPLIES:
                    tables.only(rows, corner=corner, device=device.name, L=length, V=supply)


def test_minimum_lengths_respected():
    rows = load("current_density")
    for row in rows:
        assert row["L"] >= tables.DEVICE_BY_NAME[row["device"]].min_length - 1e-9


def test_delay_and_stack_tables_complete():
    delays = load("gate_delay")
    stack = load("one_stack")
    for corner in CORNER_NAMES:
        for rail in ("vdd", "vddh"):
            for label, _, _ in tables.DELAY_GATES:
                tables.only(delays, corner=corner, gate=label, rail=rail)
        for width in tables.STACK_WIDTHS:
            for length in tables.STACK_LENGTHS:
                tables.only(stack, corner=corner, m8_w=width, m8_l=length)


# ------------------------------------------------------------------------------
# Physical trends
# ------------------------------------------------------------------------------

def test_current_rises_with_voltage():
    rows = load("current_density")
    for corner in CORNER_NAMES:
        for device in tables.DEVICES:
            for length in tables.lengths_of(device):
                currents = [value(rows, "id_per_um", corner=corner, device=device.name,
                                  L=length, V=supply) for supply in tables.SUPPLIES]
                assert all(b > a for a, b in zip(currents, currents[1:])), (corner, device, length)


def test_pfet_current_falls_with_length():
    # The nfets show reverse short-channel effect near threshold, so only the
    # pfets are held to a monotonic fall at every supply
    rows = load("current_density")
    for corner in CORNER_NAMES:
        for name in ("pfet_01v8", "pfet_01v8_lvt"):
            for supply in tables.SUPPLIES:
                currents = [value(rows, "id_per_um", corner=corner, device=name, L=length,
                                  V=supply) for length in tables.lengths_of(tables.DEVICE_BY_NAME[name])]
                assert all(b < a for a, b in zip(currents, currents[1:])), (corner, name, supply)


def test_strong_inversion_current_falls_with_length():
    rows = load("current_density")
    for corner in CORNER_NAMES:
        for device in tables.DEVICES:
            lengths = [length for length in tables.lengths_of(device) if length >= 0.25]
            currents = [value(rows, "id_per_um", corner=corner, device=device.name, L=length,
                              V=1.8) for length in lengths]
            assert all(b < a for a, b in zip(currents, currents[1:])), (corner, device)


def test_known_ss_cold_figures():
    rows = load("current_density")
    lvt_short = value(rows, "id_per_um", corner="ss_cold", device="nfet_01v8_lvt", L=0.15, V=0.55)
    lvt_long = value(rows, "id_per_um", corner="ss_cold", device="nfet_01v8_lvt", L=0.5, V=0.55)
    plvt = value(rows, "id_per_um", corner="ss_cold", device="pfet_01v8_lvt", L=0.35, V=0.55)
    assert 40e-9 < lvt_short < 90e-9
    assert 250e-9 < lvt_long < 450e-9
    assert 0.9e-6 < plvt < 1.8e-6


def test_fs_has_slower_nfets_than_sf():
    rows = load("current_density")
    for name in ("nfet_01v8", "nfet_01v8_lvt"):
        for length in tables.lengths_of(tables.DEVICE_BY_NAME[name]):
            slow = value(rows, "id_per_um", corner="fs_cold", device=name, L=length, V=0.55)
            fast = value(rows, "id_per_um", corner="sf_hot", device=name, L=length, V=0.55)
            assert slow < fast / 2, (name, length)


def test_fs_has_faster_pfets_than_sf():
    rows = load("current_density")
    for length in tables.lengths_of(tables.DEVICE_BY_NAME["pfet_01v8_lvt"]):
        fast = value(rows, "id_per_um", corner="fs_cold", device="pfet_01v8_lvt", L=length, V=0.55)
        slow = value(rows, "id_per_um", corner="sf_hot", device="pfet_01v8_lvt", L=length, V=0.55)
        assert fast > slow, length


def test_off_current_grows_with_process_and_temperature():
    rows = load("off_current")
    for device in tables.DEVICES:
        for length in tables.lengths_of(device):
            cold, typical, hot = (value(rows, "ioff_per_um", corner=corner, device=device.name,
                                        L=length) for corner in ("ss_cold", "tt", "ff_hot"))
            assert cold < typical < hot, (device, length)


def test_off_current_follows_threshold_flavour():
    rows = load("off_current")

    # Cold hvt and standard pfets fall to the simulator's 1e-19 A floor, so
    # the order is checked where the channel current is resolved
    for corner in ("tt", "ff_hot", "sf_hot"):
        for length in (0.35, 0.5):
            def leak(name):
                return value(rows, "ichannel_per_um", corner=corner, device=name, L=length)
            assert leak("pfet_01v8_hvt") < leak("pfet_01v8") < leak("pfet_01v8_lvt"), (corner, length)
            assert leak("nfet_01v8") < leak("nfet_01v8_lvt"), (corner, length)


def test_gm_over_id_below_thermal_limit_and_falls_in_strong_inversion():
    rows = load("gm_over_id")
    for corner in CORNERS:
        limit = 1 / (8.617e-5 * (corner.temp + 273.15))
        for device in tables.DEVICES:
            for option in tables.GM_LENGTHS:
                length = device.min_length if option == "min" else option
                curve = sorted(tables.select(rows, corner=corner.name, device=device.name,
                                             L=length), key=lambda row: row["vgs"])
                assert len(curve) > 20
                currents = [row["id_per_um"] for row in curve]
                ratios = [row["gm_over_id"] for row in curve]
                assert all(b > a for a, b in zip(currents, currents[1:]))
                assert 0 < max(ratios) < limit, (corner.name, device.name, length)
                assert ratios[-1] < 0.75 * max(ratios), (corner.name, device.name, length)


def test_capacitance_ranges_and_bias():
    rows = load("capacitance")
    for row in rows:
        assert 0.3e-15 < row["cgg_off_per_um"] < 2e-15
        assert 0.3e-15 < row["cgg_on_per_um"] < 4e-15
        if row["device"].endswith("lvt"):
            assert row["cgg_on_per_um"] > 1.2 * row["cgg_off_per_um"]
        assert row["cdd_off_0"] > row["cdd_off_vdd"] > 0.3e-15
        assert row["cj_area_0"] > row["cj_area_vdd"] > 0.3e-15
        assert row["cj_area_0"] < 3e-15
        assert 5e-18 < row["cj_perim_vdd"] <= row["cj_perim_0"] * 1.01 < 3e-16


def test_gate_delay_trends():
    rows = load("gate_delay")

    def total(corner, gate, rail):
        row = tables.only(rows, corner=corner, gate=gate, rail=rail)
        return row["tpd_rise_ns"] + row["tpd_fall_ns"]

    for corner in CORNER_NAMES:
        for label, _, _ in tables.DELAY_GATES:
            assert 0 < total(corner, label, "vddh") < total(corner, label, "vdd")
        for rail in ("vdd", "vddh"):
            assert total(corner, "nand2_a", rail) > total(corner, "inv", rail)
    for label, _, _ in tables.DELAY_GATES:
        for rail in ("vdd", "vddh"):
            assert (total("ss_cold", label, rail) > total("tt", label, rail)
                    > total("ff_hot", label, rail))


def test_one_stack_current_and_drop_time():
    rows = load("one_stack")
    for row in rows:
        expected = tables.BITLINE_CAP * tables.BITLINE_SWING / row["i_stack"] * 1e9
        assert math.isclose(row["t_drop_ns"], expected, rel_tol=1e-3)
        assert row["t_drop_sim_ns"] > row["t_drop_ns"]
        assert row["t_drop_sim_ns"] < 1.5 * row["t_drop_ns"]
    for corner in CORNER_NAMES:
        for length in tables.STACK_LENGTHS:
            currents = [value(rows, "i_stack", corner=corner, m8_w=width, m8_l=length)
                        for width in tables.STACK_WIDTHS]
            assert all(b > a for a, b in zip(currents, currents[1:])), (corner, length)
    for width in tables.STACK_WIDTHS:
        for length in tables.STACK_LENGTHS:
            assert (value(rows, "i_stack", corner="fs_cold", m8_w=width, m8_l=length)
                    < value(rows, "i_stack", corner="sf_hot", m8_w=width, m8_l=length))


def test_read_port_leakage_falls_as_bitline_rises():
    rows = load("read_port_leakage")
    for corner in CORNER_NAMES:
        curve = sorted(tables.select(rows, corner=corner), key=lambda row: row["v_rbl"])
        leakage = [row["i_leak"] for row in curve]
        assert curve[0]["v_rbl"] == 0 and leakage[0] > 0
        assert all(b < a for a, b in zip(leakage, leakage[1:])), corner


# ------------------------------------------------------------------------------
# Reader and comparison
# ------------------------------------------------------------------------------

def garbled(tmp_path, replace):
    text = (tables.TABLES / "one_stack.csv").read_text().splitlines()
    text = replace(text)
    path = tmp_path / "one_stack.csv"
    path.write_text("\n".join(text) + "\n")
    return path


def test_reader_rejects_short_line(tmp_path):
    path = garbled(tmp_path, lambda lines: lines[:4] + [lines[4].rsplit(",", 1)[0]] + lines[5:])
    with pytest.raises(tables.TableError, match=r"one_stack.csv:5: expected 8 fields, found 7"):
        tables.read_table(path)


def test_reader_rejects_text_in_number(tmp_path):
    path = garbled(tmp_path, lambda lines: lines[:3] + [lines[3].replace(",0.42,", ",0.4x,", 1)]
                   + lines[4:])
    with pytest.raises(tables.TableError, match=r":4: m8_w '0.4x' is not a number"):
        tables.read_table(path)


def test_reader_rejects_missing_banner(tmp_path):
    path = garbled(tmp_path, lambda lines: lines[1:])
    with pytest.raises(tables.TableError, match="first line must be"):
        tables.read_table(path)


def test_reader_rejects_header_only(tmp_path):
    path = garbled(tmp_path, lambda lines: lines[:2])
    with pytest.raises(tables.TableError, match="no data rows"):
        tables.read_table(path)


def test_compare_flags_a_change_in_either_direction(tmp_path):
    committed = tables.TABLES / "one_stack.csv"
    rows = tables.read_table(committed)
    assert tables.compare(rows, committed, 0.005) == []
    for factor in (1.01, 0.99):
        changed = [dict(row) for row in rows]
        changed[2]["i_stack"] *= factor
        problems = tables.compare(changed, committed, 0.005)
        assert len(problems) == 1 and "i_stack" in problems[0]
    assert tables.compare(rows[:-1], committed, 0.005)
