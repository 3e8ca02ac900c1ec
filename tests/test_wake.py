# ==============================================================================
# test_wake.py              wake bench measurement and generated deck
# ==============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import wake  # noqa: E402
from measure.wave import MeasureError, read_table  # noqa: E402

CASES = ROOT / "tests" / "cases"
MARKS = CASES / "wake_marks.sp"
WAVE = CASES / "wake_good.txt"
LOG = CASES / "wake_good.log"
VDD = 0.6
VDDH = 1.8


def table():
    return read_table(WAVE, list(wake.SIGNALS))


def figures(data, changed=()):
    return wake.analyse(data, wake.deck_marks(MARKS), VDD, VDDH, 3, list(changed))


def samples():
    return wake.storage_samples(LOG)


def lost(found):
    return wake.changed_cells(wake.start_pattern(MARKS), found, VDD)


def set_from(data, name, time_ns, value):
    data[name] = np.where(data["time"] >= time_ns, value, data[name])


def set_at(data, name, time_ns, value):
    index = int(np.flatnonzero(data["time"] == time_ns)[0])
    data[name][index] = value


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_good_run():
    result = figures(table())
    assert result["checked"] == 3
    assert result["cycles"] == 5
    assert (result["code_a"], result["code_b"], result["cal_err"]) == (3, 3, 0)
    assert result["errors"] == 0
    assert result["last_read_errors"] == 0
    assert result["vdd_min_mv"] == pytest.approx(390, abs=0.01)
    assert result["vddp_max_mv"] == pytest.approx(620, abs=0.01)
    assert result["vddh_peak_ua"] == pytest.approx(250, abs=0.01)
    assert wake.judge(result, 3) == (5, [])


def test_ready_before_its_edge_counts_one_less():
    data = table()
    set_from(data, "ready", 5990, VDDH)
    assert figures(data)["cycles"] == 4


def test_ready_an_edge_later_counts_one_more():
    data = table()
    data["ready"] = np.where(data["time"] >= 7500, VDDH, 0.0)
    assert figures(data)["cycles"] == 6


def test_ready_never_rising_is_over_the_edges_to_the_first_read():
    data = table()
    data["ready"] = np.zeros_like(data["ready"])
    result = figures(data)
    # edges 2000 to 8000 ns, and one more
    assert result["cycles"] == 8
    assert "code_a" not in result
    lines = wake.report(result, 3, "search")
    assert "cycles = 8" in lines
    assert not any(line.startswith(("code_a", "code_b", "cal_err")) for line in lines)
    assert any("READY had not risen" in line for line in lines)


def test_cal_err_high_fails_the_cycles():
    data = table()
    set_from(data, "cal_err", 6010, VDDH)
    result = figures(data)
    assert result["cal_err"] == 1
    cycles, reasons = wake.judge(result, 3)
    assert cycles == wake.FAILED_CYCLES
    assert reasons == ["CAL_ERR was high at READY"]


@pytest.mark.parametrize("group", ["a", "b"])
def test_code_mismatch_fails_the_cycles(group):
    data = table()
    set_from(data, f"code_{group}2", 6010, VDDH)
    result = figures(data)
    assert result[f"code_{group}"] == 7
    cycles, reasons = wake.judge(result, 3)
    assert cycles == wake.FAILED_CYCLES
    assert len(reasons) == 1 and f"CODE_{group.upper()} was 7" in reasons[0]
    assert "cycles = 99" in wake.report(result, 3, "search")


def test_search_code_differing_from_both_codes():
    cycles, reasons = wake.judge(figures(table()), 4)
    assert cycles == wake.FAILED_CYCLES
    assert len(reasons) == 2


def test_wrong_bits_in_the_second_read():
    data = table()
    window = (data["time"] >= 9300) & (data["time"] <= 10002)
    data["dout4"][window] = VDD
    data["dout5"][window] = 0.0
    result = figures(data)
    assert result["errors"] == 2
    assert result["last_read_errors"] == 0


def test_first_read_wrong():
    data = table()
    data["dout0"][(data["time"] >= 8300) & (data["time"] < 9300)] = 0.0
    result = figures(data)
    assert result["errors"] == 1
    assert result["last_read_errors"] == 0


def test_dout_lost_before_the_sleep_sample():
    data = table()
    for column in range(16):
        data[f"dout{column}"][data["time"] >= 10500] = 0.0
    result = figures(data)
    assert result["errors"] == 0
    assert result["last_read_errors"] == 8


def test_changed_cells_add_to_the_read_errors():
    data = table()
    window = (data["time"] >= 9300) & (data["time"] <= 10002)
    data["dout4"][window] = VDD
    result = figures(data, [("xc0_0", 1, 0.0, 0.6), ("xci0_0", 2, 0.0, 0.6)])
    assert result["errors"] == 3
    notes = "\n".join(result["notes"])
    assert "cell xc0_0 lost its bit after READY" in notes
    assert "cell xci0_0 lost its bit at the end of the run" in notes
    assert "errors = 3" in wake.report(result, 3, "search")


# ------------------------------------------------------------------------------
# Kept data
# ------------------------------------------------------------------------------

def test_start_pattern_leaves_out_the_replica_row():
    assert wake.start_pattern(MARKS) == {"xc0_0": 1, "xc1_0": 0, "xci0_0": 1}


def test_every_bit_kept():
    found = samples()
    assert len(found) == 3
    assert found["xc1_0"][("qb", 2)] == pytest.approx(0.5998)
    assert lost(found) == []


@pytest.mark.parametrize("cell, node, value", [
    ("xc0_0", "q", 0.0),      # a 1 read as 0
    ("xc0_0", "qb", 0.6),     # the same from its other node
    ("xc1_0", "q", 0.6),      # a 0 read as 1
    ("xci0_0", "qb", 0.6),
])
@pytest.mark.parametrize("sample", [1, 2])
def test_a_changed_bit_in_either_direction(cell, node, value, sample):
    found = samples()
    found[cell][(node, sample)] = value
    assert [(name, at) for name, at, _, _ in lost(found)] == [(cell, sample)]


def test_a_bit_held_under_half_of_vdd_counts_as_changed():
    found = samples()
    found["xc0_0"][("q", 1)] = 0.25
    found["xc0_0"][("qb", 1)] = 0.0
    assert len(lost(found)) == 1
    found["xc0_0"][("q", 1)] = 0.35
    assert lost(found) == []


def test_a_cell_lost_at_both_samples_counts_once():
    found = samples()
    for sample in (1, 2):
        found["xc1_0"][("q", sample)] = 0.6
        found["xc1_0"][("qb", sample)] = 0.0
    assert lost(found) == [("xc1_0", 1, 0.6, 0.0)]


def test_a_missing_sample_fails():
    found = samples()
    del found["xci0_0"][("qb", 2)]
    with pytest.raises(MeasureError, match="no storage sample 2 of cell xci0_0"):
        lost(found)
    del found["xci0_0"]
    with pytest.raises(MeasureError, match="cell xci0_0"):
        lost(found)


def test_a_sample_of_a_cell_not_started_fails():
    found = samples()
    found["xcr_0"] = dict(found["xc1_0"])
    with pytest.raises(MeasureError, match="does not start: xcr_0"):
        lost(found)


def test_a_second_print_that_differs_fails(tmp_path):
    text = LOG.read_text()
    last = text.rindex("qb1_xc1_0")
    log = tmp_path / "wake.log"
    log.write_text(text[:last] + text[last:].replace("5.997000e-01", "5.996000e-01", 1))
    with pytest.raises(MeasureError, match="two values of qb1_xc1_0"):
        wake.storage_samples(log)


def test_garbled_and_missing_logs(tmp_path):
    garbled = tmp_path / "wake.log"
    garbled.write_text(LOG.read_text().replace("5.997000e-01", "nan-ish"))
    with pytest.raises(MeasureError, match="garbled sample"):
        wake.storage_samples(garbled)
    with pytest.raises(MeasureError, match="no such file"):
        wake.storage_samples(tmp_path / "absent.log")


@pytest.mark.parametrize("change, message", [
    (("v(xc1_0.q)=0", "v(xc1_0.q)={vret}"), "xc1_0 does not start with one of q and qb low"),
    ((" v(xci0_0.qb)=0", ""), "xci0_0 does not start"),
])
def test_garbled_start_pattern(tmp_path, change, message):
    deck = tmp_path / "run.sp"
    deck.write_text(MARKS.read_text().replace(*change))
    with pytest.raises(MeasureError, match=message):
        wake.start_pattern(deck)


def test_deck_without_cells_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("\n".join(line for line in MARKS.read_text().splitlines()
                              if "xc" not in line))
    with pytest.raises(MeasureError, match="no cell starts"):
        wake.start_pattern(deck)


# ------------------------------------------------------------------------------
# Worst values, in both orders
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# DOUT in retention and in calibration
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["dout", "qcal"])
def test_retention_level_is_the_highest_column_up_to_the_wake_edge(name):
    data = table()
    # WAKE rises at 1701 ns and the edge that takes it crosses at 2001 ns.
    # Levels before SETTLE_NS, after that edge (VDDP crosses VDD/2 only near
    # 2400 ns) and once VDDP is up must not count.
    set_at(data, f"{name}3", 2000.0, 0.040)
    set_at(data, f"{name}7", 500.0, 0.200)
    set_at(data, f"{name}9", 2002.0, 0.150)
    set_at(data, f"{name}11", 2100.0, 0.150)
    set_at(data, f"{name}5", 3500.0, 0.6)
    result = figures(data)
    assert result[f"{name}_retention_mv"] == pytest.approx(40.0, abs=0.01)
    set_at(data, f"{name}1", 1700.0, 0.070)
    assert figures(data)[f"{name}_retention_mv"] == pytest.approx(70.0, abs=0.01)


def test_retention_levels_are_kept_apart():
    data = table()
    set_at(data, "dout15", 1500.0, 12e-6)
    set_at(data, "qcal0", 1500.0, 3e-6)
    result = figures(data)
    assert result["dout_retention_mv"] == pytest.approx(0.012, rel=1e-6)
    assert result["qcal_retention_mv"] == pytest.approx(0.003, rel=1e-6)
    lines = wake.report(result, 3, "search")
    assert "dout_retention_mv = 0.012" in lines
    assert "qcal_retention_mv = 0.003" in lines


def test_clamped_levels_print_in_full():
    result = figures(table())
    result["dout_retention_mv"] = 2.345e-5
    assert "dout_retention_mv = 2.345e-05" in wake.report(result, 3, "search")


def test_no_clock_edge_after_wake_fails():
    data = table()
    data["clk"][data["time"] > 1600] = 0.0
    with pytest.raises(MeasureError, match="no clock edge after WAKE rose"):
        figures(data)


def test_waveform_without_qcal_fails(tmp_path):
    lines = [" ".join(line.split()[:-16]) for line in WAVE.read_text().splitlines()]
    (tmp_path / "wave.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="expected 47 columns, got 31"):
        read_table(tmp_path / "wave.txt", list(wake.SIGNALS))


def test_garbled_qcal_fails(tmp_path):
    lines = WAVE.read_text().splitlines()
    fields = lines[5].split()
    fields[-1] = "0.0.1"
    lines[5] = " ".join(fields)
    (tmp_path / "wave.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_table(tmp_path / "wave.txt", list(wake.SIGNALS))


def test_dout_in_calibration_counts_the_replica_words():
    data = table()
    # the cycle of the edge at 4002 ns shows 0x5555, the next one 0x5554
    time = data["time"]
    for column in range(16):
        first = (time >= 4100) & (time < 5002)
        second = (time >= 5100) & (time < 6002)
        data[f"dout{column}"][first] = VDD if (0x5555 >> column) & 1 else 0.0
        data[f"dout{column}"][second] = VDD if (0x5554 >> column) & 1 else 0.0
    result = figures(data)
    assert result["dout_cal_reads"] == 1
    assert result["cal_words"][-3:-1] == [0x5555, 0x5554]
    lines = wake.report(result, 3, "search")
    assert "dout_cal_reads = 1" in lines
    assert any(line.startswith("* DOUT after each edge up to READY:") for line in lines)


def test_vddp_that_never_rises_fails():
    data = table()
    data["vddp"][:] = 0.0
    with pytest.raises(MeasureError, match="VDDP never rose"):
        figures(data)


@pytest.mark.parametrize("later, expected", [(0.395, 390), (0.37, 370)])
def test_vdd_minimum(later, expected):
    data = table()
    set_at(data, "vdd", 5000, later)
    assert figures(data)["vdd_min_mv"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("later, expected", [(0.61, 620), (0.64, 640)])
def test_vddp_maximum(later, expected):
    data = table()
    set_at(data, "vddp", 9000, later)
    assert figures(data)["vddp_max_mv"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("later, expected", [(-100e-6, 250), (-300e-6, 300)])
def test_vddh_peak(later, expected):
    data = table()
    set_at(data, "ivddh", 9000, later)
    assert figures(data)["vddh_peak_ua"] == pytest.approx(expected, abs=0.01)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def test_measure_reads_a_run_folder(tmp_path):
    shutil.copy(WAVE, tmp_path / wake.WAVE_FILE)
    shutil.copy(LOG, tmp_path / wake.LOG_FILE)
    result = wake.measure(tmp_path, VDD, VDDH, MARKS)
    assert (result["cycles"], result["errors"], result["checked"]) == (5, 0, 3)


def test_measure_counts_a_lost_cell(tmp_path):
    shutil.copy(WAVE, tmp_path / wake.WAVE_FILE)
    text = LOG.read_text().replace("q2_xc1_0            =  1.200000e-03",
                                   "q2_xc1_0            =  6.000000e-01")
    (tmp_path / wake.LOG_FILE).write_text(text.replace("qb2_xc1_0           =  5.998000e-01",
                                                       "qb2_xc1_0           =  1.000000e-03"))
    assert wake.measure(tmp_path, VDD, VDDH, MARKS)["errors"] == 1


@pytest.mark.parametrize("present", [[wake.LOG_FILE], [wake.WAVE_FILE]])
def test_missing_waveform_or_log(tmp_path, present):
    for name in present:
        shutil.copy(CASES / ("wake_good.log" if name == wake.LOG_FILE else "wake_good.txt"),
                    tmp_path / name)
    with pytest.raises(MeasureError, match="no such file"):
        wake.measure(tmp_path, VDD, VDDH, MARKS)


def test_garbled_waveform(tmp_path):
    lines = WAVE.read_text().splitlines()
    lines[20] = " ".join(lines[20].split()[:-1])
    (tmp_path / "wave.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="columns"):
        read_table(tmp_path / "wave.txt", list(wake.SIGNALS))


def test_run_that_stops_early():
    data = table()
    keep = data["time"] <= 10500
    short = {name: values[keep] for name, values in data.items()}
    with pytest.raises(MeasureError, match="before the last sample"):
        figures(short)


def test_wake_never_rising():
    data = table()
    data["wake"] = np.zeros_like(data["wake"])
    with pytest.raises(MeasureError, match="WAKE never rose"):
        figures(data)


@pytest.mark.parametrize("change, message", [
    (("*@ step 2000\n", ""), "no '\\*@ step' line"),
    (("*@ sleep 10000 0xaaaa\n", ""), "no '\\*@ sleep' line"),
    (("*@ step 2000", "*@ step two"), "garbled mark"),
    (("*@ step 2000", "*@ step 9500"), "out of order"),
    (("*@ cycle 8000 read 0x5555", "*@ cycle 8000 write 0x5555"), "not a read"),
])
def test_garbled_marks(tmp_path, change, message):
    deck = tmp_path / "run.sp"
    deck.write_text(MARKS.read_text().replace(*change))
    with pytest.raises(MeasureError, match=message):
        wake.deck_marks(deck)


def test_missing_marks_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        wake.deck_marks(tmp_path / "run.sp")


# ------------------------------------------------------------------------------
# Deck composition and ngspice logs
# ------------------------------------------------------------------------------

def test_root_is_resolved_and_the_image_linked(tmp_path):
    image = tmp_path / "Root" / "build" / "cosim" / "logic.vvp"
    image.parent.mkdir(parents=True)
    image.write_text("image")
    text = '.model m d_cosim simulation="ivlng"\n+ sim_args=["$ROOT/build/cosim/logic.vvp"]\n'
    out = wake.resolve_root(text, tmp_path / "Root", tmp_path / "run")
    assert "$ROOT" not in out
    assert 'sim_args=["./cosim0.vvp"]' in out
    assert (tmp_path / "run" / "cosim0.vvp").resolve() == image.resolve()


def test_missing_cosim_image_fails(tmp_path):
    text = '+ sim_args=["$ROOT/build/cosim/absent.vvp"]\n'
    with pytest.raises(MeasureError, match="absent.vvp: no such file"):
        wake.resolve_root(text, tmp_path, tmp_path)


def test_compose_puts_settings_after_the_body(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    text = wake.compose(MARKS, "title", tmp_path, header, netlist, [("decap", "20p")])
    lines = text.splitlines()
    assert lines[0] == "title"
    assert lines[1:3] == [f'.include "{header}"', f'.include "{netlist}"']
    assert "Marks of a short wake-up run" not in text
    assert lines[-2:] == [".param decap=20p", ".end"]
    assert text.count(".end\n") == 1


def test_compose_of_a_missing_deck(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        wake.compose(tmp_path / "absent.sp", "title", tmp_path, tmp_path, tmp_path)


def test_log_errors():
    log = "\n".join([
        "Warning: redefinition of .subckt sky130_fd_sc_hd__buf_1, ignored",
        "Error: no such vector v(absent)",
        "Warning : IC on non-existent node xc0_0.q",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-06",
        "Note: Simulation executed from .control section",
    ])
    found = wake.log_errors(log)
    assert len(found) == 3
    assert not any("redefinition" in line for line in found)


def test_main_without_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert wake.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Generated bench
# ------------------------------------------------------------------------------

def test_bench_is_current():
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "gen_wake.py"), "--check"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr


def test_bench_marks_and_signals():
    deck = ROOT / "benches" / "wake.sp"
    step, readback, (sleep, word) = wake.deck_marks(deck)
    edges = [edge for edge, _, _ in readback]
    assert edges[0] - step == 33000
    assert np.all(np.diff(edges) == 1000)
    words = [data for _, _, data in readback]
    assert words == [0x5555, 0xAAAA]
    assert (sleep, word) == (edges[-1] + 1000, 0x5555)
    # every read flips every DOUT bit, so a read that does not happen shows
    assert all(a ^ b == 0xFFFF for a, b in zip(words, words[1:] + [word]))
    text = deck.read_text()
    assert text.splitlines()[0].startswith("Etaram wake-up")
    assert "generated by tools/gen_wake.py" in "\n".join(text.splitlines()[:6])
    saved = next(line for line in text.splitlines() if line.startswith("wrdata"))
    assert saved.split()[2:] == list(wake.SIGNALS.values())


def test_bench_samples_every_cell_but_the_replica_row():
    deck = ROOT / "benches" / "wake.sp"
    pattern = wake.start_pattern(deck)
    assert len(pattern) == 4 * 16 + 124
    assert (pattern["xc0_0"], pattern["xc0_1"], pattern["xc1_0"]) == (1, 0, 0)
    text = deck.read_text()
    assert "v(xcr_0.q)" in text
    _, readback, (sleep, _) = wake.deck_marks(deck)
    stop = float(next(line for line in text.splitlines()
                      if line.startswith("tran ")).split()[2].rstrip("n"))
    meas = [line.split() for line in text.splitlines() if line.startswith(".meas ")]
    found = {fields[2]: (fields[4], fields[5]) for fields in meas}
    assert len(found) == len(meas) == 4 * len(pattern)
    # after READY, before the first read; then after the switch-off, which
    # comes two edges after the sleep edge
    at = {1: f"at={readback[0][0] - 10:.0f}n", 2: f"at={stop - 10:.0f}n"}
    assert stop - 10 > sleep + 2000
    for cell in pattern:
        for node in ("q", "qb"):
            for sample in (1, 2):
                assert found[wake.sample_name(node, sample, cell)] == (f"v({cell}.{node})", at[sample])
    saved = " ".join(line for line in text.splitlines() if line.startswith("save "))
    assert all(f"v({cell}.q)" in saved and f"v({cell}.qb)" in saved for cell in pattern)
