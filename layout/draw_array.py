#!/usr/bin/env python3
# ==============================================================================
# draw_array.py                bit cell tile and the array of tiles
# ==============================================================================
"""Draws the 10T bit cell as a tile that abuts itself mirrored both ways, and
places it as the array, or as a smaller block, by GDS references.

    python3 layout/draw_array.py                          etaram_cell, etaram_array
    python3 layout/draw_array.py --rows 4 --columns 4     a block, etaram_tiles
    python3 layout/draw_array.py --png doc                also the pictures
"""

import argparse
import math
import sys
import tempfile
from pathlib import Path

import gdstk

from draw_core import CUT, IMPLANT, LABELS, LAYERS, LVT, PINS, WELL, Block, picture, snap

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Storage pair
# ------------------------------------------------------------------------------

MN_W, MN_L = 0.84, 0.5     # MN1, MN2
MP_W, MP_L = 0.42, 0.25    # MP1, MP2

# ------------------------------------------------------------------------------
# Other devices and rules
# ------------------------------------------------------------------------------

MA_W, MA_L = 0.42, 0.15    # MA1, MA2 on WWL
RD_W, RD_L = 0.42, 0.15    # M7, M9 on RWL
M8_W, M8_L = 1.68, 0.5
M10_W, M10_L = 0.42, 0.35

ROWS, COLUMNS = 128, 16
HALF = CUT / 2
GAP = 0.055                # contact to gate
SHARED = HALF + GAP        # gate edge to a row edge through a shared contact
ENCLOSE = 0.06             # diffusion past a contact, across the strip's end
DIFF_SPACE = 0.27
ENDCAP = 0.13
POLY_SPACE = 0.21
FIELD = 0.075              # field poly to diffusion
PC_DIFF = 0.19             # poly contact to n diffusion
PC_PDIFF = 0.235           # poly contact to p diffusion
PAD_LONG, PAD_SHORT = 0.165, 0.135   # poly around a poly contact, half sizes
NDIFF_WELL = 0.34
LVT_FET = 0.36             # lvt gate to a standard gate
TAP_GATE = 0.30            # butted tap to the gate
TAP_LENGTH = 0.29
EDGE = ENDCAP + POLY_SPACE / 2     # diffusion to a column edge
LI_PAD = 0.175             # half length of li over a lone contact
RAIL = 0.13                # half width of rails and of met1 lines with vias
TRACK = 0.085              # half width of the met2 wordlines
LINE = 0.115               # half width of met1 lines with contacts only
VIA_LONG, VIA_SHORT = 0.16, 0.13
MCON_PAD = 0.145
CORNER_TAP = 0.21          # half width of the substrate tap on the top left corner
READ_TAP = 0.21


class Tile(Block):
    """The bit cell. Shapes that cross an edge are symmetric about it."""

    def contact(self, x, y, width=None, cuts=1, pitch=0.34):
        """Licons in a row across x with li over them, li longer than the row."""
        span = (cuts - 1) * pitch
        for index in range(cuts):
            self.centred("licon", x - span / 2 + index * pitch, y, CUT, CUT)
        half = span / 2 + LI_PAD if width is None else width / 2
        self.rect("li", x - half, y - HALF, x + half, y + HALF)

    def cuts_across(self, width):
        return int((width - 2 * ENCLOSE - CUT) / 0.34 + 1e-6) + 1

    def strip_contact(self, x0, x1, y):
        """Contacts across a diffusion strip from x0 to x1."""
        self.contact((x0 + x1) / 2, y, cuts=self.cuts_across(x1 - x0))

    def poly_contact(self, x, y):
        """Poly pad, licon and li, long across x. npc is drawn per group."""
        self.centred("licon", x, y, CUT, CUT)
        self.rect("poly", x - PAD_LONG, y - PAD_SHORT, x + PAD_LONG, y + PAD_SHORT)
        self.rect("li", x - LI_PAD, y - HALF, x + LI_PAD, y + HALF)

    def mcon(self, x, y):
        self.centred("mcon", x, y, CUT, CUT)
        self.centred("met1", x, y, 2 * LINE, 2 * MCON_PAD)

    def via(self, x, y):
        """Via with met1 long along y and met2 long along x."""
        self.centred("via", x, y, 0.15, 0.15)
        self.centred("met1", x, y, 2 * VIA_SHORT, 2 * VIA_LONG)
        self.centred("met2", x, y, 2 * VIA_LONG, 2 * VIA_SHORT)


# ------------------------------------------------------------------------------
# Tile
# ------------------------------------------------------------------------------
# Columns of the tile, left to right: the write strip MA1 over MN1, the n-well
# with MP1, MP2 and M10 over MP2, the lvt read strip M7, M9, M8 with M8 on the
# Q line, and the write strip MA2 over MN2. VSS and the nfet sources are on
# the bottom edge, VDD and the bitline contacts on the top edge. MP1's drain is
# under its gate and MP2's over it, so the two cross-coupling contacts stack
# between them.

def tile_plan():
    """Edges and levels of the tile, in um, from the device sizes."""
    p = {}

    # levels
    p["gate0"] = SHARED
    p["mn_top"] = p["gate0"] + MN_L
    p["mn_drain"] = p["mn_top"] + SHARED
    p["mp2_top"] = p["gate0"] + MP_L
    p["mp2_drain"] = p["mp2_top"] + SHARED
    p["mp1_drain"] = DIFF_SPACE / 2 + 0.04 + HALF
    p["mp1_gate0"] = p["mp1_drain"] + SHARED
    p["mp1_top"] = p["mp1_gate0"] + MP_L
    p["mp1_source"] = p["mp1_top"] + SHARED
    p["tap0"] = p["mp1_top"] + TAP_GATE
    p["tap_contact"] = max(p["tap0"] + ENCLOSE, p["mp1_source"] + HALF + CUT) + HALF
    p["tap1"] = max(p["tap0"] + TAP_LENGTH, p["tap_contact"] + HALF + 0.04)
    p["q_pad"] = p["mp1_drain"]
    p["qb_pad"] = p["q_pad"] + 2 * PAD_SHORT + POLY_SPACE
    p["m10_diff0"] = max(p["mp2_drain"] + HALF + ENCLOSE + DIFF_SPACE,
                         p["qb_pad"] + HALF + 0.17 - ENCLOSE)

    # the read strip and M10 set the height, both top-aligned on the edge
    m8_top = p["gate0"] + M8_L
    read = m8_top + 0.25 + FIELD + RD_L + 2 * SHARED + RD_L + SHARED
    m10 = p["m10_diff0"] + ENCLOSE + CUT + GAP + M10_L + SHARED
    p["height"] = height = snap(max(read, m10))
    p["m7_0"] = height - SHARED - RD_L
    p["a_contact"] = p["m7_0"] - SHARED
    p["m9_0"] = p["a_contact"] - SHARED - RD_L
    p["m8_top"] = m8_top
    p["wide_top"] = p["m9_0"] - FIELD
    p["m10_0"] = height - SHARED - M10_L
    p["m10_a"] = p["m10_0"] - SHARED
    p["wwl0"] = height - SHARED - MA_L

    # columns; the corner tap needs MA1 clear of it
    p["l0"] = max(EDGE, CORNER_TAP + DIFF_SPACE - MN_W + MA_W)
    p["l1"] = p["l0"] + MN_W
    p["well0"] = p["l1"] + NDIFF_WELL
    p["p1"] = p["well0"] + WELL
    p["jog1"] = p["p1"] + MP_W + FIELD + 0.15
    p["pads"] = p["jog1"] + POLY_SPACE + PAD_LONG
    p["p2"] = p["pads"] + HALF + PC_PDIFF
    p["well1"] = p["p2"] + max(MP_W, M10_W) + WELL
    p["r0"] = p["well1"] + NDIFF_WELL
    p["r1"] = p["r0"] + M8_W
    p["n0"] = p["r1"] + LVT_FET
    p["n1"] = p["n0"] + MN_W
    p["width"] = snap(p["n1"] + EDGE)

    # met1 lines and met2 tracks
    p["wbl"] = p["l1"] - MA_W / 2
    p["wwl_left"] = p["l1"] + PC_DIFF + HALF
    p["vddp"] = p["p2"] + M10_W / 2
    p["rbl"] = p["r0"] + RD_W / 2
    p["vdd"] = snap((p["vddp"] + LINE + p["rbl"] - LINE) / 2 - 0.06)
    p["rwl_pc"] = p["r0"] + RD_W + ENDCAP + POLY_SPACE + PAD_LONG
    p["wwl_right"] = p["n1"] - MA_W - PC_DIFF - HALF
    p["wblb"] = p["n1"] - MA_W / 2
    p["read_tap"] = (p["rwl_pc"] + p["wwl_right"]) / 2
    p["wwl_track"] = snap(height / 3)
    p["rwl_track"] = snap(2 * height / 3)
    return {key: snap(value) for key, value in p.items()}


def draw_cell():
    p = tile_plan()
    t = Tile("etaram_cell")
    h, w = p["height"], p["width"]
    g0 = p["gate0"]

    # write strips: MA over MN, MA on the outer side
    for x0, x1, ma0, ma1 in ((p["l0"], p["l1"], p["l1"] - MA_W, p["l1"]),
                             (p["n0"], p["n1"], p["n1"] - MA_W, p["n1"])):
        t.rect("diff", x0, -SHARED, x1, p["mn_drain"] + HALF + 0.04)
        t.rect("diff", ma0, p["mn_top"], ma1, h + SHARED)
        t.rect("poly", x0 - ENDCAP, g0, x1 + ENDCAP, p["mn_top"])
        t.rect("poly", ma0 - ENDCAP, p["wwl0"], ma1 + ENDCAP, h - SHARED)
        t.strip_contact(x0, x1, 0)
        t.strip_contact(x0, x1, p["mn_drain"])
        t.centred("licon", (ma0 + ma1) / 2, h, CUT, CUT)
        t.centred("li", (ma0 + ma1) / 2, h, CUT, 2 * LI_PAD)

    # read strip, lvt: M8 wide at the foot, M9 and M7 narrow on the well side
    r0, r1 = p["r0"], p["r1"]
    t.rect("diff", r0, -SHARED, r1, p["wide_top"])
    t.rect("diff", r0, p["m8_top"], r0 + RD_W, h + SHARED)
    t.rect("poly", r0 - ENDCAP, g0, r1 + ENDCAP, p["m8_top"])
    t.rect("poly", r0 - ENDCAP, p["m9_0"], r0 + RD_W + ENDCAP, p["m9_0"] + RD_L)
    t.rect("poly", r0 - ENDCAP, p["m7_0"], r0 + RD_W + ENDCAP, p["m7_0"] + RD_L)
    t.strip_contact(r0, r1, 0)
    t.contact(p["rbl"], p["a_contact"])
    t.contact(p["rbl"], h)

    # MP1, drain under the gate, VDD source and a butted n-tap over it
    p1 = p["p1"]
    mp1_x = p1 + MP_W / 2
    t.rect("diff", p1, DIFF_SPACE / 2, p1 + MP_W, p["tap0"])
    t.rect("tap", p1, p["tap0"], p1 + MP_W, p["tap1"])
    t.rect("poly", p1 - ENDCAP, p["mp1_gate0"], p1 + MP_W + ENDCAP, p["mp1_top"])
    t.contact(mp1_x, p["mp1_drain"], width=CUT)
    t.contact(mp1_x, p["mp1_source"], width=CUT)
    t.centred("licon", mp1_x, p["tap_contact"], CUT, CUT)

    # MP2, VDD source on the bottom edge; M10 over it, VDDP on the top edge
    p2 = p["p2"]
    mp2_x = p2 + MP_W / 2
    m10_x = p["vddp"]
    t.rect("diff", p2, -SHARED, p2 + MP_W, p["mp2_drain"] + HALF + ENCLOSE)
    t.rect("poly", p2 - ENDCAP, g0, p2 + MP_W + ENDCAP, p["mp2_top"])
    t.contact(mp2_x, 0, width=CUT)
    t.contact(mp2_x, p["mp2_drain"], width=CUT)
    t.rect("diff", p2, p["m10_diff0"], p2 + M10_W, h + SHARED)
    t.rect("poly", p2 - ENDCAP, p["m10_0"], p["r0"] - FIELD, h - SHARED)
    t.contact(m10_x, p["m10_a"])
    t.contact(m10_x, h)

    # QB line: MN1 to MP1, then a jog up to its pad over the Q pad
    t.rect("poly", p["l1"] + FIELD, g0, p1 - FIELD, max(p["mn_top"], p["mp1_top"]))
    jog0, jog1, pads = p1 + MP_W + FIELD, p["jog1"], p["pads"]
    t.rect("poly", p1 + MP_W, p["mp1_gate0"], jog1, p["mp1_top"])
    t.rect("poly", jog0, p["mp1_gate0"], jog1, p["qb_pad"] + PAD_SHORT)
    t.rect("poly", jog0, p["qb_pad"] - PAD_SHORT, pads, p["qb_pad"] + PAD_SHORT)
    t.poly_contact(pads, p["qb_pad"])

    # Q line: its pad, MP2, M8 and MN2
    t.poly_contact(pads, p["q_pad"])
    t.rect("poly", pads, g0, p2, p["mp2_top"])
    t.rect("poly", p2 + MP_W + FIELD, g0, r0 - ENDCAP, p["m8_top"])
    t.rect("poly", r1, g0, p["n0"] - FIELD, p["m8_top"])
    t.rect("npc", pads - PAD_LONG - 0.02, 0, pads + PAD_LONG + 0.02, p["qb_pad"] + HALF + 0.1)

    # RWL: M10, a bar down the read strip's side to M9, and the pad past M7
    bar1 = r0 - FIELD
    t.rect("poly", bar1 - 0.15, p["m9_0"], bar1, h - SHARED)
    rwl_pc = p["rwl_pc"]
    t.rect("poly", r0 + RD_W, p["m7_0"], rwl_pc, h - SHARED)
    t.poly_contact(rwl_pc, p["m7_0"] + RD_L / 2 - 0.04)

    # WWL pads beside MA1 and MA2. The pads sit 0.04 um low, so that they
    # clear the mirrored row's by the 0.21 um poly spacing.
    wwl_y = p["wwl0"] + MA_L / 2 - 0.04
    t.rect("poly", p["l1"], p["wwl0"], p["wwl_left"], h - SHARED)
    t.poly_contact(p["wwl_left"], wwl_y)
    t.rect("poly", p["wwl_right"], p["wwl0"], p["n1"] - MA_W, h - SHARED)
    t.poly_contact(p["wwl_right"], wwl_y)
    for x in (p["wwl_left"], rwl_pc, p["wwl_right"]):
        t.rect("npc", x - HALF - 0.1, wwl_y - HALF - 0.1, x + HALF + 0.1, h)

    # Q node: MN1 drain, MP1 drain, Q pad
    q_x0 = p1 - 0.295
    t.rect("li", p["l0"], p["mn_drain"] - HALF, q_x0 + CUT, p["mn_drain"] + HALF)
    t.rect("li", q_x0, p["q_pad"] - HALF, q_x0 + CUT, p["mn_drain"] + HALF)
    t.rect("li", q_x0, p["q_pad"] - HALF, pads + LI_PAD, p["q_pad"] + HALF)
    t.label("li", "Q", (p1 + MP_W + pads) / 2, p["q_pad"])

    # QB node: QB pad, MP2 drain, across the read strip to MN2 drain
    qb_y = p["qb_pad"]
    n_mid = (p["n0"] + p["n1"]) / 2
    t.rect("li", pads - LI_PAD, qb_y - HALF, n_mid + 0.335, qb_y + HALF)
    t.rect("li", mp2_x - HALF, p["mp2_drain"] - HALF - 0.08, mp2_x + HALF, qb_y + HALF)
    t.rect("li", n_mid - 0.335, min(p["mn_drain"], qb_y) - HALF, n_mid + 0.335,
           max(p["mn_drain"], qb_y) + HALF)
    t.label("li", "QB", (r0 + r1) / 2, qb_y)

    # A node: M10 drain to the read strip's middle contact
    t.rect("li", m10_x - LI_PAD, p["m10_a"] - HALF, p["rbl"] + LI_PAD, p["a_contact"] + HALF)

    # VDD: MP1 source and tap up to the top edge, MP2 source along the bottom
    t.rect("li", mp1_x - HALF, p["mp1_source"] - HALF - 0.08, mp1_x + HALF, h + HALF)
    t.mcon(mp1_x, h)
    t.via(mp1_x, h)
    t.rect("li", mp2_x - LI_PAD, -HALF, p["vdd"] + HALF, HALF)
    t.mcon(p["vdd"], 0)
    t.rect("met1", p["vdd"] - RAIL, 0, p["vdd"] + RAIL, h)
    t.via(p["vdd"], h)
    t.rect("met2", 0, h - RAIL, w, h + RAIL)
    t.pin("met2", "VDD", 0, h - RAIL, w, h + RAIL)

    # VSS: nfet sources, lines on the left edge and the read side, the rail
    t.rect("li", -HALF, -HALF, p["l0"] + 0.1, HALF)
    t.rect("li", p["r0"], -HALF, p["n1"] - 0.1, HALF)
    t.rect("met1", -RAIL, 0, RAIL, h)
    t.mcon(0, 0)
    t.via(0, 0)
    for x in (p["read_tap"], snap(p["wblb"] - LINE - 0.14 - VIA_SHORT - 0.05)):
        t.mcon(x, 0)
        t.via(x, 0)

    # The n-well columns run the array's height, and latch-up reach may not
    # cross them, so the read side gets a substrate tap of its own.
    for x, half in ((0, CORNER_TAP), (p["read_tap"], READ_TAP)):
        t.rect("tap", x - half, h - CORNER_TAP, x + half, h + CORNER_TAP)
        t.centred("licon", x, h, CUT, CUT)
        t.rect("li", x - LI_PAD, h - HALF, x + LI_PAD, h + HALF)
        t.mcon(x, h)
    t.rect("met1", p["read_tap"] - RAIL, 0, p["read_tap"] + RAIL, h)
    t.rect("met2", 0, -RAIL, w, RAIL)
    t.pin("met2", "VSS", 0, -RAIL, w, RAIL)

    # bitlines and VDDP
    for name, x in (("WBL", p["wbl"]), ("VDDP", m10_x), ("RBL", p["rbl"]),
                    ("WBLB", p["wblb"])):
        t.mcon(x, h)
        t.rect("met1", x - LINE, 0, x + LINE, h)
        t.pin("met1", name, x - LINE, 0.2 * h, x + LINE, 0.2 * h + 0.3)

    # wordlines: each pad down met1 to its track
    for x, track in ((p["wwl_left"], p["wwl_track"]), (rwl_pc, p["rwl_track"]),
                     (p["wwl_right"], p["wwl_track"])):
        t.mcon(x, wwl_y)
        t.rect("met1", x - RAIL, track, x + RAIL, wwl_y)
        t.via(x, track)
    for name in ("WWL", "RWL"):
        track = p[f"{name.lower()}_track"]
        t.rect("met2", 0, track - TRACK, w, track + TRACK)
        t.pin("met2", name, 0.05 * w, track - TRACK, 0.05 * w + 0.4, track + TRACK)

    # wells, implants and threshold
    t.rect("nwell", p["well0"], -SHARED - WELL, p["well1"], h + SHARED + WELL)
    edge = 0.3
    island = p1 + MP_W + IMPLANT
    corner = CORNER_TAP + IMPLANT
    t.rect("nsdm", 0, -edge, p["p1"] - IMPLANT, h - corner)
    t.rect("nsdm", corner, h - corner, p["p1"] - IMPLANT, h + edge)
    t.rect("nsdm", p["p1"] - IMPLANT, p["tap0"], island, h + edge)
    t.rect("psdm", p["p1"] - IMPLANT, -edge, p["well1"], p["tap0"])
    t.rect("psdm", island, p["tap0"], p["well1"], h + edge)
    read_tap = p["read_tap"]
    t.rect("nsdm", p["well1"], -edge, w, h - corner)
    t.rect("nsdm", p["well1"], h - corner, read_tap - READ_TAP - IMPLANT, h + edge)
    t.rect("nsdm", read_tap + READ_TAP + IMPLANT, h - corner, w, h + edge)
    t.rect("psdm", read_tap - READ_TAP - IMPLANT, h - corner, read_tap + READ_TAP + IMPLANT,
           h + corner)
    t.rect("psdm", -corner, h - corner, corner, h + corner)
    t.rect("lvtn", r0 - LVT, -edge, r1 + LVT, h + edge)
    t.rect("lvtn", p2 - LVT, p["m10_0"] - LVT, r0 - LVT, h + edge)
    return t, p


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------
# Odd columns are mirrored about their left edge and odd rows about their
# bottom edge, so that neighbours share rails, taps and bitline contacts.

STRAP = 0.6                # VDDP strap over the top row, centre above its edge


def placement(row, column, p):
    """(origin, rotation, x_reflection) of the tile at row and column."""
    w, h = p["width"], p["height"]
    flip_x, flip_y = column % 2 == 1, row % 2 == 1
    origin = ((column + flip_x) * w, (row + flip_y) * h)
    if flip_x and flip_y:
        return origin, math.pi, False
    if flip_x:
        return origin, math.pi, True
    return origin, 0, flip_y


def tile_x(column, x, p):
    """Array x of tile coordinate x in the given column."""
    w = p["width"]
    return (column + 1) * w - x if column % 2 else column * w + x


def tile_y(row, y, p):
    h = p["height"]
    return (row + 1) * h - y if row % 2 else row * h + y


def port_pin(cell, layer, text, x, y, half_x, half_y):
    number, kind = PINS[layer]
    box = ((snap(x - half_x), snap(y - half_y)), (snap(x + half_x), snap(y + half_y)))
    cell.add(gdstk.rectangle(*box, layer=number, datatype=kind))
    number, kind = LABELS[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))


def draw_block(tile, p, rows, columns, name, replica=False):
    """Rows 0 to rows - 1, and with replica a last row whose lines end in R."""
    block = gdstk.Cell(name)
    total = rows + replica
    for row in range(total):
        for column in range(columns):
            origin, rotation, reflect = placement(row, column, p)
            block.add(gdstk.Reference(tile, origin, rotation=rotation, x_reflection=reflect))

    # wordline pins at the left end, bitline pins in row 0
    x_left = p["width"] * 0.05 + 0.2
    for row in range(total):
        suffix = "R" if replica and row == rows else str(row)
        for line in ("WWL", "RWL"):
            y = tile_y(row, p[f"{line.lower()}_track"], p)
            port_pin(block, "met2", f"{line}{suffix}", x_left, y, 0.2, TRACK)
    for column in range(columns):
        for line in ("WBL", "WBLB", "RBL"):
            x = tile_x(column, p[line.lower()], p)
            port_pin(block, "met1", f"{line}{column}", x, 0.2 * p["height"] + 0.15, LINE, 0.15)
    port_pin(block, "met2", "VSS", x_left, 0, 0.2, RAIL)
    port_pin(block, "met2", "VDD", x_left, p["height"], 0.2, RAIL)

    # VDDP strap joining the columns' lines over the top row
    top = total * p["height"]
    strap_y = snap(top + STRAP)
    xs = [tile_x(column, p["vddp"], p) for column in range(columns)]
    for x in xs:
        block.add(gdstk.rectangle((snap(x - LINE), top), (snap(x + LINE), snap(strap_y + VIA_LONG)),
                                  layer=LAYERS["met1"][0], datatype=LAYERS["met1"][1]))
        block.add(gdstk.rectangle((snap(x - 0.075), snap(strap_y - 0.075)),
                                  (snap(x + 0.075), snap(strap_y + 0.075)),
                                  layer=LAYERS["via"][0], datatype=LAYERS["via"][1]))
        block.add(gdstk.rectangle((snap(x - VIA_SHORT), snap(strap_y - VIA_LONG)),
                                  (snap(x + VIA_SHORT), snap(strap_y + VIA_LONG)),
                                  layer=LAYERS["met1"][0], datatype=LAYERS["met1"][1]))
    x0, x1 = snap(min(xs) - VIA_LONG), snap(max(xs) + VIA_LONG)
    block.add(gdstk.rectangle((x0, snap(strap_y - RAIL)), (x1, snap(strap_y + RAIL)),
                              layer=LAYERS["met2"][0], datatype=LAYERS["met2"][1]))
    port_pin(block, "met2", "VDDP", (x0 + x1) / 2, strap_y, 0.2, RAIL)
    return block


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def write(cells, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in cells:
        library.add(cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return path


def count(what, most):
    def parse(text):
        try:
            value = int(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"'{text}' is not a whole number of {what}") from None
        if not 1 <= value <= most:
            raise argparse.ArgumentTypeError(f"{value} {what}: a block holds 1 to {most}")
        return value
    return parse


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"))
    parser.add_argument("--rows", type=count("rows", ROWS), help="draw a block of this many plain rows")
    parser.add_argument("--columns", type=count("columns", COLUMNS), help=f"of the block (default {COLUMNS})")
    parser.add_argument("--name", help="top cell of the block (default etaram_tiles)")
    parser.add_argument("--png", help="folder for the pictures")
    args = parser.parse_args(argv)
    if args.rows is None and (args.columns or args.name):
        parser.error("--columns and --name describe a block, which needs --rows")
    folder = Path(args.out)

    tile, plan = draw_cell()
    width, height = plan["width"], plan["height"]
    path = write([tile.cell], folder / "etaram_cell.gds")
    print(f"etaram_cell: {width:.3f} x {height:.3f} um, {width * height:.2f} um2, {path}")

    if args.rows:
        name, columns = args.name or "etaram_tiles", args.columns or COLUMNS
        block = draw_block(tile.cell, plan, args.rows, columns, name)
        path = write([tile.cell, block], folder / f"{name}.gds")
        print(f"{name}: {args.rows} x {columns} tiles, {path}")
    else:
        block = draw_block(tile.cell, plan, ROWS, COLUMNS, "etaram_array", replica=True)
        path = write([tile.cell, block], folder / "etaram_array.gds")
        print(f"etaram_array: {ROWS + 1} x {COLUMNS} tiles, "
              f"{COLUMNS * width:.2f} x {(ROWS + 1) * height:.2f} um, {path}")

    if args.png:
        print(f"  picture {picture(folder / 'etaram_cell.gds', args.png)}")
        corner = draw_block(tile.cell, plan, 3, 3, "etaram_array_corner")
        with tempfile.TemporaryDirectory() as scratch:
            path = write([tile.cell, corner], Path(scratch) / "corner.gds")
            print(f"  picture {picture(path, args.png)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
