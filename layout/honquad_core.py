#!/usr/bin/env python3
"""Honquad drawn core."""

import sys
from pathlib import Path

import klayout.db as db

import bank_doubler

# Layers (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
HVTP = (78, 44)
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
METALS = [LI, MET1, MET2, MET3, MET4, MET5]
LABELS = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5), MET5: (72, 5)}

# Cut size, space and the enclosure by the metal below and above
VIAS = [
    (MCON, 0.17, 0.19, 0.0, 0.06),
    (VIA1, 0.15, 0.17, 0.085, 0.085),
    (VIA2, 0.20, 0.20, 0.085, 0.085),
    (VIA3, 0.20, 0.20, 0.09, 0.09),
    (VIA4, 0.80, 0.80, 0.19, 0.31),
]

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


# Drawing primitives


def rect(cell, layer, x1, y1, x2, y2):
    left, right = sorted((snap(x1), snap(x2)))
    bottom, top = sorted((snap(y1), snap(y2)))
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(left, bottom, right, top))
    return (left, bottom, right, top)


def label(cell, layer, x, y, text):
    cell.shapes(cell.layout().layer(*LABELS[layer])).insert(db.DText(text, snap(x), snap(y)))


def cuts(cell, layer, x1, y1, x2, y2, size, space):
    """Fill a box with a centred array of square cuts."""
    pitch = size + space
    columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = snap((x1 + x2) / 2 - (columns * pitch - space) / 2)
    y0 = snap((y1 + y2) / 2 - (rows * pitch - space) / 2)
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * pitch
            y = y0 + row * pitch
            rect(cell, layer, x, y, x + size, y + size)


def via(cell, x1, y1, x2, y2, low, high):
    """Join metal levels low to high (li 0 to met5 5) over one box."""
    for level in range(low, high):
        cut, size, space, below, above = VIAS[level]
        enclosure = max(below, above)
        rect(cell, METALS[level], x1, y1, x2, y2)
        rect(cell, METALS[level + 1], x1, y1, x2, y2)
        cuts(cell, cut, x1 + enclosure, y1 + enclosure, x2 - enclosure, y2 - enclosure, size, space)


def via_at(cell, x, y, low, high, width=0.0, height=0.0):
    """A via stack centred on a point, at least as large as the upper metal needs."""
    half_x = max(width / 2, 0.8 if high == 5 else 0.2 if high >= 3 else 0.165)
    half_y = max(height / 2, half_x)
    via(cell, x - half_x, y - half_y, x + half_x, y + half_y, low, high)


# Devices


def sd_column(cell, x, y1, y2, metal=True):
    """Contact a source or drain strip from diffusion up to met1."""
    rect(cell, LI, x - 0.085, y1, x + 0.085, y2)
    cuts(cell, LICON, x - 0.085, y1 + 0.1, x + 0.085, y2 - 0.1, 0.17, 0.17)
    if metal:
        rect(cell, MET1, x - 0.13, y1, x + 0.13, y2)
        cuts(cell, MCON, x - 0.085, y1 + 0.1, x + 0.085, y2 - 0.1, 0.17, 0.19)


def poly_contact(cell, x, y, metal=True):
    """Contact a poly pad centred on a point up to li, or met1; returns the met1 pad."""
    rect(cell, POLY, x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    rect(cell, LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    pad = rect(cell, LI, x - 0.165, y - 0.085, x + 0.165, y + 0.085)
    if not metal:
        return pad
    rect(cell, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    return rect(cell, MET1, x - 0.145, y - 0.115, x + 0.145, y + 0.115)


def nfet_row(cell, x, y, width, length, fingers, lvt=False):
    """Gate fingers on one diffusion with every source and drain contacted to met1.

    Returns the contact column centres and the gate x ranges; the poly runs 0.13 past the diffusion at both ends.
    """
    space = 0.33
    pitch = length + space
    total = len(fingers) * pitch + space
    rect(cell, DIFF, x, y, x + total, y + width)
    rect(cell, NSDM, x - 0.125, y - 0.125, x + total + 0.125, y + width + 0.125)
    if lvt:
        rect(cell, LVTN, x - 0.18, y - 0.18, x + total + 0.18, y + width + 0.18)
    columns = []
    gates = []
    for index in range(len(fingers) + 1):
        centre = x + index * pitch + space / 2
        columns.append(snap(centre))
        sd_column(cell, centre, y, y + width)
        if index < len(fingers):
            left = x + index * pitch + space
            gates.append((snap(left), snap(left + length)))
            rect(cell, POLY, left, y - 0.13, left + length, y + width + 0.13)
    return columns, gates


def ptap(cell, x1, y1, x2, y2):
    """A contacted p-tap strip up to met1."""
    rect(cell, TAP, x1, y1, x2, y2)
    rect(cell, PSDM, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    rect(cell, LI, x1, y1, x2, y2)
    cuts(cell, LICON, x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.17)
    rect(cell, MET1, x1, y1, x2, y2)
    cuts(cell, MCON, x1 + 0.09, y1 + 0.09, x2 - 0.09, y2 - 0.09, 0.17, 0.19)


def mim(cell, x, y, width, length):
    """cap_mim_m3_1 with its capm corner at (x, y); returns the top (met4) and bottom (met3) plates."""
    rect(cell, CAPM, x, y, x + width, y + length)
    bottom = rect(cell, MET3, x - 0.2, y - 0.2, x + width + 0.2, y + length + 0.2)
    top = rect(cell, MET4, x + 0.195, y + 0.195, x + width - 0.195, y + length - 0.195)
    cuts(cell, VIA3, x + 0.3, y + 0.3, x + width - 0.3, y + length - 0.3, 0.2, 0.2)
    return top, bottom


def res_high_po(cell, x, y, width, length):
    """A vertical res_high_po with its poly corner at (x, y); returns the lower and upper met1 heads.

    """
    body = length
    head = 2.16
    top = y + 2 * head - 0.16 + body
    rect(cell, POLY, x, y, x + width, top)
    rect(cell, POLYRES, x, y + head - 0.08, x + width, top - head + 0.08)
    rect(cell, PSDM, x - 0.11, y - 0.11, x + width + 0.11, top + 0.11)
    rect(cell, NPC, x - 0.095, y - 0.095, x + width + 0.095, top + 0.095)
    margin = max(0.46, (1.27 - width) / 2, 0.2)
    rect(cell, RPM, x - margin, y - 0.2, x + width + margin, top + 0.2)
    slots = int((width - 0.35) / 0.53 + 1e-6) + 1
    first = x + width / 2 - (slots * 0.53 - 0.34) / 2
    heads = []
    for bottom in (y, top - head):
        for slot in range(slots):
            left = first + slot * 0.53
            rect(cell, LICON, left, bottom + 0.08, left + 0.19, bottom + 2.08)
        rect(cell, LI, x, bottom, x + width, bottom + head)
        cuts(cell, MCON, x, bottom + 0.1, x + width, bottom + head - 0.1, 0.17, 0.19)
        heads.append(rect(cell, MET1, x + 0.03, bottom + 0.03, x + width - 0.03, bottom + head - 0.03))
    return heads


def varactor_row(cell, x, y, sides):
    """cap_var_lvt fingers w=10 l=0.5 across one n-tap; sides lists 'p' (gate contacted on top) or 'n' (below).

    Returns the tap column centres, the p and n gate pads and the tap's box; the caller draws the n-well.
    """
    pitch = 1.18
    total = len(sides) * pitch + 0.17
    rect(cell, TAP, x, y, x + total + 0.12, y + 10)
    rect(cell, NSDM, x - 0.125, y - 0.125, x + total + 0.245, y + 10.125)
    columns = []
    pads = {"p": [], "n": []}
    for index in range(len(sides) + 1):
        centre = x + 0.06 + 0.085 + index * pitch
        columns.append(snap(centre))
        sd_column(cell, centre, y, y + 10)
        if index < len(sides):
            left = centre + 0.085 + 0.255
            gate_x = left + 0.25
            if sides[index] == "p":
                rect(cell, POLY, left, y - 0.15, left + 0.5, y + 10.44)
                pad = poly_contact(cell, gate_x, y + 10.36)
                rect(cell, POLY, left, y + 10.1, left + 0.5, y + 10.525)
            else:
                rect(cell, POLY, left, y - 0.44, left + 0.5, y + 10.15)
                pad = poly_contact(cell, gate_x, y - 0.36)
                rect(cell, POLY, left, y - 0.525, left + 0.5, y - 0.1)
            pads[sides[index]].append(pad)
    return columns, pads, (x, y, x + total + 0.12, y + 10)


def via1_at(cell, x, y):
    rect(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    rect(cell, MET2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def pin(cell, layer, box, text, pins):
    """Keep a port's metal box for the level above."""
    pins.setdefault(text, []).append((layer, db.DBox(*box)))


def label_pins(cell, pins):
    """Label every kept port box on its metal."""
    for text, boxes in pins.items():
        for layer, box in boxes:
            label(cell, layer, box.center().x, box.center().y, text)


# QVCO core


def draw_qvco_core(layout):
    cell = layout.create_cell("qvco_core")
    pins = {}
    height = 60.0
    width = 104.0

    # tank columns: tp on the left, tn on the right, mirrored about x = 42.1
    def mirror(x):
        return 84.2 - x

    plates = {}
    for side, sign in (("p", 1), ("n", -1)):
        def at(x1, x2):
            return (x1, x2) if sign > 0 else (mirror(x2), mirror(x1))

        cx = at(14.0, 28.0)
        cv = at(3.0, 28.0)
        plates["cx_" + ("n" if side == "p" else "p")] = mim(cell, cx[0], 1.5, 14, 14)
        plates["cv_" + side + "2"] = mim(cell, cv[0], 17.0, 25, 20)
        plates["cv_" + side + "1"] = mim(cell, cv[0], 38.5, 25, 20)
        sheet = at(0.0, 28.2)
        rect(cell, MET3, sheet[0], 1.3, sheet[1], 58.7)
        tab = at(0.2, 2.6)
        via(cell, tab[0], 17.0, tab[1], 58.5, 3, 5)
        strap = at(0.0, 2.8)
        net = "t" + side
        rect(cell, MET5, strap[0], 0.0, strap[1], height)
        pin(cell, MET5, (strap[0], height - 2.0, strap[1], height), net, pins)
        pin(cell, MET5, (strap[0], 0.0, strap[1], 2.0), net, pins)

    # coupling column
    plates["cc_n"] = mim(cell, 86.0, 30.0, 14, 14)
    plates["cc_p"] = mim(cell, 86.0, 45.6, 14, 14)
    pin(cell, MET3, rect(cell, MET3, 100.2, 50.5, width, 52.5), "cp", pins)
    pin(cell, MET3, rect(cell, MET3, 100.2, 37.0, width, 39.0), "cn", pins)
    plates["cg_p"] = mim(cell, 92.5, 2.0, 4.5, 4.5)
    plates["cg_n"] = mim(cell, 92.5, 12.5, 4.5, 4.5)
    rect(cell, MET3, 92.3, 1.0, 97.2, 17.2)

    # bottom rail and pins
    rail = rect(cell, MET2, 39.5, 0.0, 97.2, 0.8)
    pin(cell, MET2, (39.5, 0.0, 41.5, 0.8), "vss", pins)
    via(cell, 92.4, 1.05, 97.1, 1.85, 2, 3)
    rect(cell, MET2, 92.4, 0.0, 97.1, 1.85)

    # tail: two rows of 15 fingers, gates joined by a bar between the rows
    tail_x = 40.6
    row_b, gates_b = nfet_row(cell, tail_x, 2.6, 8.0, 0.5, [1] * 15)
    row_a, gates_a = nfet_row(cell, tail_x, 12.2, 8.0, 0.5, [1] * 15)
    rect(cell, POLY, gates_b[0][0], 10.7, gates_b[-1][1], 12.1)
    bar_left = gates_b[0][0]
    bar_right = gates_b[-1][1]
    cuts(cell, LICON, bar_left + 0.1, 11.315, bar_right - 0.1, 11.485, 0.17, 0.17)
    rect(cell, NPC, bar_left, 11.2, bar_right, 11.6)
    rect(cell, LI, bar_left + 0.02, 11.315, bar_right - 0.02, 11.485)
    cuts(cell, MCON, bar_left + 0.1, 11.315, bar_right - 0.1, 11.485, 0.17, 0.19)
    rect(cell, MET1, 38.3, 11.2, bar_right, 11.6)
    via(cell, 38.3, 11.1, 38.9, 11.7, 1, 3)
    pin(cell, MET3, rect(cell, MET3, 38.3, 0.0, 38.9, 11.7), "vtail", pins)

    # tail strips over the rows
    for columns, bottom in ((row_b, 2.6), (row_a, 12.2)):
        rect(cell, MET2, 39.74, bottom, 54.24, bottom + 3.8)
        rect(cell, MET2, tail_x, bottom + 4.2, columns[-1] + 0.13, bottom + 8.0)
        for index, x in enumerate(columns):
            low = bottom if index % 2 == 0 else bottom + 4.2
            cuts(cell, VIA1, x - 0.075, low + 0.1, x + 0.075, low + 3.7, 0.15, 0.17)

    # substrate taps around the tail and the core row
    ptap(cell, 39.74, 1.76, 54.24, 2.26)
    ptap(cell, 39.74, 2.26, 40.24, 10.5)
    ptap(cell, 39.74, 12.3, 40.24, 24.38)
    ptap(cell, 53.74, 2.26, 54.24, 24.38)
    for x in (39.74, 46.5, 53.74):
        rect(cell, MET1, x, 0.1, x + 0.5, 2.26)
        cuts(cell, VIA1, x + 0.1, 0.2, x + 0.4, 0.6, 0.15, 0.17)
    for bottom in (2.6, 12.3):
        for x in (39.99, 53.99):
            cuts(cell, VIA1, x - 0.075, bottom + 0.1, x + 0.075, bottom + 3.6, 0.15, 0.17)

    # switch and coupling row: units of two fingers, common centroid, dummies at both ends
    units = ["sp", "sn", "cp", "cn", "sp", "sn", "sn", "sp", "cn", "cp", "sn", "sp"]
    fingers = [None] + [unit for unit in units for _ in range(2)] + [None]
    core_x = 40.585
    core_y = 21.38
    columns, gates = nfet_row(cell, core_x, core_y, 3.0, 0.15, fingers)
    top = core_y + 3.0
    strips = {"tn": (core_y, core_y + 0.75), "tail": (core_y + 1.1, core_y + 1.9), "tp": (core_y + 2.25, top)}
    drains = {"sp": "tp", "cp": "tp", "sn": "tn", "cn": "tn"}
    for net, (low, high) in strips.items():
        rect(cell, MET2, columns[0] - 0.13, low, columns[-1] + 0.13, high)
    for index, x in enumerate(columns):
        if index % 2 == 1 or index in (0, len(columns) - 1):
            net = "tail"
        else:
            net = drains[units[index // 2 - 1]]
        low, high = strips[net]
        cuts(cell, VIA1, x - 0.075, low + 0.085, x + 0.075, high - 0.085, 0.15, 0.17)
    for x in (42.0, 45.0, 48.6, 52.0):
        via(cell, x, strips["tail"][0], x + 0.6, strips["tail"][1], 2, 3)
        rect(cell, MET3, x, 6.8, x + 0.6, strips["tail"][1])
        for bottom in (6.8, 16.4):
            via(cell, x, bottom + 0.2, x + 0.6, bottom + 3.6, 2, 3)

    # dummies tied to the tail through their own contacts below the row
    for finger, (left, right) in ((0, (0, 1)), (len(fingers) - 1, (len(fingers) - 1, len(fingers)))):
        x1, x2 = gates[finger]
        rect(cell, POLY, x1, core_y - 0.5, x2, core_y)
        poly_contact(cell, (x1 + x2) / 2, core_y - 0.38, metal=False)
        rect(cell, LI, columns[left] - 0.085, core_y - 0.465, columns[right] + 0.085, core_y - 0.295)
        for index in (left, right):
            rect(cell, LI, columns[index] - 0.085, core_y - 0.465, columns[index] + 0.085, core_y)

    # gate tracks above the row
    tracks = {"gsw_n": 25.3, "gsw_p": 26.0, "gcp_n": 26.7, "gcp_p": 27.4, "xc_n": 28.1, "xc_p": 28.8}
    gate_nets = {"sp": "gsw_p", "sn": "gsw_n", "cp": "gcp_p", "cn": "gcp_n"}
    pad_y = top + 0.385
    for number, unit in enumerate(units):
        x1 = gates[1 + 2 * number][0]
        x2 = gates[2 + 2 * number][1]
        x = columns[2 + 2 * number]
        rect(cell, POLY, x1, top + 0.1, x2, top + 0.65)
        poly_contact(cell, x, pad_y)
        track = tracks[gate_nets[unit]]
        rect(cell, MET1, x - 0.16, pad_y - 0.115, x + 0.16, track + 0.4)
        via1_at(cell, x, track + 0.2)
    spans = {"gsw_n": (29.4, columns[-1]), "gsw_p": (34.0, 54.85), "gcp_n": (columns[0], 98.9),
             "gcp_p": (columns[0], 100.2), "xc_n": (32.0, 102.3), "xc_p": (33.0, 103.5)}
    for net, y in tracks.items():
        rect(cell, MET2, spans[net][0], y, spans[net][1], y + 0.4)

    # drains to the tank sheets
    rect(cell, MET2, 28.3, strips["tp"][0], columns[0], strips["tp"][1])
    rect(cell, MET3, 28.2, 23.45, 29.0, 24.55)
    via(cell, 28.3, strips["tp"][0], 28.9, strips["tp"][1], 2, 3)
    rect(cell, MET2, columns[-1], strips["tn"][0], 55.9, strips["tn"][1])
    rect(cell, MET3, 55.2, 21.2, 56.0, 22.4)
    via(cell, 55.3, strips["tn"][0], 55.9, strips["tn"][1], 2, 3)

    # switch gate coupling capacitors
    rect(cell, MET4, 14.2, 13.0, 28.85, 15.0)
    rect(cell, MET4, 28.25, 13.0, 28.85, 25.9)
    rect(cell, MET4, 28.25, 25.3, 30.0, 25.9)
    via(cell, 29.4, 25.25, 30.0, 25.75, 2, 4)
    rect(cell, MET4, 55.35, 13.0, 70.0, 15.0)
    rect(cell, MET4, 55.35, 13.0, 55.95, 26.6)
    rect(cell, MET4, 54.3, 26.0, 55.95, 26.6)
    via(cell, 54.3, 25.95, 54.85, 26.45, 2, 4)

    # bias resistors: rv_p rx_n rb_n rb_p rx_p rv_n
    order = ["gv_p", "gsw_n", "xc_n", "xc_p", "gsw_p", "gv_n"]
    bias = ["vvar", "vgsw", "vgsw", "vgsw", "vgsw", "vvar"]
    heads = []
    for index in range(6):
        heads.append(res_high_po(cell, 30.0 + index, 1.2, 0.35, 21))
    rect(cell, RPM, 29.54, 1.0, 35.81, 26.4)
    for index, net in enumerate(order):
        x = 30.175 + index
        upper = heads[index][1]
        if net in tracks:
            rect(cell, MET1, x - 0.145, upper[1], x + 0.145, tracks[net] + 0.4)
            via1_at(cell, x, tracks[net] + 0.2)
        low = 2.75 if bias[index] == "vvar" else 1.75
        via1_at(cell, x, low)
    rect(cell, MET2, 30.015, 1.5, 34.335, 2.0)
    rect(cell, MET2, 30.015, 2.5, 35.335, 3.0)
    via(cell, 32.0, 1.45, 32.6, 2.05, 2, 3)
    pin(cell, MET3, rect(cell, MET3, 32.0, 0.0, 32.6, 2.05), "vgsw", pins)
    via(cell, 34.6, 2.45, 35.2, 3.05, 2, 3)
    pin(cell, MET3, rect(cell, MET3, 34.6, 0.0, 35.2, 3.05), "vvar", pins)

    # varactors: forty fingers alternating between the sides, in one n-well on vtune
    var_x = 30.25
    sides = ["p", "n"] * 10
    var_columns = []
    for row_y in (31.0, 43.0):
        var_columns, var_pads, tap_box = varactor_row(cell, var_x, row_y, sides)
        p_pads = var_pads["p"]
        n_pads = var_pads["n"]
        p_y = (p_pads[0][1] + p_pads[0][3]) / 2
        n_y = (n_pads[0][1] + n_pads[0][3]) / 2
        rect(cell, MET1, 29.45, p_y - 0.15, p_pads[-1][2], p_y + 0.15)
        rect(cell, MET1, n_pads[0][0], n_y - 0.15, 54.85, n_y + 0.15)
        rect(cell, MET2, var_x, row_y + 4.0, tap_box[2], row_y + 6.0)
        for x in var_columns:
            cuts(cell, VIA1, x - 0.075, row_y + 4.1, x + 0.075, row_y + 5.9, 0.15, 0.17)
        via(cell, 37.0, row_y + 4.0, 37.6, row_y + 6.0, 2, 3)
    rect(cell, NWELL, var_x - 0.18, 30.2, tap_box[2] + 0.18, 53.8)
    pin(cell, MET3, rect(cell, MET3, 37.0, 0.0, 37.6, 49.0), "vtune", pins)

    # varactor gate collectors and the series capacitor tops
    rect(cell, MET1, 29.45, heads[0][1][1], 30.32, heads[0][1][3])
    rect(cell, MET1, 29.45, heads[0][1][1], 29.95, 53.51)
    rect(cell, MET1, 54.3, 30.49, 54.85, 45.6)
    rect(cell, MET1, 35.03, heads[5][1][1], 35.32, 30.79)
    for y in (33.0, 45.0):
        rect(cell, MET4, 27.0, y, 29.95, y + 0.6)
        via(cell, 29.4, y, 29.95, y + 0.6, 1, 4)
        rect(cell, MET4, 54.3, y, 57.2, y + 0.6)
        via(cell, 54.3, y, 54.85, y + 0.6, 1, 4)

    # coupling network: rc resistors, gate capacitors and the xc risers
    rc_heads = [res_high_po(cell, x, 8.5, 1.41, 8.5) for x in (86.5, 88.91)]
    rect(cell, RPM, 86.04, 8.3, 90.78, 21.36)
    for (lower, upper), net in zip(rc_heads, ("gcp_n", "gcp_p")):
        x = (upper[0] + upper[2]) / 2
        rect(cell, MET1, x - 0.16, upper[1], x + 0.16, tracks[net] + 0.4)
        via1_at(cell, x, tracks[net] + 0.2)
    # xc_n riser
    via1_at(cell, 87.2, 9.25)
    rect(cell, MET2, 87.0, 9.0, 102.3, 9.5)
    via(cell, 101.5, 8.9, 102.3, 9.6, 2, 4)
    rect(cell, MET4, 101.5, 8.9, 102.3, 36.0)
    rect(cell, MET4, 99.0, 34.0, 102.3, 36.0)
    via(cell, 101.5, tracks["xc_n"] - 0.05, 102.3, tracks["xc_n"] + 0.45, 2, 4)
    # xc_p riser
    via1_at(cell, 89.6, 10.25)
    rect(cell, MET2, 89.4, 10.0, 103.5, 10.5)
    via(cell, 102.7, 9.9, 103.5, 10.6, 2, 4)
    rect(cell, MET4, 102.7, 9.9, 103.5, 57.0)
    rect(cell, MET4, 99.0, 55.0, 103.5, 57.0)
    via(cell, 102.7, tracks["xc_p"] - 0.05, 103.5, tracks["xc_p"] + 0.45, 2, 4)
    # gate capacitor tops to their tracks
    rect(cell, MET4, 96.0, 14.0, 99.1, 15.0)
    via(cell, 98.5, 14.0, 99.1, 14.6, 1, 4)
    rect(cell, MET1, 98.5, 14.0, 98.9, tracks["gcp_n"] + 0.4)
    via1_at(cell, 98.7, tracks["gcp_n"] + 0.2)
    rect(cell, MET4, 96.0, 3.0, 100.4, 4.0)
    via(cell, 99.8, 3.0, 100.4, 3.6, 1, 4)
    rect(cell, MET1, 99.8, 3.0, 100.2, tracks["gcp_p"] + 0.4)
    via1_at(cell, 100.0, tracks["gcp_p"] + 0.2)

    rect(cell, BOUNDARY, 0.0, 0.0, width, height)
    return cell, pins


# Assembly

CENTRE = 110.5
BANK_Y = 12.0
CORE_Y = 64.0


def draw_honquad_core(layout, qvco, bank, doubler):
    cell = layout.create_cell("honquad_core")
    pins = {}
    qvco_cell, qvco_pins = qvco
    bank_cell, bank_pins = bank
    doubler_cell, doubler_pins = doubler

    def flip(x):
        return 2 * CENTRE - x

    def both(layer, x1, y1, x2, y2):
        rect(cell, layer, x1, y1, x2, y2)
        rect(cell, layer, flip(x1), y1, flip(x2), y2)

    def both_via(x1, y1, x2, y2, low, high):
        via(cell, x1, y1, x2, y2, low, high)
        via(cell, flip(x2), y1, flip(x1), y2, low, high)

    # place the halves, I on the left and Q mirrored on the right
    core_top = CORE_Y + qvco_cell.dbbox().height()
    doubler_y = core_top + 8.0
    mirror = db.DTrans(db.DTrans.M90)
    for child, y in ((bank_cell, BANK_Y), (qvco_cell, CORE_Y), (doubler_cell, doubler_y)):
        cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(0, y)))
        cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(2 * CENTRE, y) * mirror))

    def placed(pin_list, y):
        return [(layer, box.moved(db.DVector(0, y))) for layer, box in pin_list]

    # bottom buses, one per net, each with its pin at the bottom edge
    buses = ["vtail", "vgsw", "vvar", "vtune", "vbias", "b0", "b1", "b2", "b3", "vdd", "vss"]
    bus_y = {net: 1.0 + index for index, net in enumerate(buses)}
    spans = {net: [] for net in buses}

    def drop(net, x1, x2, top):
        both(MET2, x1, bus_y[net], x2, top)
        both_via(x1, bus_y[net], x2, bus_y[net] + 0.5, 2, 3)
        spans[net] += [x1, x2, flip(x1), flip(x2)]

    # bank tank straps up to the core straps
    bank_top = BANK_Y + bank_cell.dbbox().height()
    both_via(0.0, bank_top - 1.5, 32.5, bank_top, 4, 5)
    both(MET5, 0.0, bank_top - 1.5, 32.5, bank_top + 0.4)
    both(MET5, 0.0, bank_top - 1.5, 2.8, CORE_Y)
    both_via(34.6, bank_top - 1.5, 67.5, bank_top, 4, 5)
    both(MET5, 34.6, bank_top - 1.5, 84.2, bank_top + 0.4)
    both(MET5, 81.4, bank_top - 1.5, 84.2, CORE_Y)

    # core bias pins across the channel under the core, then down beside the bank
    levels = {"vgsw": (62.7, 90.5), "vvar": (61.7, 89.0), "vtune": (60.7, 87.5), "vtail": (59.7, 86.0)}
    for net, (y, turn) in levels.items():
        layer, box = placed(qvco_pins[net], CORE_Y)[0]
        both(MET3, box.left, y, box.right, CORE_Y)
        both_via(box.left, y, box.right, y + 0.5, 2, 3)
        both(MET2, box.left, y, turn + 0.5, y + 0.5)
        drop(net, turn, turn + 0.5, y + 0.5)
    drop("vss", 96.2, 97.2, CORE_Y + 0.8)

    # bank controls and supplies
    for net in ("b0", "b1", "b2", "b3", "vss"):
        layer, box = placed(bank_pins[net], BANK_Y)[0]
        drop(net, box.left, box.right, box.top)
    layer, box = placed(bank_pins["vdd"], BANK_Y)[0]
    both_via(34.85, box.bottom, 35.35, box.top, 1, 2)
    drop("vdd", 34.85, 35.35, box.top)

    # tuning-line decoupling capacitor between the banks
    mim(cell, CENTRE - 8.0, 20.0, 16, 16)
    rect(cell, MET4, 115.5, 17.0, 116.1, 21.0)
    via(cell, 115.5, 17.0, 116.1, 17.6, 2, 4)
    rect(cell, MET2, 115.5, bus_y["vtune"], 116.0, 17.6)
    via(cell, 115.5, bus_y["vtune"], 116.0, bus_y["vtune"] + 0.5, 2, 3)
    rect(cell, MET3, 116.6, 15.5, 117.4, 20.0)
    via(cell, 116.6, 15.5, 117.4, 16.3, 2, 3)
    rect(cell, MET2, 116.6, bus_y["vss"], 117.1, 16.3)
    via(cell, 116.6, bus_y["vss"], 117.1, bus_y["vss"] + 0.5, 2, 3)

    # coupling inputs cross the centre line to the other core's tank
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
        via(cell, start, low, end, high, 3, 4)
        rect(cell, MET4, min(start, column), low, max(end, column + 0.6), high)
        via(cell, column, low, column + 0.6, high, 3, 4)
        bar_low, bar_high = bars[bar]
        rect(cell, MET3, column, low, column + 0.6, bar_high - 0.2)
        via(cell, column, bar_low + 0.2, column + 0.6, bar_high - 0.2, 3, 4)
        via(cell, column - 0.5, bar_low + 0.2, column + 1.1, bar_high - 0.2, 4, 5)

    # tank bars from the coil edge to the centre, the tn strap jumping under the tp bar
    rect(cell, MET5, 0.0, bars["p"][0], columns[1] + 1.1, bars["p"][1])
    rect(cell, MET5, 0.0, bars["n"][0], columns[2] + 1.1, bars["n"][1])
    rect(cell, MET5, columns[3] - 0.5, bars["p"][0], 2 * CENTRE, bars["p"][1])
    rect(cell, MET5, columns[4] - 0.5, bars["n"][0], 2 * CENTRE, bars["n"][1])
    both(MET5, 0.0, core_top, 2.8, bars["p"][1])
    both(MET4, 81.6, core_top - 3.0, 84.0, bars["n"][1])
    both_via(81.6, bars["n"][0], 84.0, bars["n"][1], 4, 5)
    for net, bar in (("ti_p", "p"), ("ti_n", "n")):
        low, high = bars[bar]
        pin(cell, MET5, (0.0, low, 2.0, high), net, pins)
        pin(cell, MET5, (flip(2.0), low, flip(0.0), high), net.replace("ti", "tq"), pins)

    # doubler tank straps down to the bars in legs
    for net, legs in (("tp", (8.0, 26.5)), ("tn", (31.5, 50.0))):
        layer, box = placed(doubler_pins[net], doubler_y)[0]
        low, high = bars[net[1]]
        for x in legs:
            both(MET4, x, low + 0.2, x + 3.0, box.top)
            both_via(x, low + 0.2, x + 3.0, high - 0.2, 4, 5)

    # doubler bias, supply and ground along the channel to the centre, then down to the buses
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

    # centring capacitors, two halves per tank with their plates crossed
    fix_y = core_top + 9.6
    for x, bottom_bar, top_bar, tab in ((73.0, "n", "p", 5.0), (89.5, "p", "n", 11.0)):
        for left in (x, flip(x + 14.9)):
            mim(cell, left, fix_y, 14.9, 14.9)
        low, high = bars[bottom_bar]
        both(MET3, x + 1.0, low + 0.2, x + 3.0, fix_y)
        both_via(x + 1.0, low + 0.2, x + 3.0, high - 0.2, 3, 5)
        low, high = bars[top_bar]
        both(MET4, x + tab, low + 0.2, x + tab + 2.0, fix_y + 1.0)
        both_via(x + tab, low + 0.2, x + tab + 2.0, high - 0.2, 4, 5)

    # output tank capacitor, two halves with their plates crossed, fed from both doublers
    out_top = doubler_y + doubler_cell.dbbox().height()
    upper = (CENTRE - 3.675, out_top - 11.0)
    lower = (CENTRE - 3.675, upper[1] - 1.7 - 7.35)
    mim(cell, upper[0], upper[1], 7.35, 7.35)
    mim(cell, lower[0], lower[1], 7.35, 7.35)
    for name, top_y, bottom_y in (("outp", upper[1], lower[1]), ("outn", lower[1], upper[1])):
        sign = -1 if name == "outp" else 1
        riser = sorted((CENTRE + sign * 6.5, CENTRE + sign * 8.0))
        rect(cell, MET4, riser[0], lower[1] + 2.0, riser[1], out_top)
        plate = sorted((CENTRE, CENTRE + sign * 6.5))
        rect(cell, MET4, plate[0], top_y + 3.0, plate[1], top_y + 4.0)
        rect(cell, MET3, min(riser[0], CENTRE + sign * 3.5), bottom_y + 2.0, max(riser[1], CENTRE + sign * 3.5),
             bottom_y + 4.0)
        via(cell, riser[0], bottom_y + 2.0, riser[1], bottom_y + 4.0, 3, 4)
        layer, box = placed(doubler_pins["out"], doubler_y)[0]
        if name == "outn":
            box = db.DBox(flip(box.right), box.bottom, flip(box.left), box.top)
        rect(cell, MET4, min(box.left, riser[0]), box.bottom, max(box.right, riser[1]), box.top)
        pin(cell, MET4, (box.left, box.top - 1.0, box.right, box.top), name, pins)

    # centre taps at the coil edges
    layer, box = placed(doubler_pins["ct"], doubler_y)[0]
    pin(cell, MET4, (box.left, box.bottom, box.right, box.top), "ct_i", pins)
    pin(cell, MET4, (flip(box.right), box.bottom, flip(box.left), box.top), "ct_q", pins)

    # buses and their pins at the bottom edge
    pin_x = 97.8
    for net in buses:
        y = bus_y[net]
        rect(cell, MET3, min(spans[net] + [pin_x]) - 0.2, y, max(spans[net] + [pin_x + 0.4]) + 0.2, y + 0.5)
        rect(cell, MET2, pin_x, 0.0, pin_x + 0.4, y + 0.5)
        via(cell, pin_x, y, pin_x + 0.4, y + 0.5, 2, 3)
        pin(cell, MET2, (pin_x, 0.0, pin_x + 0.4, 0.5), net, pins)
        pin_x += 0.9

    label_pins(cell, pins)
    return cell, pins


def main():
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/honquad_core.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    print("drawing qvco_core")
    qvco = draw_qvco_core(layout)
    print("drawing band_bank")
    bank = bank_doubler.draw_band_bank(layout)
    print("drawing doubler")
    doubler = bank_doubler.draw_doubler(layout)
    print("assembling honquad_core")
    draw_honquad_core(layout, qvco, bank, doubler)
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
