# ==============================================================================
# test_logic.py             logic bench command and its case file
# ==============================================================================

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import logic  # noqa: E402
from measure.wave import MeasureError  # noqa: E402


def test_figures_are_read_once_each():
    text = "* pass x: expected 1, got 1\nchecks = 12\nfailures = 0\n"
    assert logic.figures(text, ["checks", "failures"]) == {"checks": 12, "failures": 0}


def test_a_missing_or_doubled_figure_fails():
    with pytest.raises(MeasureError, match="no failures"):
        logic.figures("checks = 3\n", ["checks", "failures"])
    with pytest.raises(MeasureError, match="twice"):
        logic.figures("failures = 0\nfailures = 2\n", ["failures"])
    with pytest.raises(MeasureError, match="no failures"):
        logic.figures("failures = two\n", ["failures"])


def test_the_corner_must_be_named():
    assert logic.corner_line("x\n* model parameters of corner tt\n") == "tt"
    with pytest.raises(MeasureError, match="which corner"):
        logic.corner_line("failures = 0\n")


def test_case_file_codes_follow_the_rule():
    """Cross-check of the hand-written expectations against the project's
    rule, outside the bench, so that a typo in the case file shows here."""
    from measure.codes import choose_code
    rows = [line.split() for line in logic.CASES.read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    assert len(rows) >= 5
    for name, window_a, code_a, window_b, code_b, error in rows:
        for window, code in ((window_a, code_a), (window_b, code_b)):
            if window == "-":
                assert choose_code(0) == (int(code), True), name
            else:
                lo, hi = (int(part) for part in window.split("-"))
                assert choose_code(sum(1 << k for k in range(lo, hi + 1))) == (int(code), False), name
        assert int(error) == int("-" in (window_a, window_b)), name


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_garbled_case_file_stops_the_bench(tmp_path):
    if not logic.PARAMETERS.is_file():
        pytest.fail(f"{logic.PARAMETERS} is missing")
    cases = tmp_path / "cases.txt"
    cases.write_text("both_ends 0-2 1 5-9 6 0\n")
    image = logic.build("logic_bench", tmp_path)
    with pytest.raises(MeasureError, match="did not finish"):
        logic.run(image, [f"+model_params={logic.PARAMETERS}", f"+cases={cases}"])


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_garbled_parameter_file_stops_the_model(tmp_path):
    if not logic.PARAMETERS.is_file():
        pytest.fail(f"{logic.PARAMETERS} is missing")
    lines = logic.PARAMETERS.read_text().splitlines()
    image = logic.build("logic_bench", tmp_path)
    for change, label in ((lambda rows: rows[:-1], "short"),
                          (lambda rows: rows + [rows[-1]], "doubled"),
                          (lambda rows: [row.replace("t_clk_rwl ", "t_clk_rwl x") for row in rows], "garbled")):
        bad = tmp_path / f"{label}.txt"
        bad.write_text("\n".join(change(lines)) + "\n")
        with pytest.raises(MeasureError, match="did not finish"):
            logic.run(image, [f"+model_params={bad}", f"+cases={logic.CASES}"])
