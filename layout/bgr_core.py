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

# resistor array
SEGMENT_WIDTH = 2.85
SEGMENT_BODY = 22.3
HALF_BODY = 11.15
HEAD = 2.08
SEGMENT_PITCH = 3.33
RES_X = 1.6
RES_Y = 64.0
DUMMY_SLOTS = [0, 1, 44, 45]
R1_SLOTS = [7, 17, 28, 38]
HALF_SLOT = 43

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
        left = x1 + (x2 - x1 - columns * size - (columns - 1) * space) / 2
        bottom = y1 + (y2 - y1 - rows * size - (rows - 1) * space) / 2
        for i in range(columns):
            for j in range(rows):
                x = snap(left + i * (size + space))
                y = snap(bottom + j * (size + space))
                self.box(layer, x, y, x + size, y + size)

    def via(self, cut, lower, upper, x1, y1, x2, y2):
        """Draw a via array with both metals over the same box."""
        self.box(lower, x1, y1, x2, y2)
        self.box(upper, x1, y1, x2, y2)
        self.cuts(cut, x1, y1, x2, y2, ENCLOSURE[cut])

    def stack(self, top, x1, y1, x2, y2):
        """Stack vias from metal 1 up to the given metal over one box."""
        for cut, lower, upper in [(VIA1, MET1, MET2), (VIA2, MET2, MET3), (VIA3, MET3, MET4)]:
            self.via(cut, lower, upper, x1, y1, x2, y2)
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


# resistor array

def resistor_plan():
    """Return the role, chain index and direction of each slot of the array.

    R1 and R2 each run as a serpentine, so an even index enters at the bottom
    and leaves at the top, and an odd one the reverse.
    """
    plan = {}
    r2_index = 0
    r1_index = 0
    for slot in range(46):
        if slot in DUMMY_SLOTS:
            plan[slot] = ("dummy", None)
        elif slot in R1_SLOTS:
            plan[slot] = ("r1", r1_index)
            r1_index += 1
        else:
            plan[slot] = ("r2", r2_index)
            r2_index += 1
    return plan


def slot_center(slot):
    return RES_X + slot * SEGMENT_PITCH


def segment_span(slot):
    """Return the bottom and top of a segment's poly."""
    top = RES_Y + 2 * HEAD + SEGMENT_BODY
    if slot == HALF_SLOT:
        return top - 2 * HEAD - HALF_BODY, top
    return RES_Y, top


def head_metal(slot, end):
    bottom, top = segment_span(slot)
    if end == "bottom":
        return bottom + 0.06, bottom + HEAD + 0.025
    return top - HEAD - 0.025, top - 0.06


def draw_segment(drawing, slot):
    x = slot_center(slot)
    half = SEGMENT_WIDTH / 2
    bottom, top = segment_span(slot)
    drawing.box(POLY, x - half, bottom, x + half, top)
    drawing.box(POLYRES, x - half, bottom + HEAD, x + half, top - HEAD)

    # contact heads
    # The kit's precision resistors take 0.19 x 2.0 um contact slots, which
    # start at the edge of the resistor body.
    for slot_left in (-1.16, -0.45, 0.26, 0.97):
        drawing.box(LICON, x + slot_left, bottom + 0.08, x + slot_left + 0.19, bottom + HEAD)
        drawing.box(LICON, x + slot_left, top - HEAD, x + slot_left + 0.19, top - 0.08)
    drawing.box(LI, x - half, bottom, x + half, bottom + 2.16)
    drawing.box(LI, x - half, top - 2.16, x + half, top)
    for end in ("bottom", "top"):
        y1, y2 = head_metal(slot, end)
        drawing.box(MET1, x - 1.405, y1, x + 1.405, y2)
        drawing.cuts(MCON, x - 1.405, y1, x + 1.405, y2, 0.03)


def head_via(drawing, slot, end):
    x = slot_center(slot)
    y1, y2 = head_metal(slot, end)
    drawing.via(VIA1, MET1, MET2, x - 1.3, y1, x + 1.3, y2)


def stub(drawing, slot, end, reach):
    """Run a metal 1 stub from a head out of the array, ending at reach."""
    x = slot_center(slot)
    y1, y2 = head_metal(slot, end)
    if end == "bottom":
        drawing.box(MET1, x - 0.5, reach, x + 0.5, y1 + 1.0)
    else:
        drawing.box(MET1, x - 0.5, y2 - 1.0, x + 0.5, reach)


def draw_resistor_array(drawing, plan):
    top = RES_Y + 2 * HEAD + SEGMENT_BODY
    for slot in plan:
        draw_segment(drawing, slot)

    # implants over the whole array
    left = slot_center(0) - SEGMENT_WIDTH / 2
    right = slot_center(45) + SEGMENT_WIDTH / 2
    for layer, margin in ((NPC, 0.095), (PSDM, 0.11), (RPM, 0.2)):
        drawing.box(layer, left - margin, RES_Y - margin, right + margin, top + margin)

    # R2 serpentine
    r2 = sorted((index, slot) for slot, (role, index) in plan.items() if role == "r2")
    for (index, slot), (_, following) in zip(r2, r2[1:]):
        end = "top" if index % 2 == 0 else "bottom"
        y1, y2 = head_metal(slot, end)
        if following == slot + 1:
            drawing.box(MET1, slot_center(slot), y1, slot_center(following), y2)
        else:
            head_via(drawing, slot, end)
            head_via(drawing, following, end)
            drawing.box(MET2, slot_center(slot), y1, slot_center(following), y2)

    # R1 serpentine over tracks outside the heads
    r1 = sorted((index, slot) for slot, (role, index) in plan.items() if role == "r1")
    for (index, slot), (_, following) in zip(r1, r1[1:]):
        if index % 2 == 0:
            end, track = "top", (top + 0.7, top + 1.3)
        else:
            end, track = "bottom", (RES_Y - 1.3, RES_Y - 0.7)
        for each in (slot, following):
            reach = track[1] + 0.1 if end == "top" else track[0] - 0.1
            stub(drawing, each, end, reach)
            x = slot_center(each)
            drawing.cuts(VIA1, x - 0.5, track[0], x + 0.5, track[1], 0.085)
        drawing.box(MET2, slot_center(slot) - 0.5, track[0], slot_center(following) + 0.5, track[1])

    # dummies, both heads to vss
    vss_line = (top + 2.4, top + 3.0)
    for pair in (DUMMY_SLOTS[:2], DUMMY_SLOTS[2:]):
        for end in ("bottom", "top"):
            y1, y2 = head_metal(pair[0], end)
            drawing.box(MET1, slot_center(pair[0]), y1, slot_center(pair[1]), y2)
            for slot in pair:
                head_via(drawing, slot, end)
        x1 = slot_center(pair[0]) - 1.3
        x2 = slot_center(pair[1]) + 1.3
        drawing.box(MET2, x1, head_metal(pair[0], "bottom")[0], x2, vss_line[1])
    drawing.box(MET2, VSS_RAIL[0], vss_line[0], slot_center(45) + 1.3, vss_line[1])
    return vss_line


def terminal(drawing, slot, end):
    """Bring a chain end out below the array on a metal 2 pad and return it."""
    x = slot_center(slot)
    y1, _ = head_metal(slot, end)
    pad = (x - 0.6, y1 - 3.26, x + 0.6, y1 - 2.26)
    stub(drawing, slot, end, pad[1])
    drawing.via(VIA1, MET1, MET2, *pad)
    return pad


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

    print("bgr_core: drawing the resistor array", flush=True)
    plan = resistor_plan()
    vss_line = draw_resistor_array(drawing, plan)
    vref_pad = terminal(drawing, 2, "bottom")
    y_pad = terminal(drawing, R1_SLOTS[0], "bottom")
    q2_pad = terminal(drawing, R1_SLOTS[-1], "bottom")

    print("bgr_core: drawing the input pair", flush=True)
    rails = draw_quad(drawing)

    print("bgr_core: routing", flush=True)
    # vss rail down the left side
    drawing.box(MET2, VSS_RAIL[0], 0.0, VSS_RAIL[1], vss_line[1])

    # x from Q1 down to the bottom edge in metal 4
    qx, qy = pnp_center(Q1)
    drawing.box(MET4, qx - 1.25, 0.0, qx + 1.25, qy)

    # q2 from the ring out to the last R1 segment in metal 3
    ring_y = PNP_Y + 3 * PNP_PITCH + EMITTER[0]
    channel_q2 = (57.2, 57.8)
    drawing.box(MET3, 3 * PNP_PITCH + EMITTER[1], ring_y, 36.5, ring_y + 3.05)
    drawing.box(MET3, 35.9, ring_y, 36.5, channel_q2[1])
    q2x = (q2_pad[0] + q2_pad[2]) / 2
    drawing.box(MET3, 35.9, channel_q2[0], q2x + 0.3, channel_q2[1])
    drawing.box(MET3, q2x - 0.3, channel_q2[0], q2x + 0.3, q2_pad[3])
    drawing.via(VIA2, MET2, MET3, *q2_pad)

    # q3 from Q3 up to the half segment in metal 4
    channel_q3 = (58.9, 59.5)
    qx, qy = pnp_center(Q3)
    drawing.box(MET4, qx - 1.25, qy, qx + 1.25, channel_q3[1])
    hx = slot_center(HALF_SLOT)
    drawing.box(MET4, qx - 1.25, channel_q3[0], hx + 0.6, channel_q3[1])
    y1, y2 = head_metal(HALF_SLOT, "bottom")
    drawing.box(MET4, hx - 0.6, channel_q3[0], hx + 0.6, y2)
    drawing.stack(MET4, hx - 1.3, y1, hx + 1.3, y2)

    # ports
    qx, _ = pnp_center(Q1)
    drawing.port("vss", MET2, VSS_RAIL[0], 0.0, VSS_RAIL[1], 1.0)
    drawing.port("x", MET4, qx - 1.25, 0.0, qx + 1.25, 1.0)
    drawing.port("y", MET2, *y_pad)
    drawing.port("vref", MET2, *vref_pad)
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
