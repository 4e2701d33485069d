#!/usr/bin/env python3
"""CAM core layout: cam_cell, cam_row and cam_array in one GDS."""

import argparse
import os

import klayout.db as db

# Layers of the kit (sg13g2.map)
LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0),
    "via3": (49, 0), "metal4": (50, 0), "boundary": (189, 4),
}
TEXT = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25), "metal4": (50, 25)}

# Cell pitch, row height and the bands of a row (um)
CW = 2.90
CH = 3.94
WL_Y = 0.25
NA = (0.50, 0.80)
NW = (1.11, 2.92)
PSD = (1.12, 2.91)
PA_Y = 1.42
PB = (2.21, 2.61)
NB = (3.35, 3.65)
CHAIN_Y = 3.50
VSS_Y = 0.65
VDD_Y = 1.57

# Row lines: layer and centre. The local lines float high through a miss, so each runs between
# supply shapes: lml0 and lml1 on Metal3 beside the rails and a VSS shield, lml2 on Metal4 over
# the shield, and win, which falls while a missed line floats, on Metal4 over the VSS rail at the
# other edge. Side by side on Metal3 they coupled half their capacitance to each other and to
# win, and a missed line fell below its sense's trip point.
TRACKS = {"lml0": ("metal3", 2.03), "lml1": ("metal3", 3.00), "lml2": ("metal4", 2.51),
          "win": ("metal4", VSS_Y)}
SHIELD_Y = 2.51
LANDING_Y = 1.11
TRACK_H = 0.10

# Cell columns: contacts c0..c4 and gates x1..x4 at 0.285 um steps
C0 = 0.30
COL = [C0 + 0.57 * i for i in range(5)]
GATE = [C0 + 0.285 + 0.57 * i for i in range(4)]

# Gaps between the segments
GAP_TAP = 1.30
GAP_FOOT = 2.10
REPLICA_GAP = 0.90


def nm(value):
    return int(round(value * 1000))


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*ld) for name, ld in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        self.cell.shapes(self.index[layer]).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, name, x, y):
        text = self.layout.layer(*TEXT[layer])
        self.cell.shapes(text).insert(db.Text(name, db.Trans(db.Point(nm(x), nm(y)))))

    def place(self, child, x, y, mirror=False):
        trans = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, nm(x), nm(y))
        self.cell.insert(db.CellInstArray(child.cell_index(), trans))

    # contact on diffusion, its first-metal pad widened in x
    def diff_contact(self, x, y, pad=0.21):
        self.square("cont", x, y, 0.16)
        self.box("metal1", x - pad, y - 0.08, x + pad, y + 0.08)

    # contact on poly with its pad
    def poly_contact(self, x, y, metal_x=True):
        self.square("gatpoly", x, y, 0.30)
        self.square("cont", x, y, 0.16)
        if metal_x:
            self.box("metal1", x - 0.13, y - 0.08, x + 0.13, y + 0.08)
        else:
            self.box("metal1", x - 0.08, y - 0.13, x + 0.08, y + 0.13)

    def via1(self, x, y, m2_pad=True):
        self.square("via1", x, y, 0.19)
        self.box("metal1", x - 0.21, y - 0.11, x + 0.21, y + 0.11)
        if m2_pad:
            self.square("metal2", x, y, 0.40)

    # second metal up to fourth through a small third-metal pad
    def landing(self, x, y):
        self.square("via2", x, y, 0.19)
        self.box("metal3", x - 0.375, y - 0.10, x + 0.375, y + 0.10)
        self.square("via3", x, y, 0.19)

    def via2(self, x, y):
        self.square("via2", x, y, 0.19)
        self.square("metal2", x, y, 0.40)

    # first metal down to a third-metal line
    def stack(self, x, y):
        self.via1(x, y)
        self.via2(x, y)

    # diffusion tie: n in the well, p with its implant outside it
    def tap(self, x, y, kind):
        self.square("activ", x, y, 0.36)
        self.diff_contact(x, y)
        if kind == "p":
            self.square("psd", x, y, 0.50)

    # one transistor with a vertical gate; returns the contact centres and the gate x
    def mos(self, x0, y0, width, length, kind, contacts=1):
        gap = 0.11 if width >= 0.30 else 0.14
        left = x0 + 0.15
        gate = left + 0.08 + gap + length / 2
        right = gate + length / 2 + gap + 0.08
        height = max(width, 0.30)
        self.box("activ", x0, y0, left + 0.15, y0 + height)
        self.box("activ", right - 0.15, y0, right + 0.15, y0 + height)
        self.box("activ", left + 0.15, y0, right - 0.15, y0 + width)
        self.box("gatpoly", gate - length / 2, y0 - 0.18, gate + length / 2, y0 + width + 0.18)
        rows = []
        if contacts == 1 or height < 0.64:
            rows = [y0 + 0.15]
        else:
            rows = [y0 + 0.15, y0 + height - 0.15]
        for y in rows:
            for x in (left, right):
                self.square("cont", x, y, 0.16)
        for x in (left, right):
            self.box("metal1", x - 0.08, rows[0] - 0.13, x + 0.08, rows[-1] + 0.13)
        if kind == "p":
            self.box("psd", x0 - 0.30, y0 - 0.30, right + 0.45, y0 + height + 0.30)
        return left, gate, right, rows


def draw_cell(layout):
    cell = layout.create_cell("cam_cell")
    d = Drawing(layout, cell)
    c0, c1, c2, c3, c4 = COL
    x1, x2, x3, x4 = GATE

    # storage and access diffusion
    d.box("activ", c0 - 0.15, NA[0], c4 + 0.15, NA[0] + 0.20)
    d.box("activ", c0 - 0.15, NA[0], c0 + 0.15, NA[1])
    d.box("activ", c1 - 0.15, NA[0], c3 + 0.15, NA[1])
    d.box("activ", c4 - 0.15, NA[0], c4 + 0.15, NA[1])

    # pull-ups, 0.15 um channels between full-height contact regions
    d.box("activ", c1 - 0.15, PA_Y, c3 + 0.15, PA_Y + 0.15)
    for x in (c1, c2, c3):
        d.box("activ", x - 0.15, PA_Y, x + 0.15, PA_Y + 0.30)

    # compare devices and match device
    d.box("activ", c1 - 0.15, PB[0], c3 + 0.15, PB[1])
    d.box("activ", c2 - 0.405, NB[0], c2 + 0.405, NB[1])

    # word-line gates, from their contacts over the access channels
    for x in (x1, x4):
        d.box("gatpoly", x - 0.065, WL_Y, x + 0.065, NA[0] + 0.20 + 0.18)
        d.poly_contact(x, WL_Y)

    # storage gates through pull-downs, pull-ups and compare devices
    for x in (x2, x3):
        d.box("gatpoly", x - 0.065, NA[0] - 0.18, x + 0.065, PB[1] + 0.18)

    # cross-coupling contacts, set off the gate lines toward the middle
    d_jog = (c2 + 0.13, (NA[1] + PA_Y) / 2)
    db_jog = (c2 - 0.13, 1.97)
    d.box("gatpoly", x3, d_jog[1] - 0.15, d_jog[0], d_jog[1] + 0.15)
    d.poly_contact(*d_jog)
    d.box("gatpoly", db_jog[0], db_jog[1] - 0.15, x2, db_jog[1] + 0.15)
    d.poly_contact(*db_jog)

    # match gate with its contact below the device
    b_contact = (c2, 3.12)
    d.box("gatpoly", c2 - 0.065, b_contact[1], c2 + 0.065, NB[1] + 0.18)
    d.poly_contact(*b_contact)

    # diffusion contacts
    na_y = NA[0] + 0.15
    pa_y = PA_Y + 0.15
    pb_y = (PB[0] + PB[1]) / 2
    for x in (c0, c2, c4):
        d.diff_contact(x, na_y)
    for x in (c1, c3):
        d.square("cont", x, na_y, 0.16)
        d.square("cont", x, pa_y, 0.16)
    d.diff_contact(c2, pa_y)
    for x in (c1, c3):
        d.diff_contact(x, pb_y)
    d.square("cont", c2, pb_y, 0.16)
    mt, mb = c2 - 0.255, c2 + 0.255
    d.square("cont", mt, CHAIN_Y, 0.16)
    d.square("cont", mb, CHAIN_Y, 0.16)

    # storage nodes: d up the c1 column to the x3 gate, db up c3 to the x2 gate
    d.box("metal1", c1 - 0.08, na_y - 0.13, c1 + 0.08, pa_y + 0.13)
    d.box("metal1", c1 - 0.08, d_jog[1] - 0.08, d_jog[0] + 0.13, d_jog[1] + 0.08)
    d.box("metal1", c3 - 0.08, na_y - 0.13, c3 + 0.08, db_jog[1] + 0.08)
    d.box("metal1", db_jog[0] - 0.13, db_jog[1] - 0.08, c3 + 0.08, db_jog[1] + 0.08)

    # compare node b up to the match gate
    d.box("metal1", c2 - 0.08, pb_y - 0.13, c2 + 0.08, b_contact[1] + 0.08)

    # chain stubs to the cell edges
    d.box("metal1", 0, CHAIN_Y - 0.08, mt + 0.13, CHAIN_Y + 0.08)
    d.box("metal1", mb - 0.13, CHAIN_Y - 0.08, CW, CHAIN_Y + 0.08)

    # word line along the row
    d.box("metal1", 0, WL_Y - 0.08, CW, WL_Y + 0.08)

    # columns, with the bit and search lines dropped onto them
    for x in (c0, c1, c3, c4):
        d.box("metal2", x - 0.11, 0, x + 0.11, CH)
    d.via1(c0, na_y, m2_pad=False)
    d.via1(c4, na_y, m2_pad=False)
    d.via1(c1, pb_y, m2_pad=False)
    d.via1(c3, pb_y, m2_pad=False)

    # supplies up to the row's third-metal rails
    d.stack(c2, na_y)
    d.stack(c2, pa_y)

    # well and implant
    d.box("nwell", 0, NW[0], CW, NW[1])
    d.box("psd", 0, PSD[0], CW, PSD[1])
    d.box("boundary", 0, 0, CW, CH)
    return cell


def rails(d, x0, x1):
    d.box("metal3", x0, VSS_Y - 0.15, x1, VSS_Y + 0.15)
    d.box("metal3", x0, VDD_Y - 0.15, x1, VDD_Y + 0.15)
    d.box("metal3", x0, CH - 0.58, x1, CH + 0.58)


def draw_row(layout, cam_cell, plan):
    cell = layout.create_cell("cam_row")
    d = Drawing(layout, cell)

    # periphery at the row start, then four segments of four cells
    x = draw_periphery(d, plan)
    order = [[3, 2, 1, 0], [7, 6, 5, 4], [11, 10, 9, 8], [15, 14, 13, 12]]
    starts = []
    for segment, bits in enumerate(order):
        starts.append(x)
        for bit in bits:
            d.place(cam_cell, x, 0)
            plan["column_x"][bit] = x
            x += CW
        if segment == 0:
            x = draw_tap_gap(d, x, plan)
        else:
            x = draw_foot_gap(d, x, plan, segment - 1, last=(segment == 3))
    width = x

    # rails and row lines along the whole row
    rails(d, 0, width)
    for name, end in plan["track_end"].items():
        layer, y = TRACKS[name]
        start = 0 if layer == "metal3" else plan["first_cell"]
        d.box(layer, start, y - TRACK_H, end + 0.145, y + TRACK_H)

    # VDD shield on Metal4 over the VDD rail, between win and lml2
    d.box("metal4", plan["first_cell"], VDD_Y - TRACK_H, width, VDD_Y + TRACK_H)
    for x0 in [plan["first_cell"] + 0.30] + plan["gap_centres"] + [width - 0.30]:
        d.square("via3", x0, VDD_Y, 0.19)

    # VSS shield between the local lines, open around the lml2 landing
    for x0, x1 in ((0, plan["shield_break"][0]), (plan["shield_break"][1], width)):
        d.box("metal3", x0, SHIELD_Y - TRACK_H, x1, SHIELD_Y + TRACK_H)
    d.box("metal1", 0, WL_Y - 0.08, starts[0], WL_Y + 0.08)
    d.box("nwell", 0, NW[0], width, NW[1] - 0.28)

    # ports
    for bit, x0 in plan["column_x"].items():
        d.label("metal2", f"bl{bit}", x0 + COL[0], CH / 2)
        d.label("metal2", f"blb{bit}", x0 + COL[4], CH / 2)
        d.label("metal2", f"sl{bit}", x0 + COL[1], CH / 2)
        d.label("metal2", f"slb{bit}", x0 + COL[3], CH / 2)
    d.label("metal1", "wl", 0.10, WL_Y)
    for name, (layer, y) in TRACKS.items():
        d.label(layer, name, 0.10 if layer == "metal3" else plan["first_cell"] + 0.10, y)
    d.label("metal3", "VDD", 0.10, VDD_Y)
    d.label("metal3", "VSS", 0.10, VSS_Y)
    d.box("boundary", 0, 0, width, CH)
    return cell, width


def draw_periphery(d, plan):
    """ML1 precharge, keeper, sense inverter and hold capacitor; returns the first cell's x."""
    # precharge, pre_n gate contact above it with the port to the row start
    pre_left, pre_gate, pre_right, _ = d.mos(1.00, PA_Y, 0.60, 0.13, "p")
    pre_contact = pre_gate - 0.40
    d.box("gatpoly", pre_gate - 0.065, PA_Y + 0.60, pre_gate + 0.065, 2.35)
    d.box("gatpoly", pre_contact, 2.20, pre_gate + 0.065, 2.50)
    d.poly_contact(pre_contact, 2.35)
    d.box("metal1", 0, 2.35 - 0.08, pre_contact + 0.13, 2.35 + 0.08)
    d.label("metal1", "pre_n", 0.10, 2.35)

    # keeper, weak and long, gated by the sense output
    keep_x0 = pre_right + 0.45
    keep_left, keep_gate, keep_right, _ = d.mos(keep_x0, PA_Y, 0.15, 0.50, "p")

    # sense inverter: output on its left, supplies on its right
    sense_x0 = keep_right + 0.45
    sn_out, sense_gate, sn_src, _ = d.mos(sense_x0, PA_Y, 0.30, 0.13, "p")
    d.mos(sense_x0, NB[0], 0.30, 0.13, "n")
    d.box("gatpoly", sense_gate - 0.065, PA_Y + 0.30, sense_gate + 0.065, NB[0])

    # hold capacitor, two fingers with source and drain on VSS
    hold_x0 = sn_src + 0.50
    h_left, h_gate0, h_mid, _ = d.mos(hold_x0, NB[0], 0.30, 0.50, "n")
    h_mid2, h_gate1, h_right, _ = d.mos(h_mid - 0.15, NB[0], 0.30, 0.50, "n")

    # match line bus on second metal
    bus_y = 2.60
    chain_x = h_right + 0.55
    first_cell = chain_x + 0.45
    d.box("metal2", pre_right - 0.20, bus_y - 0.11, chain_x + 0.20, bus_y + 0.11)
    d.label("metal2", "ml1", chain_x, bus_y)
    plan["ml1_label"] = (chain_x, bus_y)
    plan["first_cell"] = first_cell

    # drains of precharge and keeper up to the bus
    for x in (pre_right, keep_right):
        d.box("metal1", x - 0.08, PA_Y + 0.02, x + 0.08, bus_y)
        d.via1(x, bus_y, m2_pad=False)

    # sense, hold gates on the bus
    sense_tap = sense_gate + 0.30
    d.box("gatpoly", sense_gate - 0.065, bus_y - 0.15, sense_tap, bus_y + 0.15)
    for x in (sense_tap, h_gate0, h_gate1):
        if x != sense_tap:
            d.box("gatpoly", x - 0.065, bus_y, x + 0.065, NB[0] - 0.18)
        d.poly_contact(x, bus_y)
        d.via1(x, bus_y, m2_pad=False)

    # chain end from the first cell down to the bus
    d.box("metal1", chain_x - 0.08, bus_y, chain_x + 0.08, CHAIN_Y + 0.08)
    d.box("metal1", chain_x - 0.08, CHAIN_Y - 0.08, first_cell, CHAIN_Y + 0.08)
    d.via1(chain_x, bus_y, m2_pad=False)

    # sense output to the keeper gate and the port
    out_y = 3.08
    d.box("metal1", sn_out - 0.08, PA_Y + 0.02, sn_out + 0.08, NB[0] + 0.28)
    d.box("gatpoly", keep_gate - 0.065, PA_Y + 0.15, keep_gate + 0.065, out_y)
    d.poly_contact(keep_gate, out_y)
    d.box("metal1", 0, out_y - 0.08, sn_out + 0.08, out_y + 0.08)
    d.label("metal1", "ml1s", 0.10, out_y)

    # supplies: sources of the p devices to VDD, n devices to the shared VSS rail
    for x in (pre_left, keep_left, sn_src):
        d.box("metal1", x - 0.08, PA_Y + 0.02, x + 0.08, VDD_Y)
        d.stack(x, VDD_Y)
    for x in (sn_src, h_left, h_mid, h_right):
        d.box("metal1", x - 0.08, NB[0] + 0.02, x + 0.08, CH)
        d.stack(x, CH)

    # ties
    d.tap(0.45, VDD_Y, "n")
    d.stack(0.45, VDD_Y)
    d.tap(0.40, CHAIN_Y, "p")
    d.box("metal1", 0.40 - 0.08, CHAIN_Y, 0.40 + 0.08, CH)
    d.stack(0.40, CH)
    d.box("nwell", 0, NW[0], first_cell, NW[1])
    return first_cell


def draw_tap_gap(d, x, plan):
    """First segment's ground end and the second segment's local line, with ties."""
    plan["gap_centres"].append(x + GAP_TAP / 2)
    xa, xb = x + 0.35, x + 1.00

    # ground end of the first segment
    d.box("metal1", x, CHAIN_Y - 0.08, xa + 0.08, CHAIN_Y + 0.08)
    d.tap(xa, CHAIN_Y, "p")
    d.box("metal1", xa - 0.08, CHAIN_Y, xa + 0.08, CH)
    d.stack(xa, CH)

    # local line of the next segment down to its track
    d.box("metal1", xb - 0.13, CHAIN_Y - 0.08, x + GAP_TAP, CHAIN_Y + 0.08)
    d.via1(xb, CHAIN_Y, m2_pad=False)
    d.box("metal2", xb - 0.11, TRACKS["lml0"][1] - 0.145, xb + 0.11, CHAIN_Y + 0.145)
    d.square("via2", xb, TRACKS["lml0"][1], 0.19)
    plan["track_end"]["lml0"] = xb

    # well and substrate ties
    d.tap(xa, VDD_Y, "n")
    d.stack(xa, VDD_Y)
    d.tap(x + GAP_TAP / 2, VSS_Y, "p")
    d.stack(x + GAP_TAP / 2, VSS_Y)
    d.box("nwell", x, NW[0], x + GAP_TAP, NW[1])

    d.box("metal1", x, WL_Y - 0.08, x + GAP_TAP, WL_Y + 0.08)
    return x + GAP_TAP


def draw_foot_gap(d, x, plan, foot, last):
    """Foot of the segment on the left and, except at the row end, the next local line."""
    plan["gap_centres"].append(x + 1.30)
    left, gate, right, _ = d.mos(x + 0.33, 2.95, 0.70, 0.13, "n", contacts=2)

    # chain ground end on the drain
    d.box("metal1", x, CHAIN_Y - 0.08, left + 0.08, CHAIN_Y + 0.08)

    # foot gate to the win track
    win_y = 2.55
    win_x = gate - 0.25
    d.box("gatpoly", gate - 0.065, win_y, gate + 0.065, 2.95)
    d.box("gatpoly", win_x, win_y - 0.15, gate + 0.065, win_y + 0.15)
    d.poly_contact(win_x, win_y)
    d.via1(win_x, win_y, m2_pad=False)
    d.box("metal2", win_x - 0.11, LANDING_Y - 0.145, win_x + 0.11, win_y + 0.145)
    d.landing(win_x, LANDING_Y)
    d.box("metal4", win_x - 0.10, TRACKS["win"][1] - TRACK_H, win_x + 0.10, LANDING_Y + 0.145)
    plan["track_end"]["win"] = win_x

    # source to the shared VSS rail
    d.box("metal1", right - 0.08, 3.0, right + 0.08, CH)
    d.stack(right, CH)

    # next segment's local line down to its track
    if not last:
        xl = x + GAP_FOOT - 0.25
        layer, track = TRACKS[f"lml{foot + 1}"]
        d.box("metal1", xl - 0.13, CHAIN_Y - 0.08, x + GAP_FOOT, CHAIN_Y + 0.08)
        d.via1(xl, CHAIN_Y, m2_pad=False)
        d.box("metal2", xl - 0.11, min(track - 0.145, CHAIN_Y - 0.53), xl + 0.11, CHAIN_Y + 0.145)
        if layer == "metal3":
            d.square("via2", xl, track, 0.19)
        else:
            d.landing(xl, track)
            plan["shield_break"] = (xl - 0.60, xl + 0.60)
        plan["track_end"][f"lml{foot + 1}"] = xl

    # ties, and a strap joining the row's VSS rails and the shield
    d.tap(x + 1.60, VDD_Y, "n")
    d.stack(x + 1.60, VDD_Y)
    d.tap(right, VSS_Y, "p")
    d.stack(right, VSS_Y)
    d.box("metal2", right - 0.11, VSS_Y, right + 0.11, CH)
    d.square("via2", right, SHIELD_Y, 0.19)

    d.box("metal1", x, WL_Y - 0.08, x + GAP_FOOT, WL_Y + 0.08)
    return x + GAP_FOOT


def draw_array(layout, cam_cell, cam_row, plan):
    cell = layout.create_cell("cam_array")
    d = Drawing(layout, cell)
    row_x = CW + REPLICA_GAP
    right_x = row_x + plan["width"] + REPLICA_GAP
    width = right_x + CW

    for r in range(16):
        mirror = r % 2 == 1
        base = (r + 1) * CH if mirror else r * CH
        sign = -1 if mirror else 1

        def box(layer, x0, y0, x1, y1):
            d.box(layer, x0, base + sign * y0, x1, base + sign * y1)

        def square(layer, x, y, size):
            d.square(layer, x, base + sign * y, size)

        d.place(cam_row, row_x, base, mirror)
        d.place(cam_cell, 0, base, mirror)
        d.place(cam_cell, right_x, base, mirror)

        # rails over the replica columns, wells joined across the gaps
        box("metal3", 0, VSS_Y - 0.15, width, VSS_Y + 0.15)
        box("metal3", 0, VDD_Y - 0.15, width, VDD_Y + 0.15)
        box("metal3", 0, CH - 0.58, width, CH + 0.58)
        box("nwell", CW, NW[0], row_x, NW[1])
        box("nwell", row_x + plan["width"], NW[0], right_x, NW[1])

        # replica ties: word line on the VDD column, bit lines and the idle line on the rails
        for x0, vdd_col, vss_col, idle_col in ((0, COL[0], COL[4], COL[3]), (right_x, COL[4], COL[0], COL[1])):
            square("via1", x0 + vdd_col, 0, 0.19)
            box("metal2", x0 + vdd_col - 0.11, -0.15, x0 + vdd_col + 0.11, 0.15)
            box("metal1", x0 + vdd_col - 0.21, -0.105, x0 + vdd_col + 0.21, WL_Y + 0.08)
            square("via2", x0 + vdd_col, VDD_Y, 0.19)
            square("via2", x0 + vss_col, VSS_Y, 0.19)
            square("via2", x0 + idle_col, VSS_Y, 0.19)

            # match device on VSS through both chain stubs and a bar on the shared rail
            gap_x = x0 + CW + 0.45 if x0 == 0 else x0 - 0.45
            box("metal1", min(x0, gap_x - 0.21), CH - 0.08, max(x0 + CW, gap_x + 0.21), CH + 0.08)
            box("metal1", x0 + 0.08, CHAIN_Y - 0.08, x0 + 0.24, CH)
            box("metal1", x0 + CW - 0.24, CHAIN_Y - 0.08, x0 + CW - 0.08, CH)
            if x0 == 0:
                box("metal1", CW, CHAIN_Y - 0.08, gap_x + 0.08, CHAIN_Y + 0.08)
            else:
                box("metal1", gap_x - 0.08, CHAIN_Y - 0.08, right_x, CHAIN_Y + 0.08)
            box("metal1", gap_x - 0.08, CHAIN_Y - 0.08, gap_x + 0.08, CH)
            square("via1", gap_x, CH, 0.19)
            box("metal1", gap_x - 0.21, CH - 0.11, gap_x + 0.21, CH + 0.11)
            square("metal2", gap_x, CH, 0.40)
            square("via2", gap_x, CH, 0.19)

        # row ports
        px = row_x + 0.10
        d.label("metal1", f"wl{r}", px, base + sign * WL_Y)
        d.label("metal1", f"pre_n{r}", px, base + sign * 2.35)
        d.label("metal1", f"ml1s{r}", px, base + sign * 3.08)
        for name, (layer, y) in TRACKS.items():
            port = f"win{r}" if name == "win" else f"lml{r}_{name[-1]}"
            x = px if layer == "metal3" else row_x + plan["first_cell"] + 0.10
            d.label(layer, port, x, base + sign * y)
        d.label("metal2", f"xr{r}_ml1", row_x + plan["ml1_label"][0], base + sign * plan["ml1_label"][1])

    # column ports
    for bit in range(16):
        x0 = row_x + plan["column_x"][bit]
        d.label("metal2", f"bl{bit}", x0 + COL[0], 0.10)
        d.label("metal2", f"blb{bit}", x0 + COL[4], 0.10)
        d.label("metal2", f"sl{bit}", x0 + COL[1], 0.10)
        d.label("metal2", f"slb{bit}", x0 + COL[3], 0.10)
    d.label("metal2", "rsl", COL[1], 0.10)
    d.label("metal2", "rslb", right_x + COL[3], 0.10)
    d.label("metal3", "VDD", 0.10, VDD_Y)
    d.label("metal3", "VSS", 0.10, VSS_Y)
    d.box("boundary", 0, 0, width, 16 * CH)
    return cell




def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout/cam_array.gds")
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    cam_cell = draw_cell(layout)
    plan = {"column_x": {}, "gap_centres": [], "track_end": {}}
    cam_row, width = draw_row(layout, cam_cell, plan)
    plan["width"] = width
    draw_array(layout, cam_cell, cam_row, plan)

    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    layout.write(args.out)
    print(f"cam_array.py: wrote {args.out}, row {width:.2f} um wide")


if __name__ == "__main__":
    main()
