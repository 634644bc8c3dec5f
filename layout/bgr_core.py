# Bandgap core layout

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

PNP_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
LVTN = (125, 44)

# label and pin purposes of each metal
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

# cut size and spacing
CUTS = {
    LICON: (0.17, 0.17),
    MCON: (0.17, 0.19),
    VIA1: (0.15, 0.17),
    VIA2: (0.20, 0.20),
    VIA3: (0.20, 0.20),
}

# metal enclosure of each via, kept on every side
ENCLOSURE = {VIA1: 0.085, VIA2: 0.085, VIA3: 0.09}

GRID = 0.005

# PNP array
PNP_PITCH = 6.7
PNP_Y = 21.0
EMITTER = (1.825, 4.875)
Q1 = (2, 2)
Q3 = (2, 4)

# resistor row
UNIT_WIDTH = 2.85
UNIT_BODY = 22.3
SHORT_BODY = 7.03
HEAD = 2.08
R1_WIDTH = 5.73
R1_BODY = 1.335
R1_STACK = 4
R1_GAP = 0.21
SPACE = 0.48
RES_X = 0.175
RES_Y = 66.0
RES_TOP = RES_Y + 2 * HEAD + UNIT_BODY
PAIRS = 9
GROUP = 4
LICON_PITCH = 0.71

# R1 links outside the row, the vss line for the dummies, and the q2 route
LINK_TRACK = (RES_Y - 6.3, RES_Y - 0.3)
PAIR_TOP = RES_TOP + 4.0
VSS_LINE = (PAIR_TOP + 0.6, PAIR_TOP + 1.2)
Q2_TRACK = (55.0, 59.2)
Q2_STRAP = (20.5, 24.925)
Q3_STRAP = (7.26, 9.26)

# input pair quad
QUAD_X = 10.0
ROW_BOTTOM = 4.0
ROW_TOP = 10.2
DEVICE_WIDTH = 5.0
GATE_LENGTH = 2.0
END_DIFF = 0.4
SHARED_DIFF = 0.6
BUS_OFFSETS = {"drain_a": 0.9, "tail": 2.5, "drain_b": 4.1}
DRAIN_RAILS = {"drain_a": 3.0, "tail": 4.4, "drain_b": 5.8}
GATE_RAILS = {"gate_a": 25.5, "gate_b": 26.9}
RAIL_WIDTH = 0.6
VSS_RAIL = (-3.0, -2.0)


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                               snap(max(x1, x2)), snap(max(y1, y2))))

    def frame(self, layer, x1, y1, x2, y2, width):
        self.box(layer, x1, y1, x2, y1 + width)
        self.box(layer, x1, y2 - width, x2, y2)
        self.box(layer, x1, y1, x1 + width, y2)
        self.box(layer, x2 - width, y1, x2, y2)

    def cuts(self, layer, x1, y1, x2, y2, enclosure=0.0):
        """Fill a box with as many cuts as fit, centred, inside the enclosure."""
        size, space = CUTS[layer]
        x1, x2 = min(x1, x2) + enclosure, max(x1, x2) - enclosure
        y1, y2 = min(y1, y2) + enclosure, max(y1, y2) - enclosure
        columns = int((x2 - x1 + space) / (size + space) + 1e-6)
        rows = int((y2 - y1 + space) / (size + space) + 1e-6)
        if columns < 1 or rows < 1:
            raise ValueError(f"no cut of layer {layer} fits in {x1, y1, x2, y2}")
        left = snap(x1 + (x2 - x1 - columns * size - (columns - 1) * space) / 2)
        bottom = snap(y1 + (y2 - y1 - rows * size - (rows - 1) * space) / 2)
        for i in range(columns):
            for j in range(rows):
                x = round(left + i * (size + space), 3)
                y = round(bottom + j * (size + space), 3)
                self.box(layer, x, y, x + size, y + size)

    def via(self, cut, lower, upper, x1, y1, x2, y2, cut_box=None):
        """Draw a via array with both metals over the same box.

        cut_box, where given, holds the cuts, so that the arrays of two
        overlapping boxes do not overlap.
        """
        self.box(lower, x1, y1, x2, y2)
        self.box(upper, x1, y1, x2, y2)
        self.cuts(cut, *(cut_box or (x1, y1, x2, y2)), ENCLOSURE[cut])

    def stack(self, top, x1, y1, x2, y2, cut_box=None):
        """Stack vias from metal 1 up to the given metal over one box."""
        for cut, lower, upper in [(VIA1, MET1, MET2), (VIA2, MET2, MET3), (VIA3, MET3, MET4)]:
            self.via(cut, lower, upper, x1, y1, x2, y2, cut_box)
            if upper == top:
                return

    def port(self, name, layer, x1, y1, x2, y2):
        self.box(PIN[layer], x1, y1, x2, y2)
        index = self.layout.layer(*LABEL[layer])
        text = db.DText(name, db.DTrans(db.DVector(snap((x1 + x2) / 2), snap((y1 + y2) / 2))))
        self.cell.shapes(index).insert(text)


# PNP array

def pnp_roles():
    """Return the role of each unit of the 5 x 5 array by (column, row)."""
    roles = {}
    for column in range(5):
        for row in range(5):
            if (column, row) == Q1:
                roles[column, row] = "q1"
            elif (column, row) == Q3:
                roles[column, row] = "q3"
            elif 1 <= column <= 3 and 1 <= row <= 3:
                roles[column, row] = "q2"
            else:
                roles[column, row] = "dummy"
    return roles


def draw_pnp_array(drawing, unit, roles):
    size = 5 * PNP_PITCH
    y0 = PNP_Y

    # place the units
    for (column, row), role in roles.items():
        origin = db.DVector(column * PNP_PITCH, y0 + row * PNP_PITCH)
        drawing.cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(origin)))

    # join the collector rings of neighbours
    # Abutted units leave 0.26 um between their collector taps, under the
    # spacing rule, so the gap is filled with tap and li.
    for k in range(1, 5):
        edge = k * PNP_PITCH
        for layer in (TAP, LI):
            drawing.box(layer, edge - 0.13, y0 + 0.13, edge + 0.13, y0 + size - 0.13)
            drawing.box(layer, 0.13, y0 + edge - 0.13, size - 0.13, y0 + edge + 0.13)

    # strap each collector line in metal 1 and take it to the vss rail
    for k in range(6):
        edge = y0 + k * PNP_PITCH
        low = edge + (0.16 if k == 0 else -0.55)
        high = edge + (-0.16 if k == 5 else 0.55)
        drawing.box(MET1, VSS_RAIL[0], low, size - 0.16, high)
        drawing.cuts(MCON, 0.3, low, size - 0.3, high, 0.06)
        drawing.box(MET2, VSS_RAIL[0], low, VSS_RAIL[1], high)
        drawing.cuts(VIA1, VSS_RAIL[0], low, VSS_RAIL[1], high, 0.085)

    # tie each base to the collector line below it, and each dummy emitter too
    for (column, row), role in roles.items():
        x0 = column * PNP_PITCH
        yb = y0 + row * PNP_PITCH
        tie_top = EMITTER[0] + 0.3 if role == "dummy" else 1.305
        drawing.box(MET1, x0 + 2.85, yb + 0.3, x0 + 3.85, yb + tie_top)
        drawing.cuts(MCON, x0 + 2.85, yb + 0.945, x0 + 3.85, yb + 1.305, 0.06)

    # emitters of the active units
    for (column, row), role in roles.items():
        if role == "dummy":
            continue
        x1 = column * PNP_PITCH + EMITTER[0]
        x2 = column * PNP_PITCH + EMITTER[1]
        y1 = y0 + row * PNP_PITCH + EMITTER[0]
        y2 = y0 + row * PNP_PITCH + EMITTER[1]
        drawing.stack(MET3 if role == "q2" else MET4, x1, y1, x2, y2)

    # q2 ring in metal 3 around Q1
    low, high = PNP_PITCH + EMITTER[0], 3 * PNP_PITCH + EMITTER[1]
    for row in (1, 3):
        y1 = y0 + row * PNP_PITCH + EMITTER[0]
        drawing.box(MET3, low, y1, high, y1 + 3.05)
    for column in (1, 3):
        x1 = column * PNP_PITCH + EMITTER[0]
        drawing.box(MET3, x1, y0 + low, x1 + 3.05, y0 + high)


def pnp_center(position):
    column, row = position
    return column * PNP_PITCH + 3.35, PNP_Y + row * PNP_PITCH + 3.35


# resistor row

def row_roles():
    """Return the role of each column of the row, left to right."""
    roles = ["dummy", "dummy", "short", "r2"]
    for pair in range(PAIRS):
        roles += ["r1", "r1"]
        if pair < PAIRS - 1:
            roles += ["r2"] * GROUP
    return roles + ["r2", "short", "dummy", "dummy"]


def row_plan():
    """Return each column of the row as (role, left edge, width)."""
    plan = []
    left = RES_X
    for role in row_roles():
        width = R1_WIDTH if role == "r1" else UNIT_WIDTH
        plan.append((role, left, width))
        left += width + SPACE
    return plan


def column_segments(role, left, width):
    """Return the poly extent (bottom, top) of each segment of one column."""
    if role == "short":
        return [(RES_Y, RES_Y + 2 * HEAD + SHORT_BODY)]
    if role != "r1":
        return [(RES_Y, RES_TOP)]
    length = 2 * HEAD + R1_BODY
    height = R1_STACK * length + (R1_STACK - 1) * R1_GAP
    bottom = RES_Y + (RES_TOP - RES_Y - height) / 2
    return [(bottom + k * (length + R1_GAP), bottom + k * (length + R1_GAP) + length)
            for k in range(R1_STACK)]


def head_metal(span, end):
    """Return the metal 1 extent (bottom, top) over one head of a segment."""
    bottom, top = span
    if end == "bottom":
        return bottom + 0.06, bottom + HEAD + 0.025
    return top - HEAD - 0.025, top - 0.06


def draw_segment(drawing, left, width, span):
    x = left + width / 2
    bottom, top = span
    drawing.box(POLY, left, bottom, left + width, top)
    drawing.box(POLYRES, left, bottom + HEAD, left + width, top - HEAD)

    # contact heads
    # The kit's precision resistors take 0.19 x 2.0 um contact slots, which
    # start at the edge of the resistor body.
    slots = int((width - 0.72) / LICON_PITCH + 1e-6) + 1
    first = x - ((slots - 1) * LICON_PITCH + 0.19) / 2
    for k in range(slots):
        slot_left = first + k * LICON_PITCH
        drawing.box(LICON, slot_left, bottom + 0.08, slot_left + 0.19, bottom + HEAD)
        drawing.box(LICON, slot_left, top - HEAD, slot_left + 0.19, top - 0.08)
    drawing.box(LI, left, bottom, left + width, bottom + 2.16)
    drawing.box(LI, left, top - 2.16, left + width, top)
    for end in ("bottom", "top"):
        y1, y2 = head_metal(span, end)
        drawing.box(MET1, left + 0.02, y1, left + width - 0.02, y2)
        drawing.cuts(MCON, left + 0.02, y1, left + width - 0.02, y2, 0.03)


def head_stack(drawing, column, end, top_metal):
    """Stack vias from a head of a single-segment column up to top_metal."""
    _, left, width = column
    span = column_segments(*column)[0]
    y1, y2 = head_metal(span, end)
    x = left + width / 2
    drawing.stack(top_metal, x - 1.3, y1, x + 1.3, y2)


def draw_r2(drawing, columns):
    """Wire R2 from q3 to vref and return the heads that q3 and vref land on.

    Each group between two R1 pairs enters and leaves at the top, where the
    jumps over the pairs run in metal 3, so that the bottom of the row is
    left to R1. The short segments stand on the bottom edge, and q3 and vref
    reach their upper heads from below in metal 4.
    """
    chain = [column for column in columns if column[0] in ("r2", "short")]
    top_y = head_metal((RES_Y, RES_TOP), "top")
    bottom_y = head_metal((RES_Y, RES_TOP), "bottom")
    ends = ["bottom", "top"]
    for index, (column, following) in enumerate(zip(chain, chain[1:])):
        end = ends[index % 2]
        x1 = column[1] + column[2] / 2
        x2 = following[1] + following[2] / 2
        y1, y2 = bottom_y if end == "bottom" else top_y
        if following[1] - column[1] < UNIT_WIDTH + SPACE + 0.01:
            drawing.box(MET1, x1, y1, x2, y2)
            continue

        # jump over an R1 pair in metal 3
        head_stack(drawing, column, end, MET3)
        head_stack(drawing, following, end, MET3)
        middle = (y1 + y2) / 2
        drawing.box(MET3, x1 - 0.5, middle - 0.5, x2 + 0.5, middle + 0.5)
    return chain[0], chain[-1]


# R1 route
# Metal and cuts in series with R1 stay under 4 Ohm, because capacitance-only
# extraction does not see them and each ohm moves VREF by about 0.05 mV and
# 0.12 ppm/C. The kit's head stands for the contact from poly up to metal 1
# over the head. What lies beyond it, including the spread within each head's
# metal 1, was solved as a sheet network of the metals and via arrays as drawn,
# with each head's current spread evenly over its mcon array and the kit's
# 0.125 Ohm/sq for metal 1 and 2, 0.047 Ohm/sq for metal 3 and 4, 4.5 Ohm a
# via1 cut and 3.41 Ohm a via2 or via3 cut:
#   54 links in the columns: both heads under one metal 1 and metal 2 plate,
#      5.69 um wide with 0.33 um between the head plates, 1.25 squares from
#      array to array, 221 via1 cuts: 0.029 Ohm each, 1.55 Ohm
#   9 links across the pairs: metal 1 and 2, 11.9 um wide, over both top heads
#      and 6 um above them, 925 via1 cuts: 0.066 Ohm each, 0.60 Ohm
#   8 links between pairs: metal 1 to 4 stacked, a track 6 um high and 25 um
#      long (about 1400 via1, 950 via2 and 950 via3 cuts) and a 5.69 x 4.8 um
#      drop from each head (221, 140 and 140 cuts): 0.135 Ohm each, 1.08 Ohm
#   q2 end: metal 1 to 4 down to 55 um and across, a 4.4 um strap of metal 3
#      and 4 to the Q2 ring, and the ring and emitter stacks: 0.22 Ohm
#   y end: metal 1 and 2 from the first head to the port: 0.06 Ohm
# The sum is 3.5 Ohm. Q1's metal 4 to the x port, about 0.9 Ohm with its via
# stack, offsets part of it, because the loop holds x and y equal.

def column_box(column, y1, y2):
    _, left, width = column
    return left + 0.02, y1, left + width - 0.02, y2


def draw_r1(drawing, columns):
    """Wire R1 from y to q2 and return its first and last columns."""
    r1 = [column for column in columns if column[0] == "r1"]

    # links inside each column
    for column in r1:
        spans = column_segments(*column)
        for lower, upper in zip(spans, spans[1:]):
            y1 = head_metal(lower, "top")[0]
            y2 = head_metal(upper, "bottom")[1]
            drawing.via(VIA1, MET1, MET2, *column_box(column, y1, y2))

    # links across each pair above the top heads
    for left, right in zip(r1[0::2], r1[1::2]):
        y1 = head_metal(column_segments(*left)[-1], "top")[0]
        drawing.via(VIA1, MET1, MET2, left[1] + 0.02, y1, right[1] + right[2] - 0.02, PAIR_TOP)

    # links between pairs below the row, metal 1 to 4
    for left, right in zip(r1[1:-1:2], r1[2::2]):
        for column in (left, right):
            y2 = head_metal(column_segments(*column)[0], "bottom")[1]
            drop = column_box(column, LINK_TRACK[1] - 0.5, y2)
            drawing.stack(MET4, *drop, cut_box=column_box(column, LINK_TRACK[1] + 0.1, y2))
        drawing.stack(MET4, left[1] + 0.02, LINK_TRACK[0], right[1] + right[2] - 0.02, LINK_TRACK[1])
    return r1[-1], r1[0]


def draw_resistor_row(drawing):
    columns = row_plan()
    for column in columns:
        for span in column_segments(*column):
            draw_segment(drawing, column[1], column[2], span)

    # implants over the whole row
    left = columns[0][1]
    right = columns[-1][1] + columns[-1][2]
    for layer, margin in ((NPC, 0.095), (PSDM, 0.11), (RPM, 0.2)):
        drawing.box(layer, left - margin, RES_Y - margin, right + margin, RES_TOP + margin)

    # dummies, both heads to vss
    dummies = [column for column in columns if column[0] == "dummy"]
    for pair in (dummies[:2], dummies[2:]):
        for end in ("bottom", "top"):
            y1, y2 = head_metal((RES_Y, RES_TOP), end)
            drawing.box(MET1, pair[0][1] + 1.425, y1, pair[1][1] + 1.425, y2)
            for column in pair:
                x = column[1] + column[2] / 2
                drawing.via(VIA1, MET1, MET2, x - 1.3, y1, x + 1.3, y2)
        x1 = pair[0][1] + 0.125
        x2 = pair[1][1] + pair[1][2] - 0.125
        drawing.box(MET2, x1, head_metal((RES_Y, RES_TOP), "bottom")[0], x2, VSS_LINE[1])
    drawing.box(MET2, VSS_RAIL[0], VSS_LINE[0], right - 0.125, VSS_LINE[1])

    r2_first, r2_last = draw_r2(drawing, columns)
    r1_first, r1_last = draw_r1(drawing, columns)
    return r2_first, r2_last, r1_first, r1_last


# input pair quad

def draw_transistor_row(drawing, bottom, heads_up):
    """Draw one row of the quad: a dummy, the shared-source pair, a dummy."""
    top = bottom + DEVICE_WIDTH
    sign = 1 if heads_up else -1
    edge = top if heads_up else bottom

    def head_y(offset):
        return edge + sign * offset

    gates = []
    diffs = [
        (QUAD_X, [QUAD_X + END_DIFF]),
        (QUAD_X + 3.8, [QUAD_X + 3.8 + END_DIFF, QUAD_X + 3.8 + END_DIFF + GATE_LENGTH + SHARED_DIFF]),
        (QUAD_X + 10.2, [QUAD_X + 10.2 + END_DIFF]),
    ]
    for left, gate_lefts in diffs:
        right = gate_lefts[-1] + GATE_LENGTH + END_DIFF
        drawing.box(DIFF, left, bottom, right, top)
        gates.extend(gate_lefts)

    # gates and their contact heads
    for gate in gates:
        drawing.box(POLY, gate, head_y(-DEVICE_WIDTH - 0.3), gate + GATE_LENGTH, head_y(0.6))
        drawing.cuts(LICON, gate + 0.1, head_y(0.25), gate + GATE_LENGTH - 0.1, head_y(0.42))
        drawing.box(LI, gate + 0.155, head_y(0.25), gate + GATE_LENGTH - 0.155, head_y(0.42))
        drawing.cuts(MCON, gate + 0.3, head_y(0.25), gate + GATE_LENGTH - 0.3, head_y(0.42))
        drawing.box(NPC, gate - 0.1, head_y(0.1), gate + GATE_LENGTH + 0.1, head_y(0.7))

    # source and drain contacts
    centers = [QUAD_X + 0.215, QUAD_X + 2.585,
               QUAD_X + 3.8 + 0.215, QUAD_X + 6.5, QUAD_X + 9.2 - 0.215,
               QUAD_X + 10.2 + 0.215, QUAD_X + 13.0 - 0.215]
    for x in centers:
        drawing.cuts(LICON, x - 0.085, bottom + 0.125, x + 0.085, top - 0.125)
        drawing.box(LI, x - 0.085, bottom + 0.125, x + 0.085, top - 0.125)
        drawing.cuts(MCON, x - 0.085, bottom + 0.16, x + 0.085, top - 0.16)
        drawing.box(MET1, x - 0.16, bottom + 0.1, x + 0.16, top - 0.1)
    return gates, centers


def draw_quad(drawing):
    ring = (7.9, 0.3, 25.1, 19.7)
    rows = [("top", ROW_TOP, True), ("bottom", ROW_BOTTOM, False)]
    for name, bottom, heads_up in rows:
        first, second = ("a", "b") if name == "top" else ("b", "a")
        gates, centers = draw_transistor_row(drawing, bottom, heads_up)
        top = bottom + DEVICE_WIDTH
        sign = 1 if heads_up else -1
        edge = top if heads_up else bottom
        ring_edge = ring[3] if heads_up else ring[1]

        # pair buses in metal 2, one track a net
        nets = {centers[2]: f"drain_{first}", centers[3]: "tail", centers[4]: f"drain_{second}"}
        for x, net in nets.items():
            y = bottom + BUS_OFFSETS[net]
            drawing.cuts(VIA1, x - 0.16, y - 0.25, x + 0.16, y + 0.25, 0.055)
        for net, offset in BUS_OFFSETS.items():
            y = bottom + offset
            rail = DRAIN_RAILS[net]
            drawing.box(MET2, rail - 0.1, y - 0.25, QUAD_X + 9.2, y + 0.25)
            drawing.via(VIA2, MET2, MET3, rail, y - 0.3, rail + RAIL_WIDTH, y + 0.3)

        # gate buses in metal 2 beyond the heads
        for gate, side in ((gates[1], first), (gates[2], second)):
            net = f"gate_{side}"
            offset = 1.2 if side == "a" else 2.2
            y = edge + sign * offset
            pad_end = edge + sign * (offset + 0.3)
            drawing.box(MET1, gate + 0.2, edge + sign * 0.19, gate + GATE_LENGTH - 0.2, pad_end)
            drawing.cuts(VIA1, gate + 0.2, y - 0.25, gate + GATE_LENGTH - 0.2, y + 0.25, 0.085)
        for net, offset in (("gate_a", 1.2), ("gate_b", 2.2)):
            y = edge + sign * offset
            rail = GATE_RAILS[net]
            drawing.box(MET2, QUAD_X + 4.0, y - 0.25, rail + RAIL_WIDTH + 0.1, y + 0.25)
            drawing.via(VIA2, MET2, MET3, rail, y - 0.3, rail + RAIL_WIDTH, y + 0.3)

        # dummies, every terminal to the guard ring
        for gate, left, right in ((gates[0], centers[0], centers[1]), (gates[3], centers[5], centers[6])):
            for x in (left, right):
                drawing.box(MET1, x - 0.16, edge - sign * 0.5, x + 0.16, edge + sign * 0.6)
            drawing.box(MET1, left - 0.16, edge + sign * 0.19, right + 0.16, edge + sign * 0.6)
            drawing.box(MET1, gate + 0.5, edge + sign * 0.19, gate + GATE_LENGTH - 0.5, ring_edge)

    # implants
    drawing.box(NSDM, QUAD_X - 0.125, ROW_BOTTOM - 0.125, QUAD_X + 13.125, ROW_TOP + DEVICE_WIDTH + 0.125)
    drawing.box(LVTN, QUAD_X - 0.2, ROW_BOTTOM - 0.18, QUAD_X + 13.2, ROW_TOP + DEVICE_WIDTH + 0.18)

    # substrate guard ring
    x1, y1, x2, y2 = ring
    drawing.frame(TAP, x1, y1, x2, y2, 0.6)
    drawing.frame(PSDM, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125, 0.85)
    drawing.frame(LI, x1, y1, x2, y2, 0.6)
    drawing.frame(MET1, x1, y1, x2, y2, 0.6)
    for cut in (LICON, MCON):
        drawing.cuts(cut, x1 + 0.6, y1 + 0.215, x2 - 0.6, y1 + 0.385)
        drawing.cuts(cut, x1 + 0.6, y2 - 0.385, x2 - 0.6, y2 - 0.215)
        drawing.cuts(cut, x1 + 0.215, y1 + 0.6, x1 + 0.385, y2 - 0.6)
        drawing.cuts(cut, x2 - 0.385, y1 + 0.6, x2 - 0.215, y2 - 0.6)

    # guard ring to the vss rail
    drawing.box(MET1, VSS_RAIL[0], 9.3, x1 + 0.3, 9.9)
    drawing.cuts(VIA1, VSS_RAIL[0], 9.3, VSS_RAIL[1], 9.9, 0.085)
    drawing.box(MET2, VSS_RAIL[0], 9.3, VSS_RAIL[1], 9.9)

    # drain, tail and gate rails in metal 3 down to the ports
    rails = {}
    for net, x in list(DRAIN_RAILS.items()) + list(GATE_RAILS.items()):
        drawing.box(MET3, x, 0.0, x + RAIL_WIDTH, 19.0)
        rails[net] = (x, 0.0, x + RAIL_WIDTH, 1.0)
    return rails


def build(kit_gds, output):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bgr_core")
    drawing = Drawing(layout, top)

    # place the kit's PNP unit
    kit = db.Layout()
    kit.read(str(kit_gds))
    if not kit.has_cell(PNP_CELL):
        sys.exit(f"bgr_core: error: {kit_gds} has no cell {PNP_CELL}")
    unit = layout.create_cell(PNP_CELL)
    unit.copy_tree(kit.cell(PNP_CELL))

    print("bgr_core: drawing the PNP array", flush=True)
    roles = pnp_roles()
    draw_pnp_array(drawing, unit, roles)

    print("bgr_core: drawing the resistor row", flush=True)
    s1, s2, r1_first, r1_last = draw_resistor_row(drawing)

    print("bgr_core: drawing the input pair", flush=True)
    rails = draw_quad(drawing)

    print("bgr_core: routing", flush=True)
    # vss rail down the left side
    drawing.box(MET2, VSS_RAIL[0], 0.0, VSS_RAIL[1], VSS_LINE[1])

    # x from Q1 down to the bottom edge in metal 4
    qx, qy = pnp_center(Q1)
    drawing.box(MET4, qx - 1.25, 0.0, qx + 1.25, qy)

    # q2 from the last R1 head down and across to the Q2 ring
    y2 = head_metal(column_segments(*r1_last)[0], "bottom")[1]
    drawing.stack(MET4, *column_box(r1_last, Q2_TRACK[0], y2),
                  cut_box=column_box(r1_last, Q2_TRACK[1] + 0.1, y2))
    drawing.stack(MET4, r1_last[1] + 0.02, Q2_TRACK[0], Q2_STRAP[1], Q2_TRACK[1])
    ring_y = PNP_Y + 3 * PNP_PITCH + EMITTER[0]
    drawing.via(VIA3, MET3, MET4, Q2_STRAP[0], ring_y, Q2_STRAP[1], Q2_TRACK[1],
                cut_box=(Q2_STRAP[0], ring_y, Q2_STRAP[1], Q2_TRACK[0] - 0.1))

    # q3 from Q3 to the upper head of the left short segment in metal 4
    qx, qy = pnp_center(Q3)
    drawing.box(MET4, Q3_STRAP[0], qy - 1.25, qx + 1.25, qy + 1.25)
    y1, y2 = head_metal(column_segments(*s1)[0], "top")
    drawing.box(MET4, Q3_STRAP[0], qy - 1.25, Q3_STRAP[1], y2)
    head_stack(drawing, s1, "top", MET4)

    # vref from the upper head of the right short segment down in metal 4
    x = s2[1] + s2[2] / 2
    y1, y2 = head_metal(column_segments(*s2)[0], "top")
    head_stack(drawing, s2, "top", MET4)
    drawing.box(MET4, x - 1.0, LINK_TRACK[0], x + 1.0, y2)
    vref_pad = (x - 1.0, LINK_TRACK[0], x + 1.0, LINK_TRACK[0] + 1.0)

    # y just below the first R1 head
    y2 = head_metal(column_segments(*r1_first)[0], "bottom")[1]
    drawing.via(VIA1, MET1, MET2, *column_box(r1_first, RES_Y - 2.0, y2))
    y_pad = column_box(r1_first, RES_Y - 2.0, RES_Y - 1.0)

    # ports
    qx, _ = pnp_center(Q1)
    drawing.port("vss", MET2, VSS_RAIL[0], 0.0, VSS_RAIL[1], 1.0)
    drawing.port("x", MET4, qx - 1.25, 0.0, qx + 1.25, 1.0)
    drawing.port("y", MET2, *y_pad)
    drawing.port("vref", MET4, *vref_pad)
    for net, box in rails.items():
        drawing.port(net, MET3, *box)

    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    print(f"bgr_core: wrote {output}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Draw the bandgap core")
    parser.add_argument("--output", type=Path, default=Path("build/gds/bgr_core.gds"))
    arguments = parser.parse_args()
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("bgr_core: error: $PDK_ROOT is not set")
    kit_gds = (Path(pdk_root) / os.environ.get("PDK", "sky130A") / "libs.ref" / "sky130_fd_pr"
               / "gds" / "sky130_fd_pr.gds")
    if not kit_gds.is_file():
        sys.exit(f"bgr_core: error: the kit's GDS {kit_gds} is missing")
    build(kit_gds, arguments.output)


if __name__ == "__main__":
    main()
