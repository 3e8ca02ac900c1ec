# ==============================================================================
# test_draw_array.py           bit cell tile, array placement and block pins
# ==============================================================================

import math
import re
import sys
from collections import Counter
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import draw_array  # noqa: E402
import draw_core  # noqa: E402

GRID = draw_core.GRID


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def schematic_gates():
    """Sorted (W, L) of the devices in cells/etaram_cell.spice."""
    text = (ROOT / "cells" / "etaram_cell.spice").read_text()
    return sorted((float(w), float(l)) for w, l in re.findall(r"W=([\d.]+) L=([\d.]+)", text))


def drawn_gates(cell):
    """Sorted (W, L) of every poly over diffusion, gates running along x."""
    number, kind = draw_core.LAYERS["poly"]
    poly = cell.get_polygons(layer=number, datatype=kind)
    number, kind = draw_core.LAYERS["diff"]
    diff = cell.get_polygons(layer=number, datatype=kind)
    sizes = []
    for gate in gdstk.boolean(poly, diff, "and"):
        (x0, y0), (x1, y1) = gate.bounding_box()
        sizes.append((round(x1 - x0, 3), round(y1 - y0, 3)))
    return sorted(sizes)


@pytest.fixture(scope="module")
def tile():
    return draw_array.draw_cell()


def test_tile_size_is_on_the_grid(tile):
    _, plan = tile
    assert on_grid(plan["width"]) and on_grid(plan["height"])
    for polygon in tile[0].cell.get_polygons():
        assert all(on_grid(x) and on_grid(y) for x, y in polygon.points)


def test_tile_has_the_schematic_devices(tile):
    assert drawn_gates(tile[0].cell) == schematic_gates()


def test_small_storage_pair_still_draws_ten_gates(monkeypatch):
    for name in ("MN_W", "MP_W"):
        monkeypatch.setattr(draw_array, name, 0.42)
    for name in ("MN_L", "MP_L"):
        monkeypatch.setattr(draw_array, name, 0.15)
    block, _ = draw_array.draw_cell()
    gates = drawn_gates(block.cell)
    assert len(gates) == 10
    assert gates.count((0.42, 0.15)) == 8


def test_tile_ports_and_storage_labels(tile):
    labels = Counter((label.text, (label.layer, label.texttype)) for label in tile[0].cell.get_labels())
    metal = {draw_core.LABELS["met1"], draw_core.LABELS["met2"]}
    ports = {text for text, layer in labels if layer in metal}
    assert ports == {"WWL", "RWL", "WBL", "WBLB", "RBL", "VDD", "VDDP", "VSS"}
    assert labels[("Q", draw_core.LABELS["li"])] == 1
    assert labels[("QB", draw_core.LABELS["li"])] == 1


@pytest.mark.parametrize("edge", ["left", "right", "bottom", "top"])
def test_shapes_across_an_edge_are_symmetric(tile, edge):
    block, plan = tile
    vertical = edge in ("left", "right")
    at = {"left": 0, "right": plan["width"], "bottom": 0, "top": plan["height"]}[edge]
    outward = 1 if edge in ("right", "top") else -1
    for polygon in block.cell.get_polygons():
        values = [x if vertical else y for x, y in polygon.points]
        reach = max((value - at) * outward for value in values)
        if reach <= 1e-9 or min((value - at) * outward for value in values) >= -1e-9:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        band = (gdstk.rectangle((at - reach, y0 - 1), (at + reach, y1 + 1)) if vertical
                else gdstk.rectangle((x0 - 1, at - reach), (x1 + 1, at + reach)))
        part = gdstk.boolean(polygon, band, "and")
        mirrored = [piece.copy().mirror((at, 0), (at, 1)) if vertical
                    else piece.copy().mirror((0, at), (1, at)) for piece in part]
        assert not gdstk.boolean(part, mirrored, "xor", precision=1e-4), (edge, polygon.layer)


def test_array_places_every_tile_mirrored(tile):
    block, plan = tile
    array = draw_array.draw_block(block.cell, plan, 128, 16, "etaram_array", replica=True)
    assert len(array.references) == 129 * 16
    seen = set()
    for reference in array.references:
        x, y = reference.origin
        flip_x = reference.rotation != 0
        flip_y = reference.x_reflection != (reference.rotation != 0)
        column = round(x / plan["width"]) - flip_x
        row = round(y / plan["height"]) - flip_y
        assert (flip_x, flip_y) == (column % 2 == 1, row % 2 == 1)
        assert reference.rotation in (0, math.pi)
        seen.add((row, column))
    assert seen == {(row, column) for row in range(129) for column in range(16)}


def test_block_labels_every_port_once(tile, tmp_path):
    block, plan = tile
    cell = draw_array.draw_block(block.cell, plan, 4, 4, "etaram_tiles")
    metal = {draw_core.LABELS["met1"], draw_core.LABELS["met2"]}
    texts = Counter(label.text for label in cell.get_labels(depth=0)
                    if (label.layer, label.texttype) in metal)
    wanted = ({f"{line}{row}" for line in ("RWL", "WWL") for row in range(4)}
              | {f"{line}{column}" for line in ("WBL", "WBLB", "RBL") for column in range(4)}
              | {"VDD", "VDDP", "VSS"})
    assert set(texts) == wanted
    assert set(texts.values()) == {1}


def test_array_names_the_replica_row(tile):
    block, plan = tile
    array = draw_array.draw_block(block.cell, plan, 128, 16, "etaram_array", replica=True)
    texts = {label.text for label in array.get_labels(depth=0)}
    assert {"RWLR", "WWLR", "RWL127", "WBLB15"} <= texts
    assert "RWL128" not in texts


@pytest.mark.parametrize("rows", ["0", "-2", "129", "four"])
def test_wrong_row_count_is_refused(rows, tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        draw_array.main(["--out", str(tmp_path), "--rows", rows])
    assert stop.value.code == 2
    assert "--rows" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_block_options_need_rows(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        draw_array.main(["--out", str(tmp_path), "--columns", "4"])
    assert stop.value.code == 2
    assert "needs --rows" in capsys.readouterr().err
