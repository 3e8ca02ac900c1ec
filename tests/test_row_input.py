# ==============================================================================
# test_row_input.py         row-driver input loads of the reduced decks
# ==============================================================================

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import gen_netlists  # noqa: E402
from measure import simulate  # noqa: E402

DECK = ROOT / "tests" / "cases" / "row_input.sp"


def test_row_driver_inputs_match_the_loads_of_the_reduced_decks(tmp_path):
    """The loads that stand in for the row drivers a deck leaves out are the
    pins' capacitance in ngspice at tt, within 3%."""
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert kit.is_file(), f"{kit}: no such file"
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib {kit} tt\n.temp 27\n.param vdd=0.6 vddh=1.8\n")
    deck = simulate.compose(DECK, tmp_path / "run", header, ROOT / "cells" / "etaram_rowdrv.spice")
    log = simulate.run(deck, [])
    figures = simulate.measures(log, ["select_ff", "enable_ff"])
    assert figures["select_ff"] == pytest.approx(gen_netlists.SELECT_INPUT_FF, rel=0.03)
    assert figures["enable_ff"] == pytest.approx(gen_netlists.ENABLE_INPUT_FF, rel=0.03)


def test_every_line_of_a_reduced_deck_carries_its_wire():
    lines = gen_netlists.row_drivers([0])
    loads = {line.split()[1]: float(line.split()[3].removesuffix("f"))
             for line in lines if line.startswith("CL")}
    assert len(loads) == 4 + 4 + 8 + 2
    # PA0 has row 0 and the shared idle driver real, 30 of its 32 left out
    assert loads["PA0"] == pytest.approx(30 * gen_netlists.SELECT_INPUT_FF + gen_netlists.LINE_WIRE_FF)
    assert loads["PA1"] == pytest.approx(32 * gen_netlists.SELECT_INPUT_FF + gen_netlists.LINE_WIRE_FF)
    assert loads["RWLEN"] == pytest.approx(126 * gen_netlists.ENABLE_INPUT_FF + gen_netlists.LINE_WIRE_FF)
