#!/usr/bin/env python3
"""Honquad drawn core."""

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
VIA4 = (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)
BOUNDARY = (235, 4)
LABELS = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5), MET5: (72, 5)}

# Cut sizes and spaces (um)
CUTS = {
    LICON: (0.17, 0.17),
    MCON: (0.17, 0.19),
    VIA1: (0.15, 0.17),
    VIA2: (0.20, 0.20),
    VIA3: (0.20, 0.20),
    VIA4: (0.80, 0.80),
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
        """Connect metal levels bottom..top over a box (li is level 0, met5 level 5)."""
        stack = [(LI, MCON, MET1, 0.03), (MET1, VIA1, MET2, 0.085), (MET2, VIA2, MET3, 0.085), (MET3, VIA3, MET4, 0.09),
                 (MET4, VIA4, MET5, 0.31)]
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


def finish(cell, pins):
    """Move the cell so its corner is at the origin, draw the boundary and move the pins with it."""
    box = cell.dbbox()
    shift = db.DTrans(db.DVector(-box.left, -box.bottom))
    cell.transform(shift)
    box = cell.dbbox()
    cell.shapes(cell.layout().layer(*BOUNDARY)).insert(box)
    return cell, {name: [(spec, shift * pin) for spec, pin in shapes] for name, shapes in pins.items()}


# Devices


def contact_column(draw, x, y, width, metal=0.23):
    """Contact a strip of diffusion or tap from li up to met1."""
    draw.rect(LI, x - 0.085, y - 0.02, x + 0.085, y + width + 0.02)
    draw.cuts(LICON, x - 0.085, y + 0.06, x + 0.085, y + width - 0.06)
    draw.rect(MET1, x - metal / 2, y, x + metal / 2, y + width)
    draw.cuts(MCON, x - 0.085, y + 0.06, x + 0.085, y + width - 0.06)


def mos_row(draw, x, y, width, fingers, length=0.15, kind="n", metal=0.23):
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
        contact_column(draw, centre, y, width, metal)
        if index < count:
            gate_left = left + SD
            gates.append((gate_left, gate_left + length))
    return columns, gates


def poly_contact(draw, x1, y1, x2, y2, metal=False):
    """Contact poly to li, and on to met1 if asked, over a box that holds the cuts; returns the top pad."""
    draw.rect(POLY, x1 - 0.08, y1 - 0.08, x2 + 0.08, y2 + 0.08)
    draw.rect(NPC, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    draw.cuts(LICON, x1, y1, x2, y2)
    wide = x2 - x1 >= y2 - y1
    if wide:
        pad = draw.rect(LI, x1 - 0.08, y1, x2 + 0.08, y2)
    else:
        pad = draw.rect(LI, x1, y1 - 0.08, x2, y2 + 0.08)
    if metal:
        draw.cuts(MCON, x1, y1, x2, y2)
        grow_x, grow_y = (0.06, 0.03) if wide else (0.03, 0.06)
        pad = draw.rect(MET1, x1 - grow_x, y1 - grow_y, x2 + grow_x, y2 + grow_y)
    return pad


def tap(draw, x1, y1, x2, y2, kind="p"):
    """A contacted substrate (p) or well (n) tap strip with li and met1 over it."""
    draw.rect(TAP, x1, y1, x2, y2)
    implant = PSDM if kind == "p" else NSDM
    draw.rect(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    draw.cuts(LICON, x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
    draw.rect(LI, x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)
    draw.cuts(MCON, x1 + 0.15, y1 + 0.12, x2 - 0.15, y2 - 0.12)
    draw.rect(MET1, x1 + 0.09, y1 + 0.09, x2 - 0.09, y2 - 0.09)


def res_high_po(draw, x, y, body, width=0.35):
    """A vertical res_high_po from (x, y); returns the bottom and top met1 heads."""
    # Mark the body at the full l of the netlist, because the extraction reports the marked length as l.
    length = body + 4.16
    draw.rect(POLY, x, y, x + width, y + length)
    draw.rect(RPM, x - 0.46, y - 0.2, x + width + 0.46, y + length + 0.2)
    draw.rect(PSDM, x - 0.11, y - 0.11, x + width + 0.11, y + length + 0.11)
    draw.rect(NPC, x - 0.095, y - 0.095, x + width + 0.095, y + length + 0.095)
    draw.rect(POLYRES, x, y + 2.08, x + width, y + 2.08 + body)
    slots = int((width - 0.35) / 0.53 + 1e-6) + 1
    first = x + width / 2 - (slots * 0.53 - 0.34) / 2
    heads = []
    for bottom in (y, y + length - 2.16):
        for slot in range(slots):
            left = first + slot * 0.53
            draw.rect(LICON, left, bottom + 0.08, left + 0.19, bottom + 2.08)
        draw.rect(LI, x, bottom, x + width, bottom + 2.16)
        draw.cuts(MCON, x + 0.09, bottom + 0.095, x + width - 0.09, bottom + 2.065)
        heads.append(draw.rect(MET1, x + 0.05, bottom + 0.03, x + width - 0.05, bottom + 2.13))
    return heads


def mim(draw, x, y, width, height):
    """A cap_mim_m3_1 with its capm corner at (x, y); returns its met4 top and met3 bottom plates."""
    draw.rect(CAPM, x, y, x + width, y + height)
    bottom = draw.rect(MET3, x - 0.14, y - 0.14, x + width + 0.14, y + height + 0.14)
    top = draw.rect(MET4, x + 0.2, y + 0.2, x + width - 0.2, y + height - 0.2)
    draw.cuts(VIA3, x + 0.3, y + 0.3, x + width - 0.3, y + height - 0.3)
    return top, bottom


def varactor_row(draw, x, y, sides):
    """cap_var_lvt fingers w=10 l=0.5 across one n-tap; sides gives each gate's contact, 'p' on top or 'n' below.

    Returns the tap column centres, the met1 gate pads of each side and the tap's box; the caller draws the n-well.
    """
    pitch = 1.18
    total = len(sides) * pitch + 0.29
    draw.rect(TAP, x, y, x + total, y + 10)
    draw.rect(NSDM, x - 0.125, y - 0.125, x + total + 0.125, y + 10.125)
    columns = []
    pads = {"p": [], "n": []}
    for index in range(len(sides) + 1):
        centre = x + 0.145 + index * pitch
        columns.append(centre)
        contact_column(draw, centre, y, 10, metal=0.26)
        if index == len(sides):
            break
        left = centre + 0.34
        if sides[index] == "p":
            draw.rect(POLY, left, y - 0.15, left + 0.5, y + 10.525)
            pad_y = y + 10.36
        else:
            draw.rect(POLY, left, y - 0.525, left + 0.5, y + 10.15)
            pad_y = y - 0.36
        pads[sides[index]].append(poly_contact(draw, left + 0.165, pad_y - 0.085, left + 0.335, pad_y + 0.085,
                                               metal=True))
    return columns, pads, (x, y, x + total, y + 10)


# Band bank

UNIT = 6.5
PITCH = 8.0
CHANNEL = 3.2
ROW3 = 11.0
STRAP_Y = 42.5
RES_BOTTOM = 1.22
VARACTOR_RES = 5.25
# the switch-gate and coupling-bias resistors, whose length sets the row of six
ROW_RES = 21.0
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
PAIR_FINGER = 10.0
PAIR_LENGTH = 0.18
GATE_CAP = 14.0
GATE_X = 6.0
GATE_Y = 3.5
RETURN_CAP = 28.0
RETURN_X = 2.5
RETURN_Y = 25.0
BIAS_RES = 5.25
BIAS_SLOT = 21.0
# finger order: dummies at both ends, a and b interleaved about the centre
PAIR = ["dummy", "a", "b", "b", "a", "a", "b", "b", "a", "dummy"]


def doubler_pair(draw, y):
    """Pair on one diffusion: gate pads below, drains bussed to out above, sources tied to the well tap and ct."""
    top = y + PAIR_FINGER
    left = -(len(PAIR) * (PAIR_LENGTH + SD) + SD) / 2
    columns, gates = mos_row(draw, left, y, PAIR_FINGER, PAIR, length=PAIR_LENGTH, kind="nlvt")

    # draw the gate fingers and their pads
    # The a pads sit on the upper row and the b pads on the lower one, so each b finger passes between a pads.
    for name, (left, right) in zip(PAIR, gates):
        low = {"a": y - 0.75, "b": y - 1.3, "dummy": y - 0.13}[name]
        high = top + 0.75 if name == "dummy" else top + 0.13
        draw.rect(POLY, left, low, right, high)
    for first, last, low in ((1, 1, -0.67), (4, 5, -0.67), (8, 8, -0.67), (2, 3, -1.22), (6, 7, -1.22)):
        poly_contact(draw, gates[first][0] - 0.01, y + low, gates[last][1] + 0.01, y + low + 0.17)
    draw.rect(NPC, gates[1][0] - 0.11, y - 1.32, gates[8][1] + 0.11, y - 0.4)
    draw.rect(LI, -4.45, y - 0.67, gates[8][1] + 0.09, y - 0.5)
    draw.rect(LI, gates[2][0] - 0.09, y - 1.22, 4.45, y - 1.05)

    # tie the dummy gates to ct
    for index in (0, 9):
        left, right = gates[index]
        poly_contact(draw, left - 0.01, top + 0.5, right + 0.01, top + 0.67)
        draw.cuts(MCON, left - 0.01, top + 0.5, right + 0.01, top + 0.67)
        draw.rect(MET1, columns[index] - 0.115, top + 0.45, columns[index + 1] + 0.115, top + 0.72)

    # run sources to the well tap and ct bus, drains to the out bus
    tap(draw, -2.8, y - 2.1, 2.8, y - 1.6)
    for index, centre in enumerate(columns):
        if index in (2, 4, 6, 8):
            draw.rect(MET1, centre - 0.115, top, centre + 0.115, top + 1.3)
            draw.via(centre, top + 1.3, 1, 2)
        else:
            draw.rect(MET1, centre - 0.115, y - 1.7, centre + 0.115, top + 2.0)
    draw.rect(MET2, -1.6, top + 1.0, 1.6, top + 1.6)
    draw.via_stack(-1.5, top + 1.0, 1.5, top + 1.6, 2, 4)
    draw.rect(MET1, -3.25, top + 1.9, 3.25, top + 2.4)

    # isolate the p-well with deep n-well and a ring
    hole = (-3.3, y - 2.5, 3.3, top + 1.0)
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
    strap = draw.rect(MET4, -GATE_X - GATE_CAP - 0.14, 0.0, -0.5, 3.0)

    # bring the gate up to the top plate
    draw.rect(LI, -4.45, gate_y - 0.2, -3.95, gate_y + 0.2)
    draw.rect(MCON, -4.285, gate_y - 0.085, -4.115, gate_y + 0.085)
    draw.via(-4.2, gate_y, 1, 4)
    draw.rect(MET4, -GATE_X - 0.4, gate_y - 0.5, -4.0, gate_y + 0.5)

    # lay the bias resistor under the strap
    # It sits at the gate end of its 21 um slot, and a met1 strip brings its vbias end in to the vbias line. Its gate
    # end runs in met2 under the gate MIM to the gate lift, because the MIM fills the room beside the return plate.
    shift = BIAS_SLOT - BIAS_RES
    with draw.placed(db.DTrans(db.DTrans.R90, db.DVector(-0.68 - shift, 0.9))):
        res_high_po(draw, 0, 0, BIAS_RES)
    if shift > 0:
        draw.rect(MET1, -0.68 - shift - 1.0, 0.95, -0.7, 1.2)
    outer = -0.68 - BIAS_SLOT - 4.16
    draw.via(outer + 1.8, 1.075, 1, 2)
    draw.rect(MET2, outer + 1.6, 0.92, -4.05, 1.22)
    draw.rect(MET2, -4.35, 0.92, -4.05, gate_y)

    # run the return MIM plate down to the substrate tap
    mim(draw, -RETURN_X - RETURN_CAP, RETURN_Y, RETURN_CAP, RETURN_CAP)
    edge = -RETURN_X - RETURN_CAP - 0.14
    # Stop the plate 1.4 um short of the gate MIM, which must keep 1.34 um from any met3 of another net.
    draw.rect(MET3, edge, 0.3, -GATE_X - GATE_CAP - 1.4, RETURN_Y)
    # The two return plates meet above the out line, so both vss pins are one net inside the block.
    draw.rect(MET3, -RETURN_X, RETURN_Y + RETURN_CAP - 0.5, 0.0, RETURN_Y + RETURN_CAP + 0.14)
    tap(draw, edge + 0.34, 0.3, edge + 3.34, 0.8)
    draw.via(edge + 1.84, 0.55, 1, 3)
    draw.rect(MET2, edge + 0.34, 0.3, edge + 3.34, 0.8)
    side = draw.rect(MET4, edge, RETURN_Y + 0.2, edge + 2.0, RETURN_Y + RETURN_CAP - 0.2)

    # lift ct from the pair bus to the return MIM
    draw.via(-3.0, PAIR_Y + PAIR_FINGER + 2.15, 1, 4)
    draw.rect(MET4, -3.4, PAIR_Y + PAIR_FINGER + 1.95, -RETURN_X - 0.1, RETURN_Y + 0.5)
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
    draw.rect(MET4, -1.5, PAIR_Y + PAIR_FINGER + 1.0, 1.5, top)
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


# QVCO core


def pin(pins, layer, box, name):
    """Keep a port's metal box for the level above."""
    pins.setdefault(name, []).append((layer, db.DBox(*box)))


def draw_qvco_core(layout):
    cell = layout.create_cell("qvco_core")
    draw = Drawing(layout, cell)
    pins = {}
    height = 60.0
    width = 104.0

    # draw the tank columns, tp on the left and tn mirrored on the right
    for side, sign in (("p", 1), ("n", -1)):
        def at(x1, x2):
            return (x1, x2) if sign > 0 else (84.2 - x2, 84.2 - x1)

        mim(draw, at(14.0, 28.0)[0], 1.5, 14, 14)
        mim(draw, at(3.0, 28.0)[0], 17.0, 25, 20)
        mim(draw, at(3.0, 28.0)[0], 38.5, 25, 20)
        sheet = at(0.0, 28.2)
        draw.rect(MET3, sheet[0], 1.3, sheet[1], 58.7)
        tab = at(0.2, 2.6)
        draw.via_stack(tab[0], 17.0, tab[1], 58.5, 3, 5)
        strap = at(0.0, 2.8)
        draw.rect(MET5, strap[0], 0.0, strap[1], height)
        pin(pins, MET5, (strap[0], height - 2.0, strap[1], height), "t" + side)

    # place the coupling capacitors with their inputs on the inner edge
    mim(draw, 86.0, 30.0, 14, 14)
    mim(draw, 86.0, 45.6, 14, 14)
    pin(pins, MET3, draw.rect(MET3, 99.9, 50.5, width, 52.5), "cp")
    pin(pins, MET3, draw.rect(MET3, 99.9, 37.0, width, 39.0), "cn")

    # place the coupling gate capacitors on a vss plate
    mim(draw, 92.5, 2.0, 4.5, 4.5)
    mim(draw, 92.5, 12.5, 4.5, 4.5)
    draw.rect(MET3, 92.3, 1.0, 97.2, 17.2)
    draw.via_stack(92.4, 1.05, 97.1, 1.85, 2, 3)
    draw.rect(MET2, 92.4, 0.0, 97.1, 1.85)

    # run the vss rail along the bottom edge
    draw.rect(MET2, 39.5, 0.0, 97.2, 0.8)
    pin(pins, MET2, (39.5, 0.0, 41.5, 0.8), "vss")

    # draw the tail in two rows of 15 fingers
    tail_x = 40.6
    rows = []
    for bottom in (2.6, 12.2):
        columns, gates = mos_row(draw, tail_x, bottom, 8.0, [1] * 15, length=0.5, metal=0.26)
        for left, right in gates:
            draw.rect(POLY, left, bottom - 0.13, right, bottom + 8.13)
        rows.append((columns, bottom))

    # join the tail gates in a bar between the rows
    bar_left, bar_right = gates[0][0], gates[-1][1]
    draw.rect(POLY, bar_left, 10.7, bar_right, 12.1)
    draw.cuts(LICON, bar_left + 0.1, 11.315, bar_right - 0.1, 11.485)
    draw.rect(NPC, bar_left, 11.2, bar_right, 11.6)
    draw.rect(LI, bar_left + 0.02, 11.315, bar_right - 0.02, 11.485)
    draw.cuts(MCON, bar_left + 0.1, 11.315, bar_right - 0.1, 11.485)
    draw.rect(MET1, 38.3, 11.2, bar_right, 11.6)
    draw.via_stack(38.3, 11.1, 38.9, 11.7, 1, 3)
    pin(pins, MET3, draw.rect(MET3, 38.3, 0.0, 38.9, 11.7), "vtail")

    # strap vss and tail over each tail row
    for columns, bottom in rows:
        draw.rect(MET2, 39.74, bottom, 54.24, bottom + 3.8)
        draw.rect(MET2, tail_x, bottom + 4.2, columns[-1] + 0.13, bottom + 8.0)
        for index, x in enumerate(columns):
            low = bottom if index % 2 == 0 else bottom + 4.2
            draw.cuts(VIA1, x - 0.075, low + 0.1, x + 0.075, low + 3.7)

    # surround the tail and the core row with substrate taps
    tap(draw, 40.6, 1.76, 53.38, 2.26)
    tap(draw, 39.74, 1.76, 40.24, 10.5)
    tap(draw, 39.74, 12.3, 40.24, 24.38)
    tap(draw, 53.74, 1.76, 54.24, 24.38)
    draw.rect(PSDM, 39.615, 1.635, 54.365, 2.385)
    draw.rect(MET1, 39.83, 1.85, 54.15, 2.17)
    for x in (39.74, 46.5, 53.74):
        draw.rect(MET1, x, 0.1, x + 0.5, 2.17)
        draw.cuts(VIA1, x + 0.1, 0.2, x + 0.4, 0.6)
    for bottom in (2.6, 12.3):
        for x in (39.99, 53.99):
            draw.cuts(VIA1, x - 0.075, bottom + 0.1, x + 0.075, bottom + 3.6)

    # draw the switch and coupling row in units of two fingers, common centroid, dummies at both ends
    units = ["sp", "sn", "cp", "cn", "sp", "sn", "sn", "sp", "cn", "cp", "sn", "sp"]
    fingers = [None] + [unit for unit in units for _ in range(2)] + [None]
    core_y = 21.38
    top = core_y + 3.0
    columns, gates = mos_row(draw, 40.585, core_y, 3.0, fingers, metal=0.26)
    for left, right in gates:
        draw.rect(POLY, left, core_y - 0.13, right, top + 0.13)

    # strap the drains and the tail over the row
    strips = {"tn": (core_y, core_y + 0.75), "tail": (core_y + 1.1, core_y + 1.9), "tp": (core_y + 2.25, top)}
    drains = {"sp": "tp", "cp": "tp", "sn": "tn", "cn": "tn"}
    for low, high in strips.values():
        draw.rect(MET2, columns[0] - 0.13, low, columns[-1] + 0.13, high)
    for index, x in enumerate(columns):
        if index % 2 == 1 or index in (0, len(columns) - 1):
            low, high = strips["tail"]
        else:
            low, high = strips[drains[units[index // 2 - 1]]]
        draw.cuts(VIA1, x - 0.075, low + 0.085, x + 0.075, high - 0.085)

    # drop the tail to both tail rows
    for x in (42.0, 45.0, 48.6, 52.0):
        draw.via_stack(x, strips["tail"][0], x + 0.6, strips["tail"][1], 2, 3)
        draw.rect(MET3, x, 6.8, x + 0.6, strips["tail"][1])
        for bottom in (6.8, 16.4):
            draw.via_stack(x, bottom + 0.2, x + 0.6, bottom + 3.6, 2, 3)

    # tie each dummy's gate to the tail below the row
    for finger, (left, right) in ((0, (0, 1)), (len(fingers) - 1, (len(fingers) - 1, len(fingers)))):
        x1, x2 = gates[finger]
        centre = (x1 + x2) / 2
        draw.rect(POLY, x1, core_y - 0.5, x2, core_y)
        poly_contact(draw, centre - 0.085, core_y - 0.465, centre + 0.085, core_y - 0.295)
        draw.rect(LI, columns[left] - 0.085, core_y - 0.465, columns[right] + 0.085, core_y - 0.295)
        for index in (left, right):
            draw.rect(LI, columns[index] - 0.085, core_y - 0.465, columns[index] + 0.085, core_y)

    # contact each unit's gates above the row and run them to their tracks
    tracks = {"gsw_n": 25.3, "gsw_p": 26.0, "gcp_n": 26.7, "gcp_p": 27.4, "xc_n": 28.1, "xc_p": 28.8}
    gate_nets = {"sp": "gsw_p", "sn": "gsw_n", "cp": "gcp_p", "cn": "gcp_n"}
    pad_y = top + 0.385
    for number, unit in enumerate(units):
        x = columns[2 + 2 * number]
        draw.rect(POLY, gates[1 + 2 * number][0], top + 0.1, gates[2 + 2 * number][1], top + 0.65)
        poly_contact(draw, x - 0.085, pad_y - 0.085, x + 0.085, pad_y + 0.085, metal=True)
        track = tracks[gate_nets[unit]]
        draw.rect(MET1, x - 0.16, pad_y - 0.115, x + 0.16, track + 0.4)
        draw.via(x, track + 0.2, 1, 2)
    spans = {"gsw_n": (29.4, columns[-1]), "gsw_p": (34.0, 54.85), "gcp_n": (columns[0], 98.9),
             "gcp_p": (columns[0], 100.2), "xc_n": (32.0, 102.3), "xc_p": (33.0, 103.5)}
    for net, y in tracks.items():
        draw.rect(MET2, spans[net][0], y, spans[net][1], y + 0.4)

    # take the drains out to the tank sheets
    draw.rect(MET2, 28.3, strips["tp"][0], columns[0], strips["tp"][1])
    draw.rect(MET3, 28.2, 23.45, 29.0, 24.55)
    draw.via_stack(28.3, strips["tp"][0], 28.9, strips["tp"][1], 2, 3)
    draw.rect(MET2, columns[-1], strips["tn"][0], 55.9, strips["tn"][1])
    draw.rect(MET3, 55.2, 21.2, 56.0, 22.4)
    draw.via_stack(55.3, strips["tn"][0], 55.9, strips["tn"][1], 2, 3)

    # bring the switch gate coupling capacitors to their tracks
    draw.rect(MET4, 14.2, 13.0, 28.85, 15.0)
    draw.rect(MET4, 28.25, 13.0, 28.85, 25.9)
    draw.rect(MET4, 28.25, 25.3, 30.0, 25.9)
    draw.via_stack(29.4, 25.25, 30.0, 25.75, 2, 4)
    draw.rect(MET4, 55.35, 13.0, 70.0, 15.0)
    draw.rect(MET4, 55.35, 13.0, 55.95, 26.6)
    draw.rect(MET4, 54.3, 26.0, 55.95, 26.6)
    draw.via_stack(54.3, 25.95, 54.85, 26.45, 2, 4)

    # place the bias resistors rv_p, rx_n, rb_n, rb_p, rx_p and rv_n
    # The varactor-gate resistors are a quarter as long and stand at the top of the row, so their gate ends stay where the
    # long ones' are; a met1 strip takes their vvar ends down to the bus.
    order = ["gv_p", "gsw_n", "xc_n", "xc_p", "gsw_p", "gv_n"]
    heads = []
    for index, net in enumerate(order):
        body = VARACTOR_RES if net.startswith("gv") else ROW_RES
        heads.append(res_high_po(draw, 30.0 + index, 1.2 + ROW_RES - body, body))
        if body < ROW_RES:
            draw.rect(MET1, 30.05 + index, 1.23, 30.3 + index, heads[-1][0][3])
    draw.rect(RPM, 29.54, 1.0, 35.81, 26.4)
    for index, net in enumerate(order):
        x = 30.175 + index
        upper = heads[index][1]
        if net in tracks:
            draw.rect(MET1, x - 0.145, upper[1], x + 0.145, tracks[net] + 0.4)
            draw.via(x, tracks[net] + 0.2, 1, 2)
        draw.via(x, 2.75 if net.startswith("gv") else 1.75, 1, 2)

    # join the bias ends into the vgsw and vvar pins
    draw.rect(MET2, 30.015, 1.5, 34.335, 2.0)
    draw.rect(MET2, 30.015, 2.5, 35.335, 3.0)
    draw.via_stack(32.0, 1.45, 32.6, 2.05, 2, 3)
    pin(pins, MET3, draw.rect(MET3, 32.0, 0.0, 32.6, 2.05), "vgsw")
    draw.via_stack(34.6, 2.45, 35.2, 3.05, 2, 3)
    pin(pins, MET3, draw.rect(MET3, 34.6, 0.0, 35.2, 3.05), "vvar")

    # draw forty varactor fingers alternating between the sides in one n-well on vtune
    # Magic's full rules mark every varactor gate under licon.16, as they do on the kit's own generated cap_var_lvt.
    var_x = 30.25
    for row_y in (31.0, 43.0):
        var_columns, var_pads, tap_box = varactor_row(draw, var_x, row_y, ["p", "n"] * 10)
        p_pads, n_pads = var_pads["p"], var_pads["n"]
        p_y = (p_pads[0][1] + p_pads[0][3]) / 2
        n_y = (n_pads[0][1] + n_pads[0][3]) / 2
        draw.rect(MET1, 29.45, p_y - 0.15, p_pads[-1][2], p_y + 0.15)
        draw.rect(MET1, n_pads[0][0], n_y - 0.15, 54.85, n_y + 0.15)
        draw.rect(MET2, var_x, row_y + 4.0, tap_box[2], row_y + 6.0)
        for x in var_columns:
            draw.cuts(VIA1, x - 0.075, row_y + 4.1, x + 0.075, row_y + 5.9)
        draw.via_stack(37.0, row_y + 4.0, 37.6, row_y + 6.0, 2, 3)
    draw.rect(NWELL, var_x - 0.18, 30.2, tap_box[2] + 0.18, 53.8)
    pin(pins, MET3, draw.rect(MET3, 37.0, 0.0, 37.6, 49.0), "vtune")

    # collect the varactor gates and the series capacitor tops
    draw.rect(MET1, 29.45, heads[0][1][1], 30.3, heads[0][1][3])
    draw.rect(MET1, 29.45, heads[0][1][1], 29.95, 53.51)
    draw.rect(MET1, 54.3, 30.49, 54.85, 45.6)
    draw.rect(MET1, 35.03, heads[5][1][1], 35.32, 30.79)
    for y in (33.0, 45.0):
        draw.rect(MET4, 27.0, y, 29.95, y + 0.6)
        draw.via_stack(29.4, y, 29.95, y + 0.6, 1, 4)
        draw.rect(MET4, 54.3, y, 57.2, y + 0.6)
        draw.via_stack(54.3, y, 54.85, y + 0.6, 1, 4)

    # place the coupling resistors and run their gate ends to the tracks
    rc_heads = [res_high_po(draw, x, 8.5, 8.5, width=1.41) for x in (86.5, 88.91)]
    draw.rect(RPM, 86.04, 8.3, 90.78, 21.36)
    for (_lower, upper), net in zip(rc_heads, ("gcp_n", "gcp_p")):
        x = (upper[0] + upper[2]) / 2
        draw.rect(MET1, x - 0.16, upper[1], x + 0.16, tracks[net] + 0.4)
        draw.via(x, tracks[net] + 0.2, 1, 2)

    # rise from each coupling resistor and its track to the coupling capacitor top
    draw.via(87.2, 9.25, 1, 2)
    draw.rect(MET2, 87.0, 9.0, 102.3, 9.5)
    draw.via_stack(101.5, 8.9, 102.3, 9.6, 2, 4)
    draw.rect(MET4, 101.5, 8.9, 102.3, 36.0)
    draw.rect(MET4, 99.0, 34.0, 102.3, 36.0)
    draw.via_stack(101.5, tracks["xc_n"] - 0.05, 102.3, tracks["xc_n"] + 0.45, 2, 4)
    draw.via(89.6, 10.25, 1, 2)
    draw.rect(MET2, 89.4, 10.0, 103.5, 10.5)
    draw.via_stack(102.7, 9.9, 103.5, 10.6, 2, 4)
    draw.rect(MET4, 102.7, 9.9, 103.5, 57.0)
    draw.rect(MET4, 99.0, 55.0, 103.5, 57.0)
    draw.via_stack(102.7, tracks["xc_p"] - 0.05, 103.5, tracks["xc_p"] + 0.45, 2, 4)

    # bring the coupling gate capacitor tops to their tracks
    draw.rect(MET4, 96.0, 14.0, 99.1, 15.0)
    draw.via_stack(98.5, 14.0, 99.1, 14.6, 1, 4)
    draw.rect(MET1, 98.5, 14.0, 98.9, tracks["gcp_n"] + 0.4)
    draw.via(98.7, tracks["gcp_n"] + 0.2, 1, 2)
    draw.rect(MET4, 96.0, 3.0, 100.4, 4.0)
    draw.via_stack(99.8, 3.0, 100.4, 3.6, 1, 4)
    draw.rect(MET1, 99.8, 3.0, 100.2, tracks["gcp_p"] + 0.4)
    draw.via(100.0, tracks["gcp_p"] + 0.2, 1, 2)

    draw.rect(BOUNDARY, 0.0, 0.0, width, height)
    return cell, pins


# Assembly

CENTRE = 110.5
CENTRING_SIDE = 14.2
BANK_Y = 12.0
CORE_Y = 64.0


def draw_honquad_core(layout, qvco, bank, doubler):
    cell = layout.create_cell("honquad_core")
    draw = Drawing(layout, cell)
    pins = {}
    qvco_cell, qvco_pins = qvco
    bank_cell, bank_pins = bank
    doubler_cell, doubler_pins = doubler

    def flip(x):
        return 2 * CENTRE - x

    def both(layer, x1, y1, x2, y2):
        draw.rect(layer, x1, y1, x2, y2)
        draw.rect(layer, flip(x1), y1, flip(x2), y2)

    def both_via(x1, y1, x2, y2, low, high):
        draw.via_stack(x1, y1, x2, y2, low, high)
        draw.via_stack(flip(x2), y1, flip(x1), y2, low, high)

    # place the halves, I on the left and Q mirrored on the right
    core_top = CORE_Y + qvco_cell.dbbox().height()
    doubler_y = core_top + 8.0
    mirror = db.DTrans(db.DTrans.M90)
    for child, y in ((bank_cell, BANK_Y), (qvco_cell, CORE_Y), (doubler_cell, doubler_y)):
        cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(0, y)))
        cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(2 * CENTRE, y) * mirror))

    def placed(pin_list, y):
        return [(layer, box.moved(db.DVector(0, y))) for layer, box in pin_list]

    # give every bias and control net a bus along the bottom edge
    buses = ["vtail", "vgsw", "vvar", "vtune", "vbias", "b0", "b1", "b2", "b3", "vdd", "vss"]
    bus_y = {net: 1.0 + index for index, net in enumerate(buses)}
    spans = {net: [] for net in buses}

    def drop(net, x1, x2, top):
        both(MET2, x1, bus_y[net], x2, top)
        both_via(x1, bus_y[net], x2, bus_y[net] + 0.5, 2, 3)
        spans[net] += [x1, x2, flip(x1), flip(x2)]

    # tie the bank tank straps to the core straps
    bank_top = BANK_Y + bank_cell.dbbox().height()
    both_via(0.0, bank_top - 1.5, 32.5, bank_top, 4, 5)
    both(MET5, 0.0, bank_top - 1.5, 32.5, bank_top + 0.4)
    both(MET5, 0.0, bank_top - 1.5, 2.8, CORE_Y)
    both_via(34.6, bank_top - 1.5, 67.5, bank_top, 4, 5)
    both(MET5, 34.6, bank_top - 1.5, 84.2, bank_top + 0.4)
    both(MET5, 81.4, bank_top - 1.5, 84.2, CORE_Y)

    # run the core biases along the channel under the core and down beside the bank
    levels = {"vgsw": (62.7, 90.5), "vvar": (61.7, 89.0), "vtune": (60.7, 87.5), "vtail": (59.7, 86.0)}
    for net, (y, turn) in levels.items():
        layer, box = placed(qvco_pins[net], CORE_Y)[0]
        both(MET3, box.left, y, box.right, CORE_Y)
        both_via(box.left, y, box.right, y + 0.5, 2, 3)
        both(MET2, box.left, y, turn + 0.5, y + 0.5)
        drop(net, turn, turn + 0.5, y + 0.5)
    drop("vss", 96.2, 97.2, CORE_Y + 0.8)

    # drop the bank controls and supplies
    for net in ("b0", "b1", "b2", "b3", "vss"):
        layer, box = placed(bank_pins[net], BANK_Y)[0]
        drop(net, box.left, box.right, box.top)
    layer, box = placed(bank_pins["vdd"], BANK_Y)[0]
    both_via(34.85, box.bottom, 35.35, box.top, 1, 2)
    drop("vdd", 34.85, 35.35, box.top)

    # decouple the tuning line between the banks
    mim(draw, CENTRE - 8.0, 20.0, 16, 16)
    draw.rect(MET4, 115.5, 17.0, 116.1, 21.0)
    draw.via_stack(115.5, 17.0, 116.1, 17.6, 2, 4)
    draw.rect(MET2, 115.5, bus_y["vtune"], 116.0, 17.6)
    draw.via_stack(115.5, bus_y["vtune"], 116.0, bus_y["vtune"] + 0.5, 2, 3)
    draw.rect(MET3, 116.6, 15.5, 117.4, 20.0)
    draw.via_stack(116.6, 15.5, 117.4, 16.3, 2, 3)
    draw.rect(MET2, 116.6, bus_y["vss"], 117.1, 16.3)
    draw.via_stack(116.6, bus_y["vss"], 117.1, bus_y["vss"] + 0.5, 2, 3)

    # cross the coupling inputs over the centre line to the other core's tank
    bars = {"p": (core_top + 1.6, core_top + 3.6), "n": (core_top + 5.2, core_top + 7.2)}
    columns = {1: 105.3, 2: 106.5, 3: flip(107.1), 4: flip(105.9)}
    for low, high in ((50.5, 52.5), (37.0, 39.0)):
        both(MET3, 104.0, CORE_Y + low, 104.8, CORE_Y + high)
    # I cp to tq_p, Q cp to ti_n, I cn to tq_n, Q cn to ti_p
    routes = [
        (50.6, 51.4, False, columns[3], "p"),
        (51.7, 52.4, True, columns[2], "n"),
        (37.1, 37.9, False, columns[4], "n"),
        (38.2, 38.9, True, columns[1], "p"),
    ]
    for low, high, from_q, column, bar in routes:
        low += CORE_Y
        high += CORE_Y
        start, end = (flip(104.8), flip(104.2)) if from_q else (104.2, 104.8)
        draw.via_stack(start, low, end, high, 3, 4)
        draw.rect(MET4, min(start, column), low, max(end, column + 0.6), high)
        draw.via_stack(column, low, column + 0.6, high, 3, 4)
        bar_low, bar_high = bars[bar]
        draw.rect(MET3, column, low, column + 0.6, bar_high - 0.2)
        draw.via_stack(column, bar_low + 0.2, column + 0.6, bar_high - 0.2, 3, 4)
        draw.via_stack(column - 0.5, bar_low + 0.2, column + 1.1, bar_high - 0.2, 4, 5)

    # run the tank bars from the coil edge to the centre, the tn strap passing under the tp bar
    draw.rect(MET5, 0.0, bars["p"][0], columns[1] + 1.1, bars["p"][1])
    draw.rect(MET5, 0.0, bars["n"][0], columns[2] + 1.1, bars["n"][1])
    draw.rect(MET5, columns[3] - 0.5, bars["p"][0], 2 * CENTRE, bars["p"][1])
    draw.rect(MET5, columns[4] - 0.5, bars["n"][0], 2 * CENTRE, bars["n"][1])
    both(MET5, 0.0, core_top, 2.8, bars["p"][1])
    both(MET4, 81.6, core_top - 3.0, 84.0, bars["n"][1])
    both_via(81.6, bars["n"][0], 84.0, bars["n"][1], 4, 5)
    for net, bar in (("ti_p", "p"), ("ti_n", "n")):
        low, high = bars[bar]
        pin(pins, MET5, (0.0, low, 2.0, high), net)
        pin(pins, MET5, (flip(2.0), low, flip(0.0), high), net.replace("ti", "tq"))

    # drop the doubler tank straps to the bars
    for net, legs in (("tp", (8.0, 26.5)), ("tn", (31.5, 50.0))):
        layer, box = placed(doubler_pins[net], doubler_y)[0]
        low, high = bars[net[1]]
        for x in legs:
            both(MET4, x, low + 0.2, x + 3.0, box.top)
            both_via(x, low + 0.2, x + 3.0, high - 0.2, 4, 5)

    # run the doubler bias, supply and ground along the channel and down the centre
    verticals = {"vbias": 107.6, "vdd": 108.4, "vss": 109.2}
    layer, box = placed(doubler_pins["vbias"], doubler_y)[0]
    both_via(box.left, box.bottom, box.right, box.top, 1, 2)
    both(MET2, box.left, core_top + 3.0, box.right, box.top)
    both(MET2, box.left, core_top + 3.0, verticals["vbias"] + 0.4, core_top + 3.4)
    drop("vbias", verticals["vbias"], verticals["vbias"] + 0.4, core_top + 3.4)
    layer, box = placed(doubler_pins["vdd"], doubler_y)[0]
    both(MET2, box.left, core_top + 4.0, box.right, box.top)
    both(MET2, box.left, core_top + 4.0, verticals["vdd"] + 0.4, core_top + 4.4)
    drop("vdd", verticals["vdd"], verticals["vdd"] + 0.4, core_top + 4.4)
    for layer, box in placed(doubler_pins["vss"], doubler_y):
        both_via(box.left, box.bottom, box.right, box.top, 1, 2)
        both(MET1, box.left, core_top + 6.5, box.right, box.top)
    both(MET1, 0.34, core_top + 6.5, verticals["vss"] + 0.4, core_top + 6.9)
    both_via(verticals["vss"], core_top + 6.5, verticals["vss"] + 0.4, core_top + 6.9, 1, 2)
    drop("vss", verticals["vss"], verticals["vss"] + 0.4, core_top + 6.9)

    # place the centring capacitors, two halves per tank with their plates crossed
    fix_y = core_top + 9.6
    for x, bottom_bar, top_bar, tab in ((72.0, "n", "p", 6.0), (89.5, "p", "n", 11.0)):
        for left in (x, flip(x + CENTRING_SIDE)):
            mim(draw, left, fix_y, CENTRING_SIDE, CENTRING_SIDE)
        low, high = bars[bottom_bar]
        both(MET3, x + 1.0, low + 0.2, x + 3.0, fix_y)
        both_via(x + 1.0, low + 0.2, x + 3.0, high - 0.2, 3, 5)
        low, high = bars[top_bar]
        both(MET4, x + tab, low + 0.2, x + tab + 2.0, fix_y + 1.0)
        both_via(x + tab, low + 0.2, x + tab + 2.0, high - 0.2, 4, 5)

    # place the output tank capacitor halves with their plates crossed
    out_top = doubler_y + doubler_cell.dbbox().height()
    upper = (CENTRE - 3.675, out_top - 11.0)
    lower = (CENTRE - 3.675, upper[1] - 1.7 - 7.35)
    mim(draw, upper[0], upper[1], 7.35, 7.35)
    mim(draw, lower[0], lower[1], 7.35, 7.35)
    for name, top_y, bottom_y in (("outp", upper[1], lower[1]), ("outn", lower[1], upper[1])):
        sign = -1 if name == "outp" else 1
        riser = sorted((CENTRE + sign * 6.5, CENTRE + sign * 8.0))
        draw.rect(MET4, riser[0], lower[1] + 2.0, riser[1], out_top)
        plate = sorted((CENTRE, CENTRE + sign * 6.5))
        draw.rect(MET4, plate[0], top_y + 3.0, plate[1], top_y + 4.0)
        draw.rect(MET3, min(riser[0], CENTRE + sign * 3.5), bottom_y + 2.0, max(riser[1], CENTRE + sign * 3.5),
                  bottom_y + 4.0)
        draw.via_stack(riser[0], bottom_y + 2.0, riser[1], bottom_y + 4.0, 3, 4)
        layer, box = placed(doubler_pins["out"], doubler_y)[0]
        if name == "outn":
            box = db.DBox(flip(box.right), box.bottom, flip(box.left), box.top)
        draw.rect(MET4, min(box.left, riser[0]), box.bottom, max(box.right, riser[1]), box.top)
        pin(pins, MET4, (box.left, box.top - 1.0, box.right, box.top), name)

    # take the centre taps at the coil edges
    layer, box = placed(doubler_pins["ct"], doubler_y)[0]
    pin(pins, MET4, (box.left, box.bottom, box.right, box.top), "ct_i")
    pin(pins, MET4, (flip(box.right), box.bottom, flip(box.left), box.top), "ct_q")

    # draw the buses with their pins
    pin_x = 97.8
    for net in buses:
        y = bus_y[net]
        draw.rect(MET3, min(spans[net] + [pin_x]) - 0.2, y, max(spans[net] + [pin_x + 0.4]) + 0.2, y + 0.5)
        draw.rect(MET2, pin_x, 0.0, pin_x + 0.4, y + 0.5)
        draw.via_stack(pin_x, y, pin_x + 0.4, y + 0.5, 2, 3)
        pin(pins, MET2, (pin_x, 0.0, pin_x + 0.4, 0.5), net)
        pin_x += 0.9

    # label the ports
    for name, boxes in pins.items():
        for layer, box in boxes:
            draw.label(layer, box.center().x, box.center().y, name)
    return cell, pins


def main():
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/honquad_core.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    blocks = {}
    for name, draw_block in (("qvco_core", draw_qvco_core), ("band_bank", draw_band_bank), ("doubler", draw_doubler)):
        print(f"drawing {name}")
        blocks[name] = draw_block(layout)
    print("assembling honquad_core")
    cell, _pins = draw_honquad_core(layout, blocks["qvco_core"], blocks["band_bank"], blocks["doubler"])
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    box = cell.dbbox()
    print(f"wrote {target}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
