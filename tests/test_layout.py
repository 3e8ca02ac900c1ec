# ==============================================================================
# test_layout.py                drawn core: pins, probes, grid and gate counts
# ==============================================================================

import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import draw_core  # noqa: E402

# real devices plus the dummies at the row ends
GATES = {
    "etaram_precharge": 16 + 2,
    "etaram_rbuf": 20 + 4,
    "etaram_vgnd": 4 * (32 + 2) + 3 * (8 + 2),
}


def ports(cell):
    text = (ROOT / "cells" / f"{cell}.spice").read_text().splitlines()
    fields, collecting = [], False
    for line in text:
        if line.lower().startswith(".subckt"):
            fields, collecting = line.split()[2:], True
        elif collecting and line.startswith("+"):
            fields += line[1:].split()
        elif collecting:
            break
    return set(fields)


def drawn(cell, folder):
    path = draw_core.write(draw_core.DRAWERS[cell](), folder)
    return gdstk.read_gds(str(path)).top_level()[0]


@pytest.mark.parametrize("cell", sorted(draw_core.DRAWERS))
def test_every_port_is_a_pin_on_metal(cell, tmp_path):
    top = drawn(cell, tmp_path)
    pins = {(label.layer, label.texttype): set() for label in top.get_labels()}
    for label in top.get_labels():
        pins[(label.layer, label.texttype)].add(label.text)
    metal = set()
    for layer in ("met1", "met2"):
        metal |= pins.get(draw_core.LABELS[layer], set())
    assert ports(cell) <= metal
    assert not metal - ports(cell) - draw_core.PROBED


def test_read_buffer_labels_its_probed_net(tmp_path):
    top = drawn("etaram_rbuf", tmp_path)
    assert "X" in {label.text for label in top.get_labels()}


@pytest.mark.parametrize("cell", sorted(draw_core.DRAWERS))
def test_gate_count_includes_dummies(cell, tmp_path):
    top = drawn(cell, tmp_path)
    poly = top.get_polygons(layer=66, datatype=20)
    diff = top.get_polygons(layer=65, datatype=20)
    gates = gdstk.boolean(poly, diff, "and", layer=1)
    assert len(gates) == GATES[cell]


@pytest.mark.parametrize("cell", sorted(draw_core.DRAWERS))
def test_shapes_on_the_manufacturing_grid(cell, tmp_path):
    top = drawn(cell, tmp_path)
    for polygon in top.get_polygons():
        for x, y in polygon.points:
            assert abs(x / draw_core.GRID - round(x / draw_core.GRID)) < 1e-6
            assert abs(y / draw_core.GRID - round(y / draw_core.GRID)) < 1e-6


def test_unknown_cell_is_refused():
    with pytest.raises(SystemExit):
        draw_core.main(["--out", "/nonexistent/never", "etaram_nothing"])
