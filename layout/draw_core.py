#!/usr/bin/env python3
# ==============================================================================
# draw_core.py                 drawn core: precharge, read buffer, VGND
# ==============================================================================
"""Draws the leaf blocks of the Etaram core in gdstk, and generates the
pictures doc/layout_{cell}.png from the same GDS.

    python3 layout/draw_core.py              write build/gds/{cell}.gds
    python3 layout/draw_core.py --png doc    also write doc/layout_{cell}.png
"""

import argparse
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

# ------------------------------------------------------------------------------
# SKY130 layers and rules
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16)}

CUT = 0.17             # licon and mcon
VIA = 0.15
CUT_PITCH = 0.34
END = 0.29             # end source or drain, contact 0.055 um from the gate
INNER = 0.30           # source or drain between two gates of one threshold
MIXED = 0.64           # between an lvt gate and a standard one (lvtn.3b)
ENDCAP = 0.13
IMPLANT = 0.125
WELL = 0.18
LVT = 0.18
TRACK = 0.23           # met1 track width


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Block:
    def __init__(self, name):
        self.name = name
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        number, kind = LAYERS[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))

    def centred(self, layer, x, y, width, height):
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, text, x, y):
        number, kind = LABELS[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))

    def pin(self, layer, text, x0, y0, x1, y1):
        number, kind = PINS[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))
        number, kind = LABELS[layer]
        self.cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                  layer=number, texttype=kind))

    # --------------------------------------------------------------------------
    # Contacts
    # --------------------------------------------------------------------------

    def diff_contacts(self, x, y, width, along):
        """Licons across a source or drain of the given width, with li over
        them. along is the direction of current, so the cuts run across it."""
        count = int((width - 2 * 0.06 - CUT) / CUT_PITCH + 1e-6) + 1
        span = (count - 1) * CUT_PITCH
        for index in range(count):
            offset = -span / 2 + index * CUT_PITCH
            if along == "x":
                self.centred("licon", x, y + offset, CUT, CUT)
            else:
                self.centred("licon", x + offset, y, CUT, CUT)
        if along == "x":
            self.centred("li", x, y, CUT, span + CUT + 0.16)
        else:
            self.centred("li", x, y, span + CUT + 0.16, CUT)

    def poly_contact(self, x, y, vertical=True):
        """Poly pad with its licon, npc and li. vertical puts the 0.08 um
        enclosures above and below the cut."""
        wide, tall = (0.27, 0.33) if vertical else (0.33, 0.27)
        self.centred("licon", x, y, CUT, CUT)
        self.centred("poly", x, y, wide, tall)
        self.centred("npc", x, y, wide + 0.2, tall + 0.2)
        self.centred("li", x, y, CUT if vertical else 0.33, 0.33 if vertical else CUT)

    def mcon(self, x, y, pad=True):
        self.centred("mcon", x, y, CUT, CUT)
        if pad:
            self.centred("met1", x, y, 0.29, 0.35)

    def via(self, x, y):
        self.centred("via", x, y, VIA, VIA)
        self.centred("met1", x, y, 0.32, 0.32)
        self.centred("met2", x, y, 0.32, 0.32)

    # --------------------------------------------------------------------------
    # Devices
    # --------------------------------------------------------------------------

    def strip(self, x, y, width, gates, along, regions=None):
        """A diffusion strip of series gates from (x, y), current along x or
        y. gates is a list of lengths; regions the source and drain lengths
        (default END at both ends, INNER between). Draws diffusion, poly and
        contacts; implants, wells and lvtn are drawn by the caller over whole
        rows. Returns the contact centres and the gate spans along the strip."""
        if regions is None:
            regions = [END] + [INNER] * (len(gates) - 1) + [END]
        centres, spans, position = [], [], 0.0
        for index, region in enumerate(regions):
            if index == 0:
                centres.append(END / 2)
            elif index == len(regions) - 1:
                centres.append(position + region - END / 2)
            else:
                centres.append(position + region / 2)
            position += region
            if index < len(gates):
                spans.append((position, position + gates[index]))
                position += gates[index]
        length = position

        def box(layer, u0, v0, u1, v1):
            if along == "x":
                self.rect(layer, x + u0, y + v0, x + u1, y + v1)
            else:
                self.rect(layer, x + v0, y + u0, x + v1, y + u1)

        box("diff", 0, 0, length, width)
        for start, stop in spans:
            box("poly", start, -ENDCAP, stop, width + ENDCAP)
        for centre in centres:
            if along == "x":
                self.diff_contacts(x + centre, y + width / 2, width, "x")
            else:
                self.diff_contacts(x + width / 2, y + centre, width, "y")
        origin = x if along == "x" else y
        return ([snap(origin + centre) for centre in centres],
                [(snap(origin + start), snap(origin + stop)) for start, stop in spans])

    def tap_strip(self, kind, x0, y0, x1, y1, along):
        """An n or p tap with licons every CUT_PITCH and li over them."""
        self.rect("tap", x0, y0, x1, y1)
        self.rect("nsdm" if kind == "n" else "psdm",
                  x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
        if along == "x":
            count = int((x1 - x0 - 0.12 - CUT) / CUT_PITCH) + 1
            start = (x0 + x1) / 2 - (count - 1) * CUT_PITCH / 2
            centre = (y0 + y1) / 2
            for index in range(count):
                self.centred("licon", start + index * CUT_PITCH, centre, CUT, CUT)
            self.rect("li", start - CUT / 2 - 0.08, centre - CUT / 2,
                      start + (count - 1) * CUT_PITCH + CUT / 2 + 0.08, centre + CUT / 2)
            return [snap(start + index * CUT_PITCH) for index in range(0, count, 2)]
        count = int((y1 - y0 - 0.12 - CUT) / CUT_PITCH) + 1
        start = (y0 + y1) / 2 - (count - 1) * CUT_PITCH / 2
        centre = (x0 + x1) / 2
        for index in range(count):
            self.centred("licon", centre, start + index * CUT_PITCH, CUT, CUT)
        self.rect("li", centre - CUT / 2, start - CUT / 2 - 0.08,
                  centre + CUT / 2, start + (count - 1) * CUT_PITCH + CUT / 2 + 0.08)
        return [snap(start + index * CUT_PITCH) for index in range(0, count, 2)]

    def bounds(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return x0, y0, x1, y1


# ------------------------------------------------------------------------------
# Precharge
# ------------------------------------------------------------------------------
# Sixteen pfet_01v8_lvt 1/0.35 um, sources up to VDDP, drains down to the RBL
# pins, one poly gate line across them. The dummy at each end is its own gate
# segment, tied to VDDP with its diffusion.

PRE_W, PRE_L = 1.0, 0.35
PRE_GAP = 0.82         # room for a poly contact 0.235 um from p diffusion


def draw_precharge():
    block = Block("etaram_precharge")
    pitch = PRE_W + PRE_GAP
    columns = 16
    xs = [pitch * (index + 1) for index in range(columns)]
    dummies = [0.0, pitch * (columns + 1)]
    y0 = 0.0

    # devices
    for index, x in enumerate(xs):
        (bottom, top), ((gate0, gate1),) = block.strip(x, y0, PRE_W, [PRE_L], "y")
        block.mcon(x + PRE_W / 2, bottom)
        block.pin("met1", f"RBL{index}", x + PRE_W / 2 - 0.145, bottom - 0.175,
                  x + PRE_W / 2 + 0.145, bottom + 0.175)
    block.rect("poly", xs[0], gate0, xs[-1] + PRE_W, gate1)

    # gate line contact, in the gap next to the last column
    contact_x = xs[-1] + PRE_W + 0.33
    block.rect("poly", xs[-1] + PRE_W, gate0, contact_x, gate1)
    block.poly_contact(contact_x, (gate0 + gate1) / 2)
    block.rect("li", contact_x - CUT / 2, bottom - 0.175, contact_x + CUT / 2, gate1)
    block.mcon(contact_x, bottom)
    block.pin("met1", "PRE_B", contact_x - 0.145, bottom - 0.175, contact_x + 0.145, bottom + 0.175)

    # dummies, gate and both ends on VDDP
    for side, x in zip((-1, 1), dummies):
        block.strip(x, y0, PRE_W, [PRE_L], "y")
        outer = x - 0.33 if side < 0 else x + PRE_W + 0.33
        edge = x if side < 0 else x + PRE_W
        block.rect("poly", edge, gate0, outer, gate1)
        block.poly_contact(outer, (gate0 + gate1) / 2)
        block.rect("li", min(outer, x + PRE_W / 2) - CUT / 2, bottom - CUT / 2,
                   max(outer, x + PRE_W / 2) + CUT / 2, bottom + CUT / 2)
        block.rect("li", outer - CUT / 2, bottom - CUT / 2, outer + CUT / 2, top + CUT / 2)
        block.rect("li", min(outer, x + PRE_W / 2) - CUT / 2, top - CUT / 2,
                   max(outer, x + PRE_W / 2) + CUT / 2, top + CUT / 2)

    left, right = dummies[0] - 0.6, dummies[1] + PRE_W + 0.6
    island_top = y0 + END * 2 + PRE_L

    # implant, threshold and well
    block.rect("psdm", dummies[0] - IMPLANT, y0 - IMPLANT, dummies[1] + PRE_W + IMPLANT,
               island_top + IMPLANT)
    block.rect("lvtn", dummies[0] - LVT, gate0 - LVT, dummies[1] + PRE_W + LVT, gate1 + LVT)

    # well tap and VDDP strap
    tap_y0 = island_top + 0.3
    tap_y1 = tap_y0 + 0.41
    marks = block.tap_strip("n", left + 0.2, tap_y0, right - 0.2, tap_y1, "x")
    for x in marks:
        block.mcon(x, (tap_y0 + tap_y1) / 2, pad=False)
    for x in xs + dummies:
        block.mcon(x + PRE_W / 2, top, pad=False)
    block.rect("met1", left, top - 0.145, right, tap_y1 + 0.1)
    block.pin("met1", "VDDP", left, top - 0.145, right, tap_y1 + 0.1)
    block.rect("nwell", left, y0 - WELL - 0.1, right, tap_y1 + WELL + 0.1)

    # substrate tap and VSS strap
    sub_y1 = y0 - 0.7
    sub_y0 = sub_y1 - 0.41
    marks = block.tap_strip("p", left + 0.2, sub_y0, right - 0.2, sub_y1, "x")
    for x in marks:
        block.mcon(x, (sub_y0 + sub_y1) / 2, pad=False)
    block.rect("met1", left, sub_y0 - 0.1, right, sub_y1 + 0.05)
    block.pin("met1", "VSS", left, sub_y0 - 0.1, right, sub_y1 + 0.05)
    return block


# ------------------------------------------------------------------------------
# VGND generator
# ------------------------------------------------------------------------------
# Four rows of 32 replica leakers, 0.42/0.15 um lvt as the cell's M7, drain on
# VDDP, gate on VSS, source on VGND, and one row of eight quarter read stacks.
# Every row ends in a dummy with all of its nodes on VSS.

LEAK_W, LEAK_L = 0.42, 0.15
LEAK_PITCH = 0.72
LEAK_ROWS, LEAK_COLUMNS = 4, 32
LEAK_ROW_PITCH = 1.5
STACK_PITCH = 1.2      # room for a code contact between stacks
STACK_GATES = [0.5, 0.15, 0.15]                 # quarter M8, M9 as B, switch as T
STACK_REGIONS = [END, INNER, MIXED, END]        # VSS, SB, SA, VGND
STACK_CODES = ["VDDH", "C0", "C1", "C1", "C2", "C2", "C2", "C2"]


def tie_dummy(block, island_x, outer_x, contacts):
    """Join a dummy's contacts (a list of y) to an li column at outer_x."""
    for y in contacts:
        block.rect("li", min(island_x, outer_x) - CUT / 2, y - CUT / 2,
                   max(island_x, outer_x) + CUT / 2, y + CUT / 2)
    block.rect("li", outer_x - CUT / 2, min(contacts) - CUT / 2, outer_x + CUT / 2,
               max(contacts) + CUT / 2)


def draw_vgnd():
    block = Block("etaram_vgnd")
    islands = LEAK_COLUMNS + 2
    row_width = LEAK_PITCH * (islands - 1) + LEAK_W
    left_tap = -0.95
    right_tap = row_width + 0.95
    vgnd_rail_x = LEAK_W / 2
    vddp_rail_x = LEAK_PITCH * (islands - 1) + LEAK_W / 2
    straps = {"VDDP": [], "VGND": []}
    vss_li = []

    # leaker rows
    for row in range(LEAK_ROWS):
        y = row * LEAK_ROW_PITCH
        gate = None
        for column in range(islands):
            x = column * LEAK_PITCH
            (source, drain), ((gate0, gate1),) = block.strip(x, y, LEAK_W, [LEAK_L], "y")
            gate = (gate0, gate1)
            if 0 < column < islands - 1:
                block.mcon(x + LEAK_W / 2, drain, pad=False)
                block.mcon(x + LEAK_W / 2, source, pad=False)
        block.rect("poly", -0.33, gate[0], row_width + 0.33, gate[1])
        for outer, island in ((-0.33, LEAK_W / 2), (row_width + 0.33, row_width - LEAK_W / 2)):
            block.poly_contact(outer, (gate[0] + gate[1]) / 2)
            tie_dummy(block, island, outer, [source, drain])
            vss_li.append((outer, source, drain))
        block.rect("met1", LEAK_PITCH + LEAK_W / 2 - 0.145, drain - 0.145,
                   vddp_rail_x + 0.16, drain + 0.145)
        block.rect("met1", vgnd_rail_x - 0.16, source - 0.145,
                   LEAK_PITCH * (islands - 2) + LEAK_W / 2 + 0.145, source + 0.145)
        straps["VDDP"].append(drain)
        straps["VGND"].append(source)
        block.rect("lvtn", -LVT, gate[0] - LVT, row_width + LVT, gate[1] + LVT)

    # stack row
    stack_y = LEAK_ROWS * LEAK_ROW_PITCH + 0.2
    stack_x = [STACK_PITCH * (index + 1) for index in range(8)]
    dummy_x = [0.0, STACK_PITCH * 9]
    spans = None
    for x in stack_x + dummy_x:
        centres, spans = block.strip(x, stack_y, LEAK_W, STACK_GATES, "y", regions=STACK_REGIONS)
    vss_y, sb_y, sa_y, top_y = centres
    (m0, m1), (b0, b1), (t0, t1) = spans
    for x in stack_x:
        block.mcon(x + LEAK_W / 2, top_y, pad=False)
        block.mcon(x + LEAK_W / 2, vss_y, pad=False)
    block.rect("met1", vgnd_rail_x - 0.16, top_y - 0.145, stack_x[-1] + LEAK_W / 2 + 0.145,
               top_y + 0.145)
    straps["VGND"].append(top_y)
    block.rect("met1", left_tap - 0.3, vss_y - 0.145, right_tap + 0.3, vss_y + 0.145)

    # B line on VDDH, contact left of the first stack; M line on VDDP,
    # contact right of the last
    b_contact = stack_x[0] - 0.285
    m_contact = stack_x[-1] + LEAK_W + 0.285
    block.rect("poly", b_contact, b0, stack_x[-1] + LEAK_W, b1)
    block.rect("poly", stack_x[0], m0, m_contact, m1)
    # The M and switch contacts sit next to the VSS and VGND straps, so li
    # takes them 0.4 um inwards to their mcons.
    b_pad = (b0 + b1) / 2
    m_pad = (m0 + m1) / 2 + 0.4
    block.poly_contact(b_contact, b_pad)
    block.poly_contact(m_contact, (m0 + m1) / 2)
    block.rect("li", m_contact - CUT / 2, (m0 + m1) / 2, m_contact + CUT / 2, m_pad + CUT / 2)
    block.mcon(b_contact, b_pad)
    block.mcon(m_contact, m_pad)
    block.rect("met1", m_contact - 0.145, m_pad - 0.145, vddp_rail_x + 0.16, m_pad + 0.145)
    straps["VDDP"].append(m_pad)

    # switch gates and the code pins
    groups = {}
    for index, code in enumerate(STACK_CODES):
        groups.setdefault(code, []).append(stack_x[index])
    t_y = (t0 + t1) / 2 - 0.4
    for code, xs in groups.items():
        contact = xs[-1] + LEAK_W + 0.285
        block.rect("poly", xs[0], t0, contact, t1)
        block.poly_contact(contact, (t0 + t1) / 2)
        block.rect("li", contact - CUT / 2, t_y - CUT / 2, contact + CUT / 2, (t0 + t1) / 2)
        block.mcon(contact, t_y)
        if code == "VDDH":
            vddh_x = contact
        else:
            block.pin("met1", code, contact - 0.145, t_y - 0.175, contact + 0.145, t_y + 0.175)
    block.rect("met1", b_contact - 0.145, b_pad - 0.145, b_contact + 0.145, t_y + 0.145)
    block.rect("met1", b_contact - 0.145, t_y - 0.145, vddh_x + 0.145, t_y + 0.145)
    block.pin("met1", "VDDH", b_contact - 0.145, t_y - 0.145, b_contact + 0.145, t_y + 0.145)

    # stack dummies, every node on VSS through one poly comb
    for side, x in zip((-1, 1), dummy_x):
        edge = x if side < 0 else x + LEAK_W
        bar = x - 0.3 if side < 0 else x + LEAK_W + 0.3
        for start, stop in spans:
            block.rect("poly", edge, start, bar, stop)
        block.rect("poly", bar - 0.075, m0, bar + 0.075, t1)
        block.poly_contact(bar, (b0 + b1) / 2)
        tie_dummy(block, x + LEAK_W / 2, bar, [vss_y, sb_y, sa_y, top_y])
        block.mcon(x + LEAK_W / 2, vss_y, pad=False)

    # stack implants and thresholds; the switch is a standard-threshold device
    block.rect("lvtn", dummy_x[0] - LVT - 0.3, m0 - LVT, dummy_x[1] + LEAK_W + LVT + 0.3, b1 + LVT)

    # n implant over every island
    top = stack_y + sum(STACK_REGIONS) + sum(STACK_GATES)
    block.rect("nsdm", -IMPLANT, -IMPLANT, row_width + IMPLANT, top + IMPLANT)

    # substrate taps and VSS rails at both sides
    for tap_x in (left_tap, right_tap):
        marks = block.tap_strip("p", tap_x - 0.205, -0.2, tap_x + 0.205, top + 0.2, "y")
        for y in marks:
            block.mcon(tap_x, y, pad=False)
        block.rect("met1", tap_x - 0.3, -0.35, tap_x + 0.3, top + 0.35)
        block.pin("met1", "VSS", tap_x - 0.3, -0.35, tap_x + 0.3, top + 0.35)
    for outer, source, drain in vss_li:
        tap_x = left_tap if outer < 0 else right_tap
        block.rect("li", min(outer, tap_x) - CUT / 2, (source + drain) / 2 - CUT / 2,
                   max(outer, tap_x) + CUT / 2, (source + drain) / 2 + CUT / 2)

    # VGND and VDDP rails on met2 over the row ends
    for name, x in (("VGND", vgnd_rail_x), ("VDDP", vddp_rail_x)):
        for y in straps[name]:
            block.via(x, y)
        block.rect("met2", x - 0.16, -0.35, x + 0.16, top + 0.35)
        block.pin("met2", name, x - 0.16, -0.35, x + 0.16, top + 0.35)
    return block


# ------------------------------------------------------------------------------
# Read buffer
# ------------------------------------------------------------------------------
# One row of pfets under VDDP and one of nfets over VSS, a gate line per
# inverter and three met1 tracks between the rows. Each end of both rows has a
# dummy tied to its rail, so every one of the sixteen copies sees the same
# edges. The two output clamps are standard-threshold nfets, so they sit past
# the right dummy where the lvtn ends, with DOUT brought over on met2.

# name, (pfet W, L) or None, (nfet W, L), gate net, drain net, nfet source
RBUF_COLUMNS = [
    ("read", (0.84, 0.6), (0.42, 1.0), "RBL", "X", "VGND"),
    ("OT", None, (0.42, 0.15), "LATO", ("X", "L"), None),
    ("O1", (0.42, 0.35), (0.42, 0.5), "L", "LB", "VSS"),
    ("O2", (0.42, 0.35), (0.42, 0.5), "LB", "LF", "VSS"),
    ("OF", None, (0.42, 0.15), "LATOB", ("LF", "L"), None),
    ("D1", (0.84, 0.35), (0.84, 0.5), "LB", "DOUT", "VSS"),
    ("CT", None, (0.42, 0.15), "LATC", ("L", "C"), None),
    ("C1", (0.42, 0.35), (0.42, 0.5), "C", "CB", "VSS"),
    ("C2", (0.42, 0.35), (0.42, 0.5), "CB", "CF", "VSS"),
    ("CF", None, (0.42, 0.15), "LATCB", ("CF", "C"), None),
    ("Q1", (0.42, 0.35), (0.42, 0.5), "CB", "QCAL", "VSS"),
]
TRACKS = {"X": 0, "LF": 0, "CF": 0, "DOUT": 0, "QCAL": 0,
          "L": 1, "CB": 1, "RBL": 2, "LB": 2, "C": 2}
PINNED = {"RBL", "DOUT", "QCAL"}
PROBED = {"X"}           # inner nets that benches probe keep their names
COLUMN_SPACE = 0.6     # drain contact of one column to source contact of the next
ISLAND_SPACE = COLUMN_SPACE - END
EDGE = 0.35            # dummy diffusion to the cell edge, more than half of 0.27
CLAMP_W, CLAMP_L = 0.42, 0.15


def draw_rbuf():
    block = Block("etaram_rbuf")
    n_top = 0.0
    p_bottom = 1.40
    track_y = [n_top + 0.30, n_top + 0.70, n_top + 1.10]
    gate_y = n_top + 0.70
    n_low = n_top - 0.84
    rail_top = n_low - 0.65
    rail_bottom = rail_top - 0.60
    p_high = p_bottom + 0.84
    vddp_bottom = p_high + 0.25
    vddp_top = vddp_bottom + 0.70
    pins = {}

    def dummy(x, pdev, ndev):
        """Rail-tied copies of a neighbour, one li block over each."""
        for device, rail in ((pdev, "p"), (ndev, "n")):
            width, length = device
            y = p_bottom if rail == "p" else n_top - width
            (source, drain), ((gate0, gate1),) = block.strip(x, y, width, [length], "x")
            centre = (gate0 + gate1) / 2
            if rail == "p":
                pad_y = p_bottom - 0.32
                block.rect("poly", centre - length / 2, pad_y, centre + length / 2, y)
                block.poly_contact(centre, pad_y)
                block.rect("li", source - CUT / 2, pad_y - 0.165, drain + CUT / 2, vddp_bottom + 0.2)
            else:
                pad_y = n_top + 0.30
                block.rect("poly", centre - length / 2, n_top, centre + length / 2, pad_y)
                block.poly_contact(centre, pad_y)
                block.rect("npc", centre - 0.235, pad_y, centre + 0.235, p_bottom - 0.32)
                block.rect("li", source - CUT / 2, rail_top - 0.2, drain + CUT / 2, pad_y + 0.165)

    def length_of(device):
        return 0.0 if device is None else device[1]

    # columns, left to right, between two dummies
    x = 0.9
    first = max(length_of(RBUF_COLUMNS[0][1]), RBUF_COLUMNS[0][2][1])
    left_dummy = x - END / 2 - ISLAND_SPACE - 2 * END - first
    dummy(left_dummy, RBUF_COLUMNS[0][1], RBUF_COLUMNS[0][2])
    left_end = left_dummy - EDGE
    connections = {}
    for name, pdev, ndev, gate, drain, source in RBUF_COLUMNS:
        lmax = max(length_of(pdev), ndev[1])
        x_s = x
        xc = x_s + 0.14 + lmax / 2
        x_d = xc + lmax / 2 + 0.14
        start = x_s - 0.145
        regions = [xc - lmax / 2 - start, x_d + 0.145 - (xc + lmax / 2)]
        for device, rail in ((pdev, "p"), (ndev, "n")):
            if device is None:
                continue
            width, length = device
            y = p_bottom if rail == "p" else n_top - width
            # shorter gates keep a minimum drain, so X and the latch nodes
            # carry no extra junction
            block.strip(start, y, width, [length], "x",
                        regions=[regions[0] + lmax - length, regions[1]])
        if pdev is not None:
            # gate line, contact on the source side, drain li through the channel
            shorter = min(pdev[1], ndev[1])
            block.rect("poly", xc + lmax / 2 - shorter, n_top, xc + lmax / 2, p_bottom)
            x_g = x_d - 0.36
            block.poly_contact(x_g, gate_y)
            connections.setdefault(gate, []).append((x_g, gate_y))
            block.rect("li", x_d - CUT / 2, n_top - ndev[0] / 2, x_d + CUT / 2, p_bottom + pdev[0] / 2)
            connections.setdefault(drain, []).append((x_d, None))
            # sources
            block.rect("li", x_s - CUT / 2, p_bottom + pdev[0] / 2, x_s + CUT / 2, vddp_bottom + 0.2)
            if source == "VSS":
                block.rect("li", x_s - CUT / 2, rail_top - 0.2, x_s + CUT / 2, n_top - ndev[0] / 2)
            else:
                pad_y = n_top - 0.84 - 0.30
                block.rect("li", x_s - CUT / 2, pad_y - 0.085, x_s + CUT / 2, n_top - ndev[0] / 2)
                block.mcon(x_s, pad_y)
                block.via(x_s, pad_y)
                block.rect("met2", x_s - 0.16, rail_bottom + 0.05, x_s + 0.16, pad_y)
        else:
            # pass gate: gate contact below, both ends up to their tracks
            width, length = ndev
            pad_y = n_top - width - 0.30
            block.rect("poly", xc - length / 2, pad_y, xc + length / 2, n_top - width)
            block.poly_contact(xc, pad_y)
            block.mcon(xc, pad_y)
            pins[gate] = (xc, pad_y)
            for node, position in zip(drain, (x_s, x_d)):
                block.rect("li", position - CUT / 2, n_top - width / 2, position + CUT / 2,
                           track_y[TRACKS[node]] + 0.085)
                connections.setdefault(node, []).append((position, None))
        x = x_d + COLUMN_SPACE
    last = max(length_of(RBUF_COLUMNS[-1][1]), RBUF_COLUMNS[-1][2][1])
    right_dummy = x - END / 2
    dummy(right_dummy, RBUF_COLUMNS[-1][1], RBUF_COLUMNS[-1][2])
    lvt_end = right_dummy + 2 * END + last + LVT

    # output clamps: QCAL drain, shared VSS source, DOUT drain, gates joined above
    clamp_x = right_dummy + 2 * END + last + ISLAND_SPACE
    (qcal_x, vss_x, dout_x), spans = block.strip(clamp_x, n_top - CLAMP_W, CLAMP_W,
                                                 [CLAMP_L, CLAMP_L], "x")
    iso_y = track_y[0]
    block.rect("poly", spans[0][0], n_top + 0.1, spans[1][1], iso_y)
    block.poly_contact(vss_x, iso_y)
    block.mcon(vss_x, iso_y)
    pins["ISO"] = (vss_x, iso_y)
    block.rect("li", vss_x - CUT / 2, rail_top - 0.2, vss_x + CUT / 2, n_top - CLAMP_W / 2)
    for drain in (qcal_x, dout_x):
        block.rect("li", drain - CUT / 2, n_top - CLAMP_W / 2, drain + CUT / 2, iso_y + 0.085)
    connections["QCAL"].append((qcal_x, None))
    right_end = clamp_x + 2 * END + INNER + 2 * CLAMP_L + EDGE

    # DOUT reaches its clamp on met2. Each via's met1 is narrow towards its
    # nearest neighbour: track 1 at the driver, the ISO pad at the clamp.
    dout_from = connections["DOUT"][0][0]
    block.centred("via", dout_from, iso_y, VIA, VIA)
    block.centred("met1", dout_from, iso_y, 0.32, 0.26)
    block.centred("via", dout_x, iso_y, VIA, VIA)
    block.centred("met1", dout_x, iso_y, 0.26, 0.32)
    block.mcon(dout_x, iso_y, pad=False)
    block.rect("met2", dout_from - 0.16, iso_y - 0.13, dout_x + 0.16, iso_y + 0.13)

    # tracks
    for net, points in connections.items():
        y = track_y[TRACKS[net]]
        xs = [point[0] for point in points]
        for px, py in points:
            if py is not None and py != y:
                block.rect("li", px - CUT / 2, min(py, y) - 0.085, px + CUT / 2, max(py, y) + 0.085)
            block.mcon(px, y, pad=False)
        low, high = min(xs) - 0.145, max(xs) + 0.145
        if high - low < 0.4:
            low, high = (low + high) / 2 - 0.2, (low + high) / 2 + 0.2
        block.rect("met1", low, y - TRACK / 2, high, y + TRACK / 2)
        if net in PINNED:
            block.pin("met1", net, low, y - TRACK / 2, high, y + TRACK / 2)
        elif net in PROBED:
            block.label("met1", net, (low + high) / 2, y)
    for net, (px, py) in pins.items():
        block.pin("met1", net, px - 0.145, py - 0.175, px + 0.145, py + 0.175)

    # rails, taps, implants, thresholds and well
    block.rect("met1", left_end, rail_bottom, right_end, rail_top)
    block.pin("met1", "VSS", left_end, rail_bottom, right_end, rail_top)
    # VGND stops short of the cell edges, so buffers of the two groups can
    # abut; the level above straps each group of eight
    block.rect("met2", left_end + 0.1, rail_bottom + 0.05, right_end - 0.1, rail_top - 0.05)
    block.pin("met2", "VGND", left_end + 0.1, rail_bottom + 0.05, right_end - 0.1, rail_top - 0.05)
    marks = block.tap_strip("p", left_end + 0.3, rail_bottom + 0.1, right_end - 0.3,
                            rail_bottom + 0.51, "x")
    for mark in marks:
        block.mcon(mark, rail_bottom + 0.305, pad=False)
    block.rect("li", left_end + 0.3, rail_bottom + 0.22, right_end - 0.3, rail_top - 0.2 + 0.085)

    block.rect("met1", left_end, vddp_bottom, right_end, vddp_top)
    block.pin("met1", "VDDP", left_end, vddp_bottom, right_end, vddp_top)
    block.rect("li", left_end + 0.3, vddp_bottom + 0.2 - 0.085, right_end - 0.3, vddp_top - 0.22)
    marks = block.tap_strip("n", left_end + 0.3, vddp_top - 0.51, right_end - 0.3,
                            vddp_top - 0.1, "x")
    for mark in marks:
        block.mcon(mark, vddp_top - 0.305, pad=False)

    block.rect("nsdm", left_end + 0.2, n_low - IMPLANT, right_end - 0.2, n_top + IMPLANT)
    block.rect("psdm", left_end + 0.2, p_bottom - IMPLANT, right_end - 0.2, p_high + IMPLANT)
    block.rect("lvtn", left_end + 0.2, n_low - LVT, lvt_end, n_top + LVT)
    block.rect("lvtn", left_end + 0.2, p_bottom - LVT, right_end - 0.2, p_high + LVT)
    block.rect("nwell", left_end, p_bottom - WELL - 0.4, right_end, vddp_top + 0.2)
    return block


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

DRAWERS = {
    "etaram_precharge": draw_precharge,
    "etaram_rbuf": draw_rbuf,
    "etaram_vgnd": draw_vgnd,
}


PICTURE_LAYERS = [
    ("nwell", "#e0d8a0"), ("diff", "#6ab04c"), ("tap", "#2e7d32"), ("poly", "#c0392b"),
    ("li", "#8e44ad"), ("met1", "#2980b9"), ("met2", "#e67e22"),
]


def picture(path, folder):
    """Render the GDS at path to folder/layout_{cell}.png."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Polygon

    library = gdstk.read_gds(str(path))
    cell = library.top_level()[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    scale = 7.0 / max(x1 - x0, y1 - y0)
    figure, axes = plt.subplots(figsize=(max(2.0, (x1 - x0) * scale + 0.4),
                                         max(1.5, (y1 - y0) * scale + 0.6)), dpi=110)
    for name, colour in PICTURE_LAYERS:
        number, kind = LAYERS[name]
        for polygon in cell.get_polygons(layer=number, datatype=kind):
            axes.add_patch(Polygon(polygon.points, closed=True, facecolor=colour,
                                   edgecolor=colour, alpha=0.45, linewidth=0.3))
    for label in cell.get_labels():
        if (label.layer, label.texttype) in LABELS.values():
            axes.text(*label.origin, label.text, fontsize=5, ha="center", va="center")
    axes.set_xlim(x0 - 0.2, x1 + 0.2)
    axes.set_ylim(y0 - 0.2, y1 + 0.2)
    axes.set_aspect("equal")
    axes.set_xlabel("um", fontsize=7)
    axes.tick_params(labelsize=6)
    axes.set_title(f"{cell.name}, {x1 - x0:.2f} x {y1 - y0:.2f} um", fontsize=8)
    figure.tight_layout()
    target = Path(folder) / f"layout_{cell.name}.png"
    figure.savefig(target)
    plt.close(figure)
    return target


def write(block, folder):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(block.cell)
    path = folder / f"{block.name}.gds"
    library.write_gds(str(path))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"))
    parser.add_argument("--png", help="folder for a picture of each block")
    parser.add_argument("cells", nargs="*", help=f"any of {', '.join(sorted(DRAWERS))} (default: all)")
    args = parser.parse_args(argv)
    unknown = set(args.cells) - set(DRAWERS)
    if unknown:
        parser.error(f"no drawing for {', '.join(sorted(unknown))}")
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for name in args.cells or sorted(DRAWERS):
        block = DRAWERS[name]()
        path = write(block, folder)
        x0, y0, x1, y1 = block.bounds()
        print(f"{name}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {path}")
        if args.png:
            print(f"  picture {picture(path, args.png)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
