#!/usr/bin/env python3
"""Draws ocarina_column under SKY130 logic rules and writes its GDS."""

import argparse
from pathlib import Path

import klayout.db as db

# coordinates are in nm; x = 0 is the column's axis of symmetry
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

ROWS = 16
HALF_WIDTH = 1900
CELL_HEIGHT = 3095

# met2 tracks, mirrored about the axis
BITLINE_X = 1110
SUPPLY_X = 550
TRACK_HALF = 130


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*number) for key, number in LAYERS.items()}
        self.label_layers = {key: self.layout.layer(*number) for key, number in LABELS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        for value in (x0, y0, x1, y1):
            if value % 5:
                raise ValueError(f"{layer} box off the 5 nm grid: {(x0, y0, x1, y1)}")
        self.cell.shapes(self.layers[layer]).insert(db.Box(x0, y0, x1, y1))

    def pair(self, layer, x0, y0, x1, y1):
        """A box and its mirror image across the axis."""
        self.box(layer, x0, y0, x1, y1)
        self.box(layer, -x0, y0, -x1, y1)

    def label(self, layer, x, y, text):
        self.cell.shapes(self.label_layers[layer]).insert(db.Text(text, db.Trans(x, y)))

    def write(self, path):
        # merge each drawn layer so that every tool sees the same polygons
        for index in self.layers.values():
            region = db.Region(self.cell.shapes(index))
            region.merge()
            self.cell.shapes(index).clear()
            self.cell.shapes(index).insert(region)
        self.layout.write(str(path))


# contacts and vias

def licon_column(canvas, x, y0, y1, pitch=340):
    """Licons down a diffusion strip from y0 to y1, 60 nm clear of its ends, with li over them."""
    count = max(1, (y1 - y0 - 120 - 170) // pitch + 1)
    span = 170 + (count - 1) * pitch
    start = y0 + (y1 - y0 - span) // 2
    start -= start % 5
    for index in range(count):
        bottom = start + index * pitch
        canvas.box("licon", x - 85, bottom, x + 85, bottom + 170)
    canvas.box("li", x - 85, start - 80, x + 85, start + span + 80)
    return start - 80, start + span + 80


def mcon(canvas, x, y, horizontal=True):
    canvas.box("mcon", x - 85, y - 85, x + 85, y + 85)
    if horizontal:
        canvas.box("met1", x - 145, y - 115, x + 145, y + 115)
    else:
        canvas.box("met1", x - 115, y - 145, x + 115, y + 145)


def via(canvas, x, y, horizontal=False):
    """via1 with met1 and met2 pads, long along y unless horizontal."""
    across, along = (160, 130) if horizontal else (130, 160)
    canvas.box("via", x - 75, y - 75, x + 75, y + 75)
    canvas.box("met1", x - across, y - along, x + across, y + along)
    canvas.box("met2", x - across, y - along, x + across, y + along)


def up_to_met4(canvas, x, y):
    """via1 to via3 stacked at one point, with pads on met1 to met4."""
    via(canvas, x, y)
    canvas.box("met2", x - 185, y - 155, x + 185, y + 155)
    canvas.box("via2", x - 100, y - 100, x + 100, y + 100)
    canvas.box("met3", x - 170, y - 360, x + 170, y + 360)
    canvas.box("via3", x - 100, y - 100, x + 100, y + 100)
    canvas.box("met4", x - 170, y - 360, x + 170, y + 360)


def stack(canvas, x, y, horizontal=False):
    """li to met2 at one point."""
    canvas.box("mcon", x - 85, y - 85, x + 85, y + 85)
    via(canvas, x, y, horizontal)


def licon_row(canvas, y, x0, x1, pitch=340):
    """Licons across a diffusion from x0 to x1, with li over them."""
    count = max(1, (x1 - x0 - 120 - 170) // pitch + 1)
    span = 170 + (count - 1) * pitch
    start = x0 + (x1 - x0 - span) // 2
    start -= start % 5
    for index in range(count):
        left = start + index * pitch
        canvas.box("licon", left, y - 85, left + 170, y + 85)
    canvas.box("li", start - 80, y - 85, start + span + 80, y + 85)


# taps

def ptap_strip(canvas, y, x0=-HALF_WIDTH + 135, x1=HALF_WIDTH - 135):
    # the tap stops 0.135 um inside the column's edges so that psdm, drawn to the edges, encloses
    # it by the 0.125 um of psd.5a, and the taps of two columns side by side are 0.27 um apart
    # (difftap.3)
    canvas.box("tap", x0, y - 135, x1, y + 135)
    canvas.box("psdm", x0 - 135, y - 270, x1 + 135, y + 270)
    tap_contacts(canvas, y, x0, x1)


def ntap_strip(canvas, y, x0=-HALF_WIDTH + 180, x1=HALF_WIDTH - 180):
    canvas.box("tap", x0, y - 135, x1, y + 135)
    canvas.box("nsdm", x0 - 125, y - 270, x1 + 125, y + 270)
    tap_contacts(canvas, y, x0, x1)


def tap_contacts(canvas, y, x0, x1):
    """Licons every 340 nm, placed symmetrically, 120 nm inside the tap's ends."""
    reach = (x1 - x0) // 2 - 120 - 85
    centre = (x0 + x1) // 2
    steps = reach // 340
    for index in range(-steps, steps + 1):
        x = centre + index * 340
        canvas.box("licon", x - 85, y - 85, x + 85, y + 85)
    canvas.box("li", centre - steps * 340 - 165, y - 85, centre + steps * 340 + 165, y + 85)


class Lowered:
    """A canvas on which everything below y0 is drawn dy lower, and boxes across y0 stretch.

    Used for what lies below the isolation devices and below the n latch pair, which grow downward
    with their fingers."""

    def __init__(self, canvas, y0, dy):
        self.canvas = canvas
        self.y0 = y0
        self.dy = dy

    def y(self, value):
        return value + self.dy if value < self.y0 else value

    def box(self, layer, x0, y0, x1, y1):
        self.canvas.box(layer, x0, self.y(y0), x1, self.y(y1))

    def pair(self, layer, x0, y0, x1, y1):
        self.canvas.pair(layer, x0, self.y(y0), x1, self.y(y1))

    def label(self, layer, x, y, text):
        self.canvas.label(layer, x, self.y(y), text)


class Frame:
    """A canvas seen through a vertical offset and an optional flip about y = 0."""

    def __init__(self, canvas, origin, flipped=False, mirrored=False):
        self.canvas = canvas
        self.origin = origin
        self.sign = -1 if flipped else 1
        self.x_sign = -1 if mirrored else 1

    def y(self, value):
        return self.origin + self.sign * value

    def box(self, layer, x0, y0, x1, y1):
        self.canvas.box(layer, self.x_sign * x0, self.y(y0), self.x_sign * x1, self.y(y1))

    def pair(self, layer, x0, y0, x1, y1):
        self.canvas.pair(layer, x0, self.y(y0), x1, self.y(y1))

    def label(self, layer, x, y, text):
        self.canvas.label(layer, self.x_sign * x, self.y(y), text)


# 6T cell

def bitcell(frame, row):
    """One cell between its p-tap (y = 0) and its n-tap (y = CELL_HEIGHT); the taps belong to the array."""
    h = CELL_HEIGHT

    # pull-downs and access devices, one n-diffusion across the cell
    frame.box("diff", -715, 405, 715, 1245)
    frame.box("diff", -1255, 405, 1255, 825)
    frame.box("nsdm", -HALF_WIDTH, 270, HALF_WIDTH, 1370)

    # pull-ups
    frame.box("diff", -795, 2270, 795, 2690)
    frame.box("psdm", -HALF_WIDTH, 2145, HALF_WIDTH, h - 270)
    frame.box("nwell", -HALF_WIDTH, 1800, HALF_WIDTH, h)

    # inverter gates, 0.18 um over the pull-downs and 0.25 um over the pull-ups
    frame.pair("poly", 140, 275, 320, 2150)
    frame.pair("poly", 150, 2115, 400, 2820)

    # cross-coupling: qb to the left gate low in the gap, q to the right gate higher up
    frame.box("licon", -315, 1435, -145, 1605)
    frame.box("poly", -365, 1355, -95, 1685)
    frame.box("licon", 145, 1865, 315, 2035)
    frame.box("poly", 95, 1785, 365, 2115)
    frame.box("npc", -415, 1335, 415, 2135)
    frame.box("li", -395, 1435, 735, 1605)
    frame.box("li", -735, 1865, 395, 2035)

    # storage nodes, pull-down drain to pull-up drain
    frame.pair("licon", 565, 530, 735, 700)
    frame.pair("licon", 565, 2395, 735, 2565)
    frame.pair("li", 565, 450, 735, 2645)

    # access gates and the wordline
    frame.pair("poly", 790, 275, 970, 1355)
    frame.pair("poly", 790, 1355, 1245, 1685)
    frame.pair("licon", 1025, 1435, 1195, 1605)
    frame.pair("npc", 925, 1335, 1295, 1705)
    frame.pair("li", 1025, 1355, 1195, 1685)
    frame.pair("mcon", 1025, 1435, 1195, 1605)
    frame.box("met1", -HALF_WIDTH, 1405, HALF_WIDTH, 1635)
    frame.label("met1", 0, 1520, f"wl{row}")

    # bitline contacts up to met2
    frame.pair("licon", 1025, 530, 1195, 700)
    frame.pair("li", 1025, 450, 1195, 780)
    for x in (-BITLINE_X, BITLINE_X):
        stack(frame, x, 615)

    # vss to the p-tap, vdda to the n-tap
    licon_column(frame, 0, 405, 1245)
    frame.box("li", -85, 0, 85, 1160)
    frame.box("licon", -85, 2395, 85, 2565)
    frame.box("li", -85, 2315, 85, h)


def array(canvas, base):
    """Sixteen cells upward from base, odd rows flipped so that neighbours share their taps."""
    for row in range(ROWS):
        flipped = row % 2 == 1
        origin = base + (row + 1) * CELL_HEIGHT if flipped else base + row * CELL_HEIGHT
        bitcell(Frame(canvas, origin, flipped), row)

    for index in range(ROWS + 1):
        y = base + index * CELL_HEIGHT
        if index % 2 == 0:
            ptap_strip(canvas, y)
            stack(canvas, 0, y)
        else:
            ntap_strip(canvas, y)
            for x in (-SUPPLY_X, SUPPLY_X):
                stack(canvas, x, y)

    top = base + ROWS * CELL_HEIGHT
    canvas.box("met2", -TRACK_HALF, base - 160, TRACK_HALF, top + 160)
    for x in (-SUPPLY_X, SUPPLY_X):
        canvas.box("met2", x - TRACK_HALF, base + CELL_HEIGHT - 160, x + TRACK_HALF, top - CELL_HEIGHT + 160)
    for x in (-BITLINE_X, BITLINE_X):
        canvas.box("met2", x - TRACK_HALF, base, x + TRACK_HALF, top)
    canvas.label("met2", 0, top, "vss")
    canvas.label("met2", SUPPLY_X, top - CELL_HEIGHT, "vdda")
    canvas.label("met2", -BITLINE_X, top - 615, "bl")
    canvas.label("met2", BITLINE_X, top - 615, "blb")


# precharge, equalize and write driver, below the array's first p-tap

# The precharge devices were first drawn 0.42 um wide; everything below their row moves down by
# what they gained.
PRECHARGE_WIDTH = 840
PRECHARGE_SPLIT_Y = -1000
PRECHARGE_GROWTH = PRECHARGE_WIDTH - 420

def bitline_periphery(canvas):
    hw = HALF_WIDTH
    top = canvas
    canvas = Lowered(canvas, PRECHARGE_SPLIT_Y, -PRECHARGE_GROWTH)
    canvas.box("nwell", -hw, -3065, hw, -300)

    # precharge pair and equalize on one p-diffusion: vdd | bl | blb | vdd
    bottom = -480 - PRECHARGE_WIDTH
    top.box("diff", -835, bottom, 835, -480)
    canvas.box("psdm", -hw, -1025, hw, -270)
    top.box("poly", -90, bottom - 75, 90, -350)
    top.pair("poly", 370, bottom - 75, 550, -350)
    top.box("poly", -550, bottom - 225, 550, bottom - 75)
    for x in (-690, -230, 230, 690):
        licon_column(top, x, bottom, -480)
    top.pair("mcon", 145, -775, 315, -605)
    top.pair("met1", 85, -805, 1240, -575)
    for x in (-BITLINE_X, BITLINE_X):
        via(top, x, -690)
    canvas.pair("li", 605, -1640, 775, -525)

    canvas.box("licon", -85, -1305, 85, -1135)
    canvas.box("poly", -135, -1385, 135, -1055)
    canvas.box("npc", -185, -1405, 185, -1035)
    canvas.box("li", -85, -1385, 85, -1055)
    canvas.box("mcon", -85, -1305, 85, -1135)
    canvas.box("met1", -hw, -1335, hw, -1105)
    canvas.label("met1", 0, -1220, "pre_n")

    ntap_strip(canvas, -1640)
    for x in (-SUPPLY_X, SUPPLY_X):
        stack(canvas, x, -1640)

    # data inverter, its gate jogging down into the write driver's d gate
    canvas.box("diff", 240, -2885, 1060, -2045)
    canvas.box("psdm", 115, -3010, 1185, -1910)
    canvas.box("diff", 240, -3825, 960, -3405)
    canvas.box("nsdm", 115, -3950, 1085, -3280)
    canvas.box("poly", 525, -4110, 675, -1915)
    canvas.box("poly", 525, -3015, 775, -1915)
    canvas.box("poly", 140, -4110, 1135, -3960)
    for x in (385, 915):
        licon_column(canvas, x, -2885, -2045)
    for x in (385, 815):
        licon_column(canvas, x, -3825, -3405)
    canvas.box("li", 830, -2130, 1000, -1640)
    canvas.box("li", 300, -4210, 470, -2130)
    canvas.box("mcon", 730, -3700, 900, -3530)
    canvas.box("met1", -130, -3730, 960, -3500)
    via(canvas, 0, -3615)

    canvas.box("licon", 915, -4210, 1085, -4040)
    canvas.box("poly", 865, -4290, 1135, -3960)
    canvas.box("npc", 815, -4310, 1185, -3940)
    canvas.box("li", 915, -4290, 1085, -3960)
    mcon(canvas, 1000, -4125)
    canvas.box("met1", 855, -4270, 1145, -3980)
    canvas.label("met1", 1000, -4125, "d")

    # inverter output to the left d gate
    canvas.box("licon", -300, -4210, -130, -4040)
    canvas.box("poly", -350, -4290, -80, -3960)
    canvas.box("npc", -400, -4310, -30, -3940)
    canvas.box("li", -380, -4210, 470, -4040)

    # the same pad under bl, on d_n, so that both bitlines pass over one
    canvas.box("li", -1085, -4210, -380, -4040)
    canvas.box("li", -1085, -4290, -915, -3960)
    mcon(canvas, -1000, -4125)
    canvas.box("met1", -1145, -4270, -855, -3980)

    # write driver: bl | wr_en | mid | d_n | vss | d | mid | wr_en | blb
    canvas.box("diff", -1025, -6370, 1025, -4600)
    canvas.box("nsdm", -1150, -6495, 1150, -4475)
    canvas.pair("poly", 590, -6540, 740, -4470)
    canvas.box("poly", -290, -6500, -140, -4290)
    canvas.box("poly", 140, -6500, 290, -4110)
    for x in (-880, 0, 880):
        licon_column(canvas, x, -6370, -4600)
    canvas.pair("mcon", 795, -5570, 965, -5400)
    canvas.pair("met1", 735, -5600, 1240, -5370)
    for x in (-BITLINE_X, BITLINE_X):
        via(canvas, x, -5485)

    canvas.pair("licon", 580, -6790, 750, -6620)
    canvas.pair("poly", 530, -6870, 800, -6540)
    canvas.pair("npc", 480, -6890, 850, -6520)
    canvas.pair("li", 580, -6870, 750, -6540)
    canvas.pair("mcon", 580, -6790, 750, -6620)
    canvas.box("met1", -hw, -6820, hw, -6590)
    canvas.label("met1", 0, -6705, "wr_en")

    canvas.box("li", -85, -7160, 85, -6330)
    for x in (-WR_EN_X, WR_EN_X):
        up_to_met4(canvas, x, -6705)
    ptap_strip(canvas, -7160)
    for x in (0, -SUPPLY_X):
        stack(canvas, x, -7160)

    # met2: bitlines on to the isolation devices, vss down the axis, vdd on both sides
    canvas.box("met2", -TRACK_HALF, -7160, TRACK_HALF, 0)
    canvas.pair("met2", BITLINE_X - TRACK_HALF, -7755, BITLINE_X + TRACK_HALF, 0)
    canvas.pair("met2", SUPPLY_X - TRACK_HALF, -6700, SUPPLY_X + TRACK_HALF, -1640)


# isolation devices and the sense latch

LATCH_GATE = 300
P_FINGER = 500
N_FINGER = 1420

# The n pair below was first drawn with 1.0 um fingers; everything under it moves down by what
# its two rows gained.
N_PAIR_ORIGIN = -17320
N_PAIR_GROWTH = 2 * (N_FINGER - 1000)
GATE_CONTACT_X = 340

# The isolation devices were first drawn with one finger a side and 0.15 um gates. The second
# finger and the longer gates add 490 nm, and everything from the p pair down moves down by that much.
ISO_GROWTH = 490
ISO_SPLIT_Y = -8400
SENSE_ROW_Y = -8215

# The write hold pull-ups and their wr_en inverters sit in a block of their own below the p pair's
# n-tap; everything below it moves down by its height. wr_en comes down to it on a met4 pair, which
# loads it less than met2 beside the sense buses did.
HOLD_SPLIT_Y = -12900
HOLD_GROWTH = 2300
HOLD_NWELL_BOTTOM = -770
WR_EN_X = 1565


def isolation(canvas):
    """PMOS isolation under each bitline, two fingers a side: bl, gate, sa or sab, gate, bl from the
    top, with both iso gates joined on the axis."""
    hw = HALF_WIDTH
    canvas.box("nwell", -hw, HOLD_SPLIT_Y + HOLD_NWELL_BOTTOM - ISO_GROWTH, hw, -7430)
    canvas.box("psdm", -hw, -11645 - ISO_GROWTH, hw, -7430)
    canvas.pair("diff", 460, -8820, 1470, -7610)
    for top in (-7895, -8355):
        canvas.box("poly", -1600, top - 180, 1600, top)
    for y in (-7755, SENSE_ROW_Y, -8675):
        licon_row(canvas, y, 460, 1470)
        licon_row(canvas, y, -1470, -460)
    for x in (-BITLINE_X, BITLINE_X):
        stack(canvas, x, -7755, horizontal=True)
        stack(canvas, x, SENSE_ROW_Y, horizontal=True)

    # outer bitline rows joined in li beside the diffusion, clear of the sa and sab bus on met2
    for y in (-7755, -8675):
        canvas.pair("li", 1300, y - 85, 1810, y + 85)
    canvas.pair("li", 1640, -8760, 1810, -7670)

    canvas.box("licon", -85, -8055, 85, -7885)
    canvas.box("poly", -135, -8135, 135, -7805)
    canvas.box("poly", -135, -8400, 135, -8100)
    canvas.box("npc", -185, -8155, 185, -7785)
    canvas.box("li", -85, -8135, 85, -7805)
    stack(canvas, 0, -7970)

    # iso runs across the column on met3, clear of the bitline and supply tracks on met2
    canvas.box("met2", -185, -8125, 185, -7815)
    canvas.box("via2", -100, -8070, 100, -7870)
    canvas.box("met3", -hw, -8140, hw, -7800)

    # The rest of the drawing couples iso to sa about 9 aF more than to sab. A met3 tab over the
    # sab contact makes it up.
    canvas.box("met3", 950, SENSE_ROW_Y - 200, 1270, -8140)
    canvas.label("met3", 0, -7970, "iso")


def latch_pair(frame, width, kind):
    """Cross-quad pair. Row 1 (y from -width to 0) holds A then B, row 2 holds B then A;
    A has its drain on sa and its gate on sab, B the reverse. sa runs down the left bus and
    sab down the right one. Each dummy has its gate and both ends on the drain beside it, so
    it is off and LVS drops it."""
    implant = "nsdm" if kind == "n" else "psdm"
    gate = LATCH_GATE
    upper_cross = -width - 340
    lower_cross = upper_cross - 370
    row2_contacts = lower_cross - 540
    row2_top = row2_contacts - 340
    row2_bottom = row2_top - width
    drain_upper = row2_bottom - 320
    drain_lower = drain_upper - 370

    for top in (0, row2_top):
        frame.box("diff", -1305, top - width, 1305, top)
        for x in (-1160, -580, 0, 580, 1160):
            licon_column(frame, x, top - width, top)
        frame.pair("li", 495, top - width + 60, 1245, top - 60)

    # row 1: drains straight onto the buses, gates down into the channel
    for x in (-BITLINE_X, BITLINE_X):
        stack(frame, x, -width // 2, horizontal=True)
    frame.pair("poly", 140, lower_cross - 165, 140 + gate, 130)
    frame.pair("poly", 720, -width - 130, 720 + gate, 485)
    gate_contact(frame, GATE_CONTACT_X, upper_cross)
    gate_contact(frame, -GATE_CONTACT_X, lower_cross)
    frame.box("npc", -GATE_CONTACT_X - 185, row2_contacts, -GATE_CONTACT_X + 185, lower_cross)
    frame.box("met1", -1270, upper_cross - 115, GATE_CONTACT_X + 145, upper_cross + 115)
    frame.box("met1", -GATE_CONTACT_X - 145, lower_cross - 115, 1270, lower_cross + 115)
    via(frame, -BITLINE_X, upper_cross, horizontal=True)
    via(frame, BITLINE_X, lower_cross, horizontal=True)

    # row 2: gates to their own side, drains across below the row
    frame.pair("poly", 140, row2_bottom - 130, 140 + gate, row2_contacts)
    frame.pair("poly", 720, row2_bottom - 485, 720 + gate, row2_top + 130)
    for x in (-GATE_CONTACT_X, GATE_CONTACT_X):
        gate_contact(frame, x, row2_contacts)
    for x in (-BITLINE_X, BITLINE_X):
        via(frame, x, row2_contacts, horizontal=True)
    frame.pair("met1", GATE_CONTACT_X - 145, row2_contacts - 115, 1270, row2_contacts + 115)
    frame.box("li", -665, drain_upper - 85, -495, row2_top - 60)
    frame.box("li", 495, drain_lower - 85, 665, row2_top - 60)
    frame.box("mcon", -665, drain_upper - 85, -495, drain_upper + 85)
    frame.box("mcon", 495, drain_lower - 85, 665, drain_lower + 85)
    frame.box("met1", -725, drain_upper - 115, 1270, drain_upper + 115)
    frame.box("met1", -1270, drain_lower - 115, 725, drain_lower + 115)
    via(frame, BITLINE_X, drain_upper, horizontal=True)
    via(frame, -BITLINE_X, drain_lower, horizontal=True)

    # dummy gates tied to their outer diffusions
    for y, edge in ((320, -60), (drain_upper, row2_bottom + 60)):
        for x in (-1000, 1000):
            frame.box("licon", x - 85, y - 85, x + 85, y + 85)
            frame.box("poly", x - 135, y - 165, x + 135, y + 165)
            frame.box("npc", x - 185, y - 185, x + 185, y + 185)
            frame.box("li", x - 85, y - 165, x + 85, y + 165)
        frame.pair("li", 915, y, 1085, edge)

    frame.box(implant, -HALF_WIDTH, row2_bottom - 125, HALF_WIDTH, 125)
    frame.box("li", -85, drain_lower - 85, 85, -60)


def gate_contact(frame, x, y):
    """Contact on a 0.3 um latch gate, its pad widened to keep the li clear of the axis."""
    frame.box("licon", x - 85, y - 85, x + 85, y + 85)
    frame.box("poly", x - 135, y - 165, x + 135, y + 165)
    frame.box("npc", x - 185, y - 185, x + 185, y + 185)
    frame.box("li", x - 85, y - 165, x + 85, y + 165)
    frame.box("mcon", x - 85, y - 85, x + 85, y + 85)


def sense_hold(canvas, top):
    """Pull-ups from vdd to sa and sab, each gated by its own inverter of wr_en, mirrored about the
    axis. From the axis out the p-diffusion reads sa, hold gate, vdd, inverter gate, inverter output;
    the inverter's n device sits below, and its output reaches the hold gate in li."""
    hw = HALF_WIDTH
    canvas.pair("diff", 255, top - 590, 1535, top - 170)
    canvas.box("psdm", -1660, top - 715, 1660, top - 20)
    canvas.pair("diff", 785, top - 1620, 1535, top - 1200)
    canvas.box("nsdm", -1660, top - 1745, 1660, top - 1075)
    for x in (400, 930, 1390):
        licon_column(canvas, x, top - 590, top - 170)
        licon_column(canvas, -x, top - 590, top - 170)
    for x in (930, 1390):
        licon_column(canvas, x, top - 1620, top - 1200)
        licon_column(canvas, -x, top - 1620, top - 1200)

    # hold gates, contacted below the p-diffusion
    canvas.pair("poly", 540, top - 910, 790, top - 40)
    canvas.pair("licon", 580, top - 995, 750, top - 825)
    canvas.pair("poly", 530, top - 1075, 800, top - 745)
    canvas.pair("npc", 480, top - 1095, 850, top - 725)

    # inverter gates, contacted below the n-diffusion and fed from the wr_en pair
    canvas.pair("poly", 1070, top - 1915, 1220, top - 40)
    canvas.pair("licon", 1075, top - 2000, 1245, top - 1830)
    canvas.pair("poly", 1025, top - 2080, 1295, top - 1750)
    canvas.pair("npc", 975, top - 2100, 1345, top - 1730)
    canvas.pair("li", 1075, top - 2080, 1245, top - 1750)
    canvas.pair("mcon", 1075, top - 2000, 1245, top - 1830)
    canvas.pair("met1", 1015, top - 2030, WR_EN_X, top - 1800)
    for x in (-WR_EN_X, WR_EN_X):
        up_to_met4(canvas, x, top - 1915)

    # inverter output down to its n device and across to the hold gate
    canvas.pair("li", 1305, top - 1250, 1475, top - 540)
    canvas.pair("li", 500, top - 995, 1475, top - 825)

    # vdd up to the n-tap, vss across to the vss track
    canvas.pair("li", 845, top - 545, 1015, top + 250)
    canvas.pair("mcon", 845, top - 1495, 1015, top - 1325)
    canvas.box("met1", -1075, top - 1525, 1075, top - 1295)
    via(canvas, -SUPPLY_X, top - 1410)

    # drains onto the sa and sab buses
    canvas.pair("mcon", 315, top - 465, 485, top - 295)
    canvas.pair("met1", 255, top - 495, 1270, top - 265)
    for x in (-BITLINE_X, BITLINE_X):
        via(canvas, x, top - 380, horizontal=True)


def sense_latch(canvas):
    hw = HALF_WIDTH
    isolation(canvas)
    iso_canvas = Lowered(canvas, ISO_SPLIT_Y, -ISO_GROWTH)
    canvas = Lowered(iso_canvas, HOLD_SPLIT_Y, -HOLD_GROWTH)
    latch_pair(Frame(canvas, -8970), P_FINGER, "p")
    ntap_strip(iso_canvas, -12650)
    canvas.box("li", -85, -12650, 85, -8970)
    stack(canvas, SUPPLY_X, -12650, horizontal=True)
    sense_hold(iso_canvas, HOLD_SPLIT_Y)
    iso_canvas.pair("met4", WR_EN_X - 150, HOLD_SPLIT_Y - 1915, WR_EN_X + 150, -6705)

    # The n pair is drawn as the mirror image of the p pair, so that sa takes the track next to
    # row 1 in one pair and sab in the other. Drawn alike, sa extracted 3.6% above sab.
    latch_pair(Frame(canvas, N_PAIR_ORIGIN - N_PAIR_GROWTH, flipped=True, mirrored=True), N_FINGER, "n")
    canvas = Lowered(canvas, N_PAIR_ORIGIN + 120, -N_PAIR_GROWTH)

    # tail, two fingers on sae
    canvas.box("diff", -575, -19165, 575, -18165)
    canvas.pair("poly", 140, -19295, 290, -17825)
    for x in (-430, 0, 430):
        licon_column(canvas, x, -19165, -18165)
    canvas.box("li", -85, -19000, 85, -17260)
    frame = Frame(canvas, 0)
    for x in (-GATE_CONTACT_X, GATE_CONTACT_X):
        gate_contact(frame, x, -17825)
    canvas.box("met1", -485, -17940, 485, -17710)

    # The rest of the drawing couples sae to sab about 20 aF more than to sa. The bar's stub
    # towards the sa bus makes it up.
    canvas.box("met1", -780, -17940, -485, -17710)
    via(canvas, 0, -17825)
    canvas.pair("li", 345, -19570, 515, -19000)
    canvas.box("nsdm", -hw, -19300, hw, -13605)
    ptap_strip(canvas, -19570)
    stack(canvas, -SUPPLY_X, -19570)

    # met2: buses, vss on the left and vdd on the right
    canvas.pair("met2", BITLINE_X - TRACK_HALF, -19000, BITLINE_X + TRACK_HALF, SENSE_ROW_Y)
    canvas.box("met2", -SUPPLY_X - TRACK_HALF, -19570, -SUPPLY_X + TRACK_HALF, -7160)
    canvas.box("met2", SUPPLY_X - TRACK_HALF, -12650, SUPPLY_X + TRACK_HALF, -6700)
    canvas.label("met2", -BITLINE_X, -8400, "sa")
    canvas.label("met2", BITLINE_X, -8400, "sab")

# output latch

def contact_on_gate(canvas, x, y, pad_x0, pad_x1, li_along_x=False):
    """Poly pad from pad_x0 to pad_x1 holding a licon centred at (x, y), with npc and li over it."""
    canvas.box("licon", x - 85, y - 85, x + 85, y + 85)
    canvas.box("poly", pad_x0, y - 165, pad_x1, y + 165)
    canvas.box("npc", x - 185, y - 185, x + 185, y + 185)
    if li_along_x:
        canvas.box("li", x - 165, y - 85, x + 165, y + 85)
    else:
        canvas.box("li", x - 85, y - 165, x + 85, y + 165)


def output_latch(canvas):
    hw = HALF_WIDTH

    # sense-node buffers: sa_n | sa | vss | sab | sab_n
    contact_on_gate(canvas, -430, -20025, -565, -140, li_along_x=True)
    contact_on_gate(canvas, 430, -20025, 140, 565, li_along_x=True)
    for x in (-430, 430):
        mcon(canvas, x, -20025)
    canvas.pair("met1", 285, -20140, 1270, -19910)
    for x in (-BITLINE_X, BITLINE_X):
        via(canvas, x, -20025, horizontal=True)
    canvas.box("diff", -605, -20720, 605, -20300)
    canvas.box("nsdm", -hw, -20845, hw, -20175)
    canvas.box("diff", -605, -21660, 605, -21240)
    canvas.box("psdm", -hw, -21785, hw, -21115)
    canvas.pair("poly", 140, -21790, 320, -20140)
    for x in (-460, 0, 460):
        licon_column(canvas, x, -20720, -20300)
        licon_column(canvas, x, -21660, -21240)
    canvas.box("li", -85, -20640, 85, -19570)
    canvas.box("li", -85, -22065, 85, -21580)
    canvas.pair("li", 375, -21580, 545, -20380)
    canvas.box("nwell", -hw, -23405, hw, -21060)
    ntap_strip(canvas, -22065)
    stack(canvas, SUPPLY_X, -22065, horizontal=True)

    # buffer outputs over to the nand gates
    canvas.pair("mcon", 375, -21535, 545, -21365)
    canvas.pair("met1", 285, -21565, 1125, -21335)
    canvas.pair("met1", 895, -22630, 1125, -21335)

    # set and reset nands: vdd | sa_n | rst_n | sae | vdd | sae | set_n | sab_n | vdd
    contact_on_gate(canvas, -1010, -22485, -1145, -850)
    contact_on_gate(canvas, 1010, -22485, 850, 1145)
    for x in (-1010, 1010):
        canvas.box("mcon", x - 85, -22570, x + 85, -22400)
    for x in (-495, 495):
        contact_on_gate(canvas, x, -22485, x - 135, x + 135)
        canvas.box("mcon", x - 85, -22570, x + 85, -22400)
    canvas.pair("npc", 310, -22670, 1195, -22300)
    canvas.box("met1", -640, -22600, 640, -22370)
    via(canvas, 0, -22485)
    canvas.box("diff", -1285, -23225, 1285, -22805)
    canvas.box("psdm", -hw, -23350, hw, -22680)
    for x in (-1140, -710, 0, 710, 1140):
        licon_column(canvas, x, -23225, -22805)
    for x in (-1140, 0, 1140):
        canvas.box("mcon", x - 85, -23100, x + 85, -22930)
    canvas.box("met1", -1285, -23130, 1285, -22900)
    canvas.box("li", -85, -23145, 85, -22065)
    canvas.pair("poly", 850, -24715, 1000, -22485)
    canvas.pair("poly", 420, -24715, 570, -22485)
    canvas.pair("diff", 135, -24585, 1285, -23745)
    canvas.box("nsdm", -hw, -24720, hw, -23620)
    for x in (-1140, -280, 280, 1140):
        licon_column(canvas, x, -24585, -23745)
    canvas.pair("li", 625, -23570, 795, -23145)
    canvas.pair("li", 195, -23570, 795, -23400)
    canvas.pair("li", 195, -23900, 365, -23400)
    canvas.pair("li", 1055, -24990, 1225, -24400)
    ptap_strip(canvas, -24990)
    stack(canvas, -800, -24990, horizontal=True)
    canvas.box("met2", -960, -25120, -420, -24860)

    # reset and set down to the output nands
    canvas.pair("mcon", 195, -24250, 365, -24080)
    canvas.box("met1", -395, -25590, -165, -24020)
    canvas.box("met1", 165, -25560, 395, -24020)
    canvas.box("met1", 165, -25560, 1285, -25330)

    # output nands, reset side on the left: vss | q_clr_n | qi | rst_n | qbi  and  vss | qbi | set_n | qi
    contact_on_gate(canvas, -1015, -25445, -1215, -880)
    contact_on_gate(canvas, -280, -25445, -415, -145)
    contact_on_gate(canvas, 1140, -25445, 1005, 1275)
    for x in (-1015, -280, 1140):
        canvas.box("mcon", x - 85, -25530, x + 85, -25360)
    canvas.box("met1", -1160, -25590, -870, -25300)
    canvas.label("met1", -1015, -25445, "q_clr_n")
    canvas.box("diff", -1500, -27210, 80, -25950)
    canvas.box("diff", 350, -27210, 1500, -26370)
    canvas.box("nsdm", -hw, -27335, hw, -25825)
    for x in (-1355, -60):
        licon_column(canvas, x, -27210, -25950)
    for x in (495, 1355):
        licon_column(canvas, x, -27210, -26370)
    canvas.box("li", -1440, -27130, -1270, -24990)
    canvas.box("li", 410, -26500, 580, -24990)
    canvas.box("poly", -1215, -28045, -1065, -25445)
    canvas.box("poly", -785, -28045, -635, -25820)
    canvas.box("poly", -355, -28045, -205, -25445)
    canvas.box("poly", 635, -28045, 785, -26240)
    canvas.box("poly", 1065, -28045, 1215, -25445)

    # the p devices are 0.18 um long, on wider poly through their row
    for x0, x1, top in ((-1305, -1125, -28045), (-845, -665, -28045), (-385, -205, -28045),
                        (635, 815, -28020), (1095, 1275, -28045)):
        canvas.box("poly", x0, -28725, x1, top)
    for x0, x1 in ((-1305, -1065), (-845, -635), (1065, 1275)):
        canvas.box("poly", x0, -28045, x1, -27900)

    # latch feedback: qi to the middle nand3 gate, qbi to the inner nand2 gate
    contact_on_gate(canvas, -710, -27485, -845, -575)
    contact_on_gate(canvas, 710, -27855, 575, 845)
    canvas.box("mcon", -795, -27570, -625, -27400)
    canvas.box("mcon", 625, -27940, 795, -27770)
    canvas.box("mcon", 1270, -27570, 1440, -27400)
    canvas.box("mcon", -145, -27940, 25, -27770)
    canvas.box("met1", -855, -27600, 1500, -27370)
    canvas.box("met1", -205, -27970, 855, -27740)
    canvas.box("li", 1270, -28515, 1440, -27000)
    canvas.box("li", -145, -28515, 25, -27000)
    canvas.box("diff", -1590, -28595, 80, -28175)
    canvas.box("diff", 350, -28595, 1560, -28175)
    canvas.box("psdm", -hw, -28720, hw, -28050)
    for x in (-1445, -985, -525, -60, 495, 955, 1415):
        licon_column(canvas, x, -28595, -28175)
    for x in (-985, -60, 495, 1415):
        canvas.box("mcon", x - 85, -28470, x + 85, -28300)
    canvas.box("met1", -1130, -28500, 85, -28270)
    canvas.box("met1", 350, -28500, 1560, -28270)
    for x in (-1445, -525, 955):
        canvas.box("li", x - 85, -29000, x + 85, -28515)
    canvas.box("nwell", -hw, -31920, hw, -27700)
    ntap_strip(canvas, -29000)
    stack(canvas, SUPPLY_X, -29000, horizontal=True)

    # Q driver
    canvas.box("met1", -175, -29535, 55, -28270)
    canvas.box("met1", -175, -29535, 365, -29305)
    contact_on_gate(canvas, 220, -29420, -75, 355, li_along_x=True)
    canvas.box("mcon", 135, -29505, 305, -29335)
    canvas.box("poly", -90, -32000, 90, -29420)
    canvas.box("poly", -75, -33230, 75, -32000)
    canvas.box("diff", -380, -31740, 380, -29740)
    canvas.box("psdm", -hw, -31865, hw, -29615)
    canvas.box("diff", -380, -33100, 380, -32260)
    canvas.box("nsdm", -hw, -33225, hw, -32135)
    for x in (-235, 235):
        licon_column(canvas, x, -31740, -29740)
        licon_column(canvas, x, -33100, -32260)
    canvas.box("li", -320, -29820, -150, -29000)
    canvas.box("li", -320, -33505, -150, -32920)
    canvas.box("li", 150, -33020, 320, -29820)
    mcon(canvas, 235, -32680, horizontal=False)
    canvas.box("met1", 120, -32870, 350, -32490)
    canvas.label("met1", 235, -32680, "q")
    ptap_strip(canvas, -33505)
    stack(canvas, -SUPPLY_X, -33505)

    canvas.box("met2", -TRACK_HALF, -22485, TRACK_HALF, -17825)
    canvas.label("met2", 0, -20000, "sae")
    canvas.box("met2", -SUPPLY_X - TRACK_HALF, -33505, -SUPPLY_X + TRACK_HALF, -19570)
    canvas.box("met2", SUPPLY_X - TRACK_HALF, -29000, SUPPLY_X + TRACK_HALF, -12650)
    canvas.pair("met2", BITLINE_X - TRACK_HALF, -20025, BITLINE_X + TRACK_HALF, -19000)
    canvas.label("met2", SUPPLY_X, -29000, "vdd")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()
    canvas = Canvas("ocarina_column")
    array(canvas, 0)
    bitline_periphery(canvas)
    periphery = Lowered(canvas, PRECHARGE_SPLIT_Y, -PRECHARGE_GROWTH)
    sense_latch(periphery)
    latch = Lowered(Lowered(periphery, ISO_SPLIT_Y, -ISO_GROWTH), HOLD_SPLIT_Y, -HOLD_GROWTH)
    output_latch(Lowered(latch, N_PAIR_ORIGIN + 120, -N_PAIR_GROWTH))
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    canvas.write(arguments.output)


if __name__ == "__main__":
    main()
