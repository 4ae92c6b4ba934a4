#!/usr/bin/env python3
"""Band bank and doubler."""

import sys
from contextlib import contextmanager
from pathlib import Path

import klayout.db as db

# Layers (GDS layer, datatype)
NWELL = (64, 20)
DNWELL = (64, 18)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
RPM = (86, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
BOUNDARY = (235, 4)
LABELS = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# Cut sizes and spaces (um)
CUTS = {
    LICON: (0.17, 0.17),
    MCON: (0.17, 0.19),
    VIA1: (0.15, 0.17),
    VIA2: (0.20, 0.20),
    VIA3: (0.20, 0.20),
}

SD = 0.33
GRID = 0.005


def snap(value):
    """Round a coordinate to the manufacturing grid."""
    return round(value / GRID) * GRID


class Drawing:
    """A layout and the cell being drawn, with a placement for mirrored halves."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.trans = db.DTrans()

    def layer(self, spec):
        return self.layout.layer(*spec)

    @contextmanager
    def placed(self, trans):
        """Draw the block inside in a moved, turned or mirrored frame."""
        outer = self.trans
        self.trans = outer * trans
        try:
            yield self
        finally:
            self.trans = outer

    def rect(self, spec, x1, y1, x2, y2):
        """Draw a box in um."""
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        box = db.DBox(snap(left), snap(bottom), snap(right), snap(top))
        self.cell.shapes(self.layer(spec)).insert(self.trans * box)
        return (snap(left), snap(bottom), snap(right), snap(top))

    def label(self, spec, x, y, text):
        """Place a port label on metal."""
        point = self.trans * db.DPoint(snap(x), snap(y))
        self.cell.shapes(self.layout.layer(*LABELS[spec])).insert(db.DText(text, point.x, point.y))
        self.cell.shapes(self.layer(spec)).insert(db.DText(text, point.x, point.y))

    def cuts(self, spec, x1, y1, x2, y2):
        """Fill a box with as many cuts as fit, centred; the box is the cuts' extent."""
        size, space = CUTS[spec]
        pitch = size + space
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        x0 = snap((x1 + x2) / 2 - (columns * pitch - space) / 2)
        y0 = snap((y1 + y2) / 2 - (rows * pitch - space) / 2)
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * pitch
                y = y0 + row * pitch
                self.rect(spec, x, y, x + size, y + size)

    def via_stack(self, x1, y1, x2, y2, bottom, top):
        """Connect metal levels bottom..top over a box (li is level 0, met4 level 4)."""
        stack = [(LI, MCON, MET1, 0.03), (MET1, VIA1, MET2, 0.085), (MET2, VIA2, MET3, 0.085), (MET3, VIA3, MET4, 0.09)]
        for level in range(bottom, top):
            lower, cut, upper, enclosure = stack[level]
            self.rect(lower, x1, y1, x2, y2)
            self.rect(upper, x1, y1, x2, y2)
            self.cuts(cut, x1 + enclosure, y1 + enclosure, x2 - enclosure, y2 - enclosure)

    def via(self, x, y, bottom, top):
        """Stack single cuts at a point from metal level bottom to top, with square pads."""
        metals = {1: MET1, 2: MET2, 3: MET3, 4: MET4}
        cuts = {1: (VIA1, 0.15, 0.32, 0.32), 2: (VIA2, 0.2, 0.37, 0.33), 3: (VIA3, 0.2, 0.5, 0.33)}
        for level in range(bottom, top):
            cut, size, below, above = cuts[level]
            self.rect(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
            for metal, pad in ((metals[level], below), (metals[level + 1], above)):
                self.rect(metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


# Devices


def mos_row(draw, x, y, width, fingers, length=0.15, kind="n"):
    """A row of gate fingers on one diffusion, sources and drains contacted to met1.

    fingers lists a gate name per finger, or None for a dummy. Returns the columns (x centre of each contacted
    strip, left to right) and the gate x ranges, so that the caller wires them.
    """
    pitch = length + SD
    count = len(fingers)
    total = count * pitch + SD
    implant = NSDM if kind.startswith("n") else PSDM
    draw.rect(DIFF, x, y, x + total, y + width)
    draw.rect(implant, x - 0.125, y - 0.125, x + total + 0.125, y + width + 0.125)
    if kind == "nlvt":
        draw.rect(LVTN, x - 0.18, y - 0.18, x + total + 0.18, y + width + 0.18)
    columns = []
    gates = []
    for index in range(count + 1):
        left = x + index * pitch
        centre = left + SD / 2
        columns.append(centre)
        draw.rect(LI, centre - 0.085, y - 0.02, centre + 0.085, y + width + 0.02)
        draw.cuts(LICON, centre - 0.085, y + 0.06, centre + 0.085, y + width - 0.06)
        draw.rect(MET1, centre - 0.115, y, centre + 0.115, y + width)
        draw.cuts(MCON, centre - 0.085, y + 0.06, centre + 0.085, y + width - 0.06)
        if index < count:
            gate_left = left + SD
            gates.append((gate_left, gate_left + length))
    return columns, gates


def poly_contact(draw, x1, y1, x2, y2):
    """Contact poly to li over a box that holds the licon cuts."""
    draw.rect(POLY, x1 - 0.08, y1 - 0.08, x2 + 0.08, y2 + 0.08)
    draw.rect(NPC, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    draw.cuts(LICON, x1, y1, x2, y2)
    if x2 - x1 >= y2 - y1:
        draw.rect(LI, x1 - 0.08, y1, x2 + 0.08, y2)
    else:
        draw.rect(LI, x1, y1 - 0.08, x2, y2 + 0.08)


def tap(draw, x1, y1, x2, y2, kind="p"):
    """A contacted substrate (p) or well (n) tap strip with li and met1 over it."""
    draw.rect(TAP, x1, y1, x2, y2)
    implant = PSDM if kind == "p" else NSDM
    draw.rect(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    draw.cuts(LICON, x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
    draw.rect(LI, x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)
    draw.cuts(MCON, x1 + 0.15, y1 + 0.12, x2 - 0.15, y2 - 0.12)
    draw.rect(MET1, x1 + 0.09, y1 + 0.09, x2 - 0.09, y2 - 0.09)


def res_high_po(draw, x, y, body):
    """A vertical res_high_po of width 0.35 from (x, y); returns the bottom and top met1 heads."""
    # Mark the body at the full l of the netlist, because the extraction reports the marked length as l.
    length = body + 4.16
    draw.rect(POLY, x, y, x + 0.35, y + length)
    draw.rect(RPM, x - 0.46, y - 0.2, x + 0.81, y + length + 0.2)
    draw.rect(PSDM, x - 0.11, y - 0.11, x + 0.46, y + length + 0.11)
    draw.rect(NPC, x - 0.095, y - 0.095, x + 0.445, y + length + 0.095)
    draw.rect(POLYRES, x, y + 2.08, x + 0.35, y + 2.08 + body)
    heads = []
    for bottom in (y, y + length - 2.16):
        draw.rect(LICON, x + 0.08, bottom + 0.08, x + 0.27, bottom + 2.08)
        draw.rect(LI, x, bottom, x + 0.35, bottom + 2.16)
        draw.cuts(MCON, x + 0.09, bottom + 0.095, x + 0.26, bottom + 2.065)
        heads.append(draw.rect(MET1, x + 0.05, bottom + 0.03, x + 0.3, bottom + 2.13))
    return heads


def mim(draw, x, y, width, height):
    """A cap_mim_m3_1 with its capm corner at (x, y): met3 bottom plate, met4 top plate."""
    draw.rect(CAPM, x, y, x + width, y + height)
    draw.rect(MET3, x - 0.14, y - 0.14, x + width + 0.14, y + height + 0.14)
    draw.rect(MET4, x + 0.2, y + 0.2, x + width - 0.2, y + height - 0.2)
    draw.cuts(VIA3, x + 0.3, y + 0.3, x + width - 0.3, y + height - 0.3)


# Band bank

UNIT = 6.5
PITCH = 8.0
CHANNEL = 3.2
ROW3 = 11.0
STRAP_Y = 42.5
RES_BOTTOM = 1.22
BANK_RES = 40.0
# bit: (switch fingers, channel group top, pull-up x, gate line x, inverter gate x, bn line y)
BITS = {
    3: (16, 40.0, -4.0, 1.2, 2.25, 3.39),
    2: (8, 25.6, -5.0, 0.6, 0.75, 2.75),
    0: (2, 17.4, -6.0, -1.2, -2.25, 1.47),
    1: (4, None, -7.0, -0.6, -0.75, 2.11),
}
# bit: (column, row) of each unit on the p side; column 0 is next to the channel, row 0 under the straps
UNITS = {
    3: [(column, row) for row in (0, 1) for column in range(4)],
    2: [(column, 2) for column in range(4)],
    1: [(1, 3), (2, 3)],
    0: [(0, 3)],
}


def unit_box(column, row):
    right = -CHANNEL - PITCH * column
    bottom = ROW3 + PITCH * (3 - row)
    return right - UNIT, bottom, right, bottom + UNIT


def bank_switch(draw, bottom, fingers, gate_x):
    """Switch with fingers across the channel, sources and drains alternating a (left) and n (right)."""
    length = fingers * (0.15 + SD) + SD
    with draw.placed(db.DTrans(db.DTrans.R90, db.DVector(1.5, bottom))):
        columns, gates = mos_row(draw, 0, 0, 3.0, ["b"] * fingers)
        for left, right in gates:
            draw.rect(POLY, left, -0.44, right, 3.44)
        first, last = gates[0][0], gates[-1][1]
        for low, high in ((-0.36, -0.19), (3.19, 3.36)):
            poly_contact(draw, first, low, last, high)
            draw.rect(LI, last, low, length + 0.43, high)
            draw.cuts(MCON, length + 0.245, low, length + 0.415, high)
        draw.rect(MET1, length + 0.2, -0.42, length + 0.46, 3.42)
        draw.via(length + 0.33, 1.5 - gate_x, 1, 2)

        # run the strips out to the spines
        for index, centre in enumerate(columns):
            if index % 2 == 0:
                draw.rect(MET1, centre - 0.115, 3.0, centre + 0.115, 4.1)
            else:
                draw.rect(MET1, centre - 0.115, -1.1, centre + 0.115, 0.0)
    return length


def bank_pull_downs(draw, bottom, gate_x):
    """Pull-downs from a and n to vss on one diffusion, vss in the middle."""
    columns, gates = mos_row(draw, -0.645, bottom, 0.42, ["b", "b"])
    draw.rect(POLY, gates[0][0], bottom - 0.3, gates[0][1], bottom + 0.55)
    draw.rect(POLY, gates[1][0], bottom - 0.3, gates[1][1], bottom + 0.55)
    poly_contact(draw, gates[0][0], bottom - 0.36, gates[1][1], bottom - 0.19)
    draw.rect(MET1, min(-0.375, gate_x - 0.15), bottom - 0.405, max(0.375, gate_x + 0.15), bottom - 0.145)
    draw.cuts(MCON, gates[0][0], bottom - 0.36, gates[1][1], bottom - 0.19)
    draw.via(gate_x, bottom - 0.36, 1, 2)
    draw.rect(NSDM, -0.77, bottom + 0.42, 0.77, bottom + 0.77)
    draw.rect(MET1, -2.6, bottom + 0.05, columns[0], bottom + 0.37)
    draw.rect(MET1, columns[2], bottom + 0.05, 2.6, bottom + 0.37)
    draw.via(0.0, bottom + 0.21, 1, 2)


def channel_tap(draw, top):
    """Substrate tap across the channel, tied to the vss line."""
    tap(draw, -1.5, top - 0.5, 1.5, top)
    draw.via(0.0, top - 0.25, 1, 2)


def bank_groups():
    """Stack each bit's group in the channel; returns bit: (top, switch, pull-down, bottom, switch length)."""
    groups = {}
    below = None
    for bit, (fingers, top, *_rest) in BITS.items():
        top = below if top is None else top
        length = fingers * (0.15 + SD) + SD
        switch = top - 1.1 - length
        pull_down = switch - 0.35 - 0.42
        below = pull_down - 0.6
        groups[bit] = (top, switch, pull_down, below, length)
    return groups


def bank_half(draw, groups, top):
    """One tank side: MIM units, plate taps, spines and pull-ups."""
    # draw the units and join each bit's plates
    for bit, places in UNITS.items():
        boxes = [unit_box(*place) for place in places]
        for left, bottom, _right, _upper in boxes:
            mim(draw, left, bottom, UNIT, UNIT)
        draw.rect(MET3, min(b[0] for b in boxes) - 0.14, min(b[1] for b in boxes) - 0.14,
                  max(b[2] for b in boxes) + 0.14, max(b[3] for b in boxes) + 0.14)

    # sheet the top plates into the tank strap
    outer = -CHANNEL - 3 * PITCH - UNIT
    draw.rect(MET4, outer + 0.2, ROW3 + PITCH + 0.2, -CHANNEL - 0.2, STRAP_Y)
    draw.rect(MET4, -CHANNEL - 2 * PITCH - UNIT + 0.2, ROW3 + 0.2, -CHANNEL - 0.2, ROW3 + PITCH + 0.2)
    strap = draw.rect(MET4, outer - 0.14, STRAP_Y, -0.5, top)

    for bit, (_fingers, _top, res_x, *_rest) in BITS.items():
        _top, switch, pull_down, _bottom, length = groups[bit]
        spine_bottom, spine_top = pull_down + 0.05, switch + length
        draw.rect(MET1, -2.6, spine_bottom, -2.2, spine_top)
        line = res_x + 0.175

        # tap the plate into the channel
        # Bit 1 sits behind bit 0 in the bottom row, so its plate is tapped below the row and reaches the
        # channel on met2 under nothing but the pull-up bodies.
        if bit == 1:
            stub_y = pull_down + 0.1
            left, bottom, right, _upper = unit_box(1, 3)
            draw.rect(MET3, left - 0.14, bottom - 1.3, right + 0.14, bottom)
            draw.rect(MET2, left + 2.0, stub_y, -2.2, stub_y + 0.5)
            draw.cuts(VIA2, left + 2.1, stub_y + 0.1, right - 2.1, stub_y + 0.4)
            draw.cuts(VIA1, -2.515, stub_y + 0.1, -2.285, stub_y + 0.4)
        else:
            tab_bottom = max(spine_bottom, unit_box(*UNITS[bit][-1])[1])
            tab_top = min(spine_top, unit_box(*UNITS[bit][0])[3])
            draw.rect(MET3, -CHANNEL - 0.14, tab_bottom, -2.2, tab_top)
            draw.rect(MET2, -3.0, tab_bottom, -2.2, tab_top)
            draw.cuts(VIA2, -2.9, tab_bottom + 0.1, -2.3, tab_top - 0.1)
            draw.cuts(VIA1, -2.515, tab_bottom + 0.1, -2.285, tab_top - 0.1)
            stub_y = (tab_bottom + tab_top) / 2 - 0.25
            draw.rect(MET2, line - 0.15, stub_y, -3.0, stub_y + 0.5)

        # place the pull-up with its line to the plate and its bn drop
        # The plate end is at the top for every bit, so each line runs down on met2 over its own body.
        heads = res_high_po(draw, res_x, RES_BOTTOM, BANK_RES)
        head = heads[1]
        draw.via(line, head[1] + 0.3, 1, 2)
        draw.rect(MET2, line - 0.15, stub_y, line + 0.15, head[1] + 0.3)
        bn_y = BITS[bit][5]
        draw.via(line, bn_y, 1, 3)
        draw.rect(MET3, line - 0.185, bn_y - 0.17, 0.0, bn_y + 0.17)
    return strap


def bank_control(draw):
    """Code inverters: pfets on the vdd tap at the bottom edge, nfets above them under a vss tap."""
    tap(draw, -2.8, 0.3, 2.8, 0.8, kind="n")
    draw.rect(NWELL, -2.98, 0.0, 2.98, 2.38)
    tap(draw, -2.8, 3.7, 2.8, 4.2)
    draw.via(0.0, 3.95, 1, 2)
    for bit, (*_front, gate, bn_y) in BITS.items():
        p_columns, _ = mos_row(draw, gate - 0.405, 1.2, 1.0, ["b"], kind="p")
        n_columns, _ = mos_row(draw, gate - 0.405, 2.9, 0.42, ["b"])
        draw.rect(POLY, gate - 0.075, 1.07, gate + 0.075, 3.45)
        poly_contact(draw, gate - 0.33, 2.435, gate - 0.16, 2.605)
        draw.rect(POLY, gate - 0.41, 2.355, gate + 0.075, 2.685)
        draw.cuts(MCON, gate - 0.33, 2.435, gate - 0.16, 2.605)
        draw.via(gate - 0.245, 2.52, 1, 2)

        # tie the rails and drop the output to its bn line
        draw.rect(MET1, p_columns[0] - 0.115, 0.5, p_columns[0] + 0.115, 1.2)
        draw.rect(MET1, n_columns[0] - 0.115, 3.32, n_columns[0] + 0.115, 3.9)
        out = p_columns[1]
        draw.rect(MET1, out - 0.115, 1.2, out + 0.115, 3.32)
        draw.via(out, bn_y, 1, 3)


def draw_band_bank(layout):
    cell = layout.create_cell("band_bank")
    draw = Drawing(layout, cell)
    groups = bank_groups()
    top = RES_BOTTOM + BANK_RES + 4.16 + 0.2

    # lay out the channel groups, taps and vertical lines
    for bit, (fingers, _top, _res, gate_x, *_rest) in BITS.items():
        group_top, switch, pull_down, group_bottom, length = groups[bit]
        channel_tap(draw, group_top)
        channel_tap(draw, group_bottom)
        bank_switch(draw, switch, fingers, gate_x)
        bank_pull_downs(draw, pull_down, gate_x)
    draw.rect(MET2, -0.15, 0.0, 0.15, BITS[3][1])
    for bit, (*_front, gate_x, gate, _bn) in BITS.items():
        switch, length = groups[bit][1], groups[bit][4]
        jog = 7.0 if bit == 0 else 6.0
        low = gate - 0.245
        draw.rect(MET2, gate_x - 0.15, jog, gate_x + 0.15, switch + length + 0.5)
        draw.rect(MET2, min(gate_x, low) - 0.15, jog, max(gate_x, low) + 0.15, jog + 0.3)
        draw.rect(MET2, low - 0.15, 0.0, low + 0.15, jog + 0.3)
    bank_control(draw)

    # draw both tank sides
    pins = {}
    strap = bank_half(draw, groups, top)
    pins["tp"] = [(MET4, db.DBox(*strap))]
    with draw.placed(db.DTrans(db.DTrans.M90)):
        bank_half(draw, groups, top)
    pins["tn"] = [(MET4, db.DBox(-strap[2], strap[1], -strap[0], strap[3]))]

    # collect the pins at the bottom edge
    for bit, (*_front, gate, _bn) in BITS.items():
        pins[f"b{bit}"] = [(MET2, db.DBox(gate - 0.395, 0.0, gate - 0.095, 0.6))]
    pins["vss"] = [(MET2, db.DBox(-0.15, 0.0, 0.15, 0.6))]
    pins["vdd"] = [(MET1, db.DBox(-2.71, 0.39, 2.71, 0.71))]
    return finish(cell, pins)


# Doubler

PAIR_Y = 7.4
GATE_CAP = 14.0
GATE_X = 6.0
GATE_Y = 3.5
RETURN_CAP = 28.0
RETURN_X = 2.5
RETURN_Y = 19.0
BIAS_RES = 21.0
# finger order: dummies at both ends, a and b interleaved about the centre
PAIR = ["dummy", "a", "b", "b", "a", "a", "b", "b", "a", "dummy"]


def doubler_pair(draw, y):
    """Pair on one diffusion: gate pads below, drains bussed to out above, sources tied to the well tap and ct."""
    columns, gates = mos_row(draw, -2.565, y, 5.0, PAIR, kind="nlvt")

    # draw the gate fingers and their pads
    # The a pads sit on the upper row and the b pads on the lower one, so each b finger passes between a pads.
    for name, (left, right) in zip(PAIR, gates):
        low = {"a": y - 0.75, "b": y - 1.3, "dummy": y - 0.13}[name]
        high = y + 5.75 if name == "dummy" else y + 5.13
        draw.rect(POLY, left, low, right, high)
    for first, last, low in ((1, 1, -0.67), (4, 5, -0.67), (8, 8, -0.67), (2, 3, -1.22), (6, 7, -1.22)):
        poly_contact(draw, gates[first][0] - 0.01, y + low, gates[last][1] + 0.01, y + low + 0.17)
    draw.rect(NPC, gates[1][0] - 0.11, y - 1.32, gates[8][1] + 0.11, y - 0.4)
    draw.rect(LI, -4.45, y - 0.67, gates[8][1] + 0.09, y - 0.5)
    draw.rect(LI, gates[2][0] - 0.09, y - 1.22, 4.45, y - 1.05)

    # tie the dummy gates to ct
    for index in (0, 9):
        left, right = gates[index]
        poly_contact(draw, left - 0.01, y + 5.5, right + 0.01, y + 5.67)
        draw.cuts(MCON, left - 0.01, y + 5.5, right + 0.01, y + 5.67)
        draw.rect(MET1, columns[index] - 0.115, y + 5.45, columns[index + 1] + 0.115, y + 5.72)

    # run sources to the well tap and ct bus, drains to the out bus
    tap(draw, -2.8, y - 2.1, 2.8, y - 1.6)
    for index, centre in enumerate(columns):
        if index in (2, 4, 6, 8):
            draw.rect(MET1, centre - 0.115, y + 5.0, centre + 0.115, y + 6.3)
            draw.via(centre, y + 6.3, 1, 2)
        else:
            draw.rect(MET1, centre - 0.115, y - 1.7, centre + 0.115, y + 7.0)
    draw.rect(MET2, -1.6, y + 6.0, 1.6, y + 6.6)
    draw.via_stack(-1.5, y + 6.0, 1.5, y + 6.6, 2, 4)
    draw.rect(MET1, -3.25, y + 6.9, 3.25, y + 7.4)

    # isolate the p-well with deep n-well and a ring
    hole = (-3.3, y - 2.5, 3.3, y + 6.0)
    deep = (hole[0] - 1.03, hole[1] - 1.03, hole[2] + 1.03, hole[3] + 1.03)
    ring = (deep[0] - 0.4, deep[1] - 0.4, deep[2] + 0.4, deep[3] + 0.4)
    draw.rect(DNWELL, *deep)
    draw.rect(NWELL, ring[0], ring[1], hole[0], ring[3])
    draw.rect(NWELL, hole[2], ring[1], ring[2], ring[3])
    draw.rect(NWELL, hole[0], ring[1], hole[2], hole[1])
    draw.rect(NWELL, hole[0], hole[3], hole[2], ring[3])
    tap(draw, -4.2, y - 3.5, 4.2, y - 3.0, kind="n")


def doubler_half(draw, gate_y):
    """One tank side: gate MIM, bias resistor, ct return MIM and the substrate tap."""
    # stand the gate MIM on its tank strap
    mim(draw, -GATE_X - GATE_CAP, GATE_Y, GATE_CAP, GATE_CAP)
    draw.rect(MET3, -GATE_X - GATE_CAP - 0.14, 0.3, -GATE_X + 0.14, GATE_Y)
    draw.cuts(VIA3, -GATE_X - GATE_CAP + 0.3, 0.5, -GATE_X - 0.3, 2.5)
    strap = draw.rect(MET4, -23.0, 0.0, -0.5, 3.0)

    # bring the gate up to the top plate
    draw.rect(LI, -4.45, gate_y - 0.2, -3.95, gate_y + 0.2)
    draw.rect(MCON, -4.285, gate_y - 0.085, -4.115, gate_y + 0.085)
    draw.via(-4.2, gate_y, 1, 4)
    draw.rect(MET4, -GATE_X - 0.4, gate_y - 0.5, -4.0, gate_y + 0.5)

    # lay the bias resistor under the strap
    with draw.placed(db.DTrans(db.DTrans.R90, db.DVector(-0.68, 0.9))):
        res_high_po(draw, 0, 0, BIAS_RES)
    outer = -0.68 - BIAS_RES - 4.16
    draw.rect(MET4, -22.7, 4.0, -GATE_X - GATE_CAP + 0.4, 5.0)
    draw.via(-22.5, 4.5, 2, 4)
    draw.rect(MET2, -22.65, 0.92, -22.35, 4.5)
    draw.rect(MET2, outer + 1.6, 0.92, -22.35, 1.22)
    draw.via(outer + 1.8, 1.075, 1, 2)

    # run the return MIM plate down to the substrate tap
    mim(draw, -RETURN_X - RETURN_CAP, RETURN_Y, RETURN_CAP, RETURN_CAP)
    edge = -RETURN_X - RETURN_CAP - 0.14
    draw.rect(MET3, edge, 0.3, -23.3, RETURN_Y)
    # The two return plates meet above the out line, so both vss pins are one net inside the block.
    draw.rect(MET3, -RETURN_X, RETURN_Y + RETURN_CAP - 0.5, 0.0, RETURN_Y + RETURN_CAP + 0.14)
    tap(draw, edge + 0.34, 0.3, edge + 3.34, 0.8)
    draw.via(edge + 1.84, 0.55, 1, 3)
    draw.rect(MET2, edge + 0.34, 0.3, edge + 3.34, 0.8)
    side = draw.rect(MET4, edge, RETURN_Y + 0.2, edge + 2.0, RETURN_Y + RETURN_CAP - 0.2)

    # lift ct from the pair bus to the return MIM
    draw.via(-3.0, PAIR_Y + 7.15, 1, 4)
    draw.rect(MET4, -3.4, PAIR_Y + 6.95, -RETURN_X - 0.1, RETURN_Y + 0.5)
    return strap, side, (edge + 0.34, 0.3, edge + 3.34, 0.8)


def draw_doubler(layout):
    cell = layout.create_cell("doubler")
    draw = Drawing(layout, cell)
    top = RETURN_Y + RETURN_CAP + 3.0

    doubler_pair(draw, PAIR_Y)
    strap, side, ground = doubler_half(draw, PAIR_Y - 0.585)
    with draw.placed(db.DTrans(db.DTrans.M90)):
        doubler_half(draw, PAIR_Y - 1.135)

    # run out up the middle to the top edge
    draw.rect(MET4, -1.5, PAIR_Y + 6.0, 1.5, top)
    out = draw.rect(MET4, -15.0, top - 2.5, 15.0, top)

    # bring vbias and vdd to the bottom edge
    draw.rect(MET1, -0.8, 0.95, 0.8, 1.2)
    draw.rect(MET1, -0.3, 0.0, 0.3, 1.2)
    draw.via(1.3, PAIR_Y - 3.25, 1, 2)
    draw.rect(MET2, 1.15, 0.0, 1.45, PAIR_Y - 3.25)

    def mirrored(box):
        return db.DBox(-box[2], box[1], -box[0], box[3])

    pins = {
        "tp": [(MET4, db.DBox(*strap))],
        "tn": [(MET4, mirrored(strap))],
        "out": [(MET4, db.DBox(*out))],
        "ct": [(MET4, db.DBox(*side)), (MET4, mirrored(side))],
        "vbias": [(MET1, db.DBox(-0.3, 0.0, 0.3, 0.6))],
        "vdd": [(MET2, db.DBox(1.15, 0.0, 1.45, 0.6))],
        "vss": [(MET2, db.DBox(*ground)), (MET2, mirrored(ground))],
    }
    return finish(cell, pins)


def finish(cell, pins):
    """Move the cell so its corner is at the origin, draw the boundary and move the pins with it."""
    box = cell.dbbox()
    shift = db.DTrans(db.DVector(-box.left, -box.bottom))
    cell.transform(shift)
    box = cell.dbbox()
    cell.shapes(cell.layout().layer(*BOUNDARY)).insert(box)
    return cell, {name: [(spec, shift * pin) for spec, pin in shapes] for name, shapes in pins.items()}


def write_block(cell, pins, path):
    """Write one block as its own top cell with a label on every pin."""
    draw = Drawing(cell.layout(), cell)
    for name, shapes in pins.items():
        for spec, box in shapes:
            draw.label(spec, box.center().x, box.center().y, name)
    cell.layout().write(str(path))


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    out.mkdir(parents=True, exist_ok=True)
    for name, draw_block in (("band_bank", draw_band_bank), ("doubler", draw_doubler)):
        layout = db.Layout()
        layout.dbu = 0.001
        cell, pins = draw_block(layout)
        write_block(cell, pins, out / f"{name}.gds")
        print(f"wrote {out / name}.gds: {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")


if __name__ == "__main__":
    main()
