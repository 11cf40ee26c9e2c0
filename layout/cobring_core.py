#!/usr/bin/env python3
import argparse
import pathlib
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
POLYRES = (66, 13)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
RPM = (86, 20)
LI = (67, 20)
MCON = (67, 44)
M1 = (68, 20)
VIA1 = (68, 44)
M2 = (69, 20)
VIA2 = (69, 44)
M3 = (70, 20)
VIA3 = (70, 44)
M4 = (71, 20)
VIA4 = (71, 44)
M5 = (72, 20)
CAPM = (89, 44)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}
PIN = {M1: (68, 16), M2: (69, 16), M3: (70, 16), M4: (71, 16)}

METALS = [LI, M1, M2, M3, M4, M5]
CUTS = {LI: MCON, M1: VIA1, M2: VIA2, M3: VIA3, M4: VIA4}

# cut size, cut space, enclosure below and above (narrow side, wide side); pads here take the
# wide enclosure on all four sides
CUT_RULES = {
    MCON: (0.17, 0.19, (0.0, 0.0), (0.03, 0.06)),
    VIA1: (0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
    VIA2: (0.20, 0.20, (0.04, 0.085), (0.065, 0.065)),
    VIA3: (0.20, 0.20, (0.06, 0.09), (0.065, 0.065)),
    VIA4: (0.80, 0.80, (0.19, 0.19), (0.31, 0.31)),
}

# DEVICE RULES
SD = 0.29             # source and drain length beside a gate
ENDCAP = 0.13
IMPLANT = 0.125
LVT_MARGIN = 0.18
STRAP = 0.26          # met1 strap over each source and drain
MIM_MARGIN = 0.14
VIA_FIELD_INSET = 400  # nm from the capm edge to the via3 field; a larger top plate loads the ring node
SPLIT = 0.5           # share of a finger under each met1 strap of the ring devices and switches
DUMMY_GAP = 0.1       # dummy poly to the diffusion end
DUMMY_INSET = 0.08    # dummy poly ends short of the bars


def snap(value):
    return round(value * 200) / 200


MIN_PAD = {M3: 0.5, M4: 0.5}   # 0.5 um square meets the met3 and met4 minimum area


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.indexes = {}
        self.origin = 0.0
        self.flip = 1

    def place(self, origin, flip):
        self.origin, self.flip = origin, flip

    def layer(self, spec):
        if spec not in self.indexes:
            self.indexes[spec] = self.layout.layer(*spec)
        return self.indexes[spec]

    def box(self, spec, x0, y0, x1, y1):
        x0, x1 = x0 + self.origin, x1 + self.origin
        y0, y1 = y0 * self.flip, y1 * self.flip
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.shapes(self.layer(spec)).insert(
            db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
        return (x0, y0, x1, y1)

    def label(self, metal, text, x, y, size=0.3):
        self.box(PIN[metal], x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        position = db.Trans(round((x + self.origin) * 1000), round(y * self.flip * 1000))
        for spec in (PIN[metal], LABEL[metal]):
            self.top.shapes(self.layer(spec)).insert(db.Text(text, position))

    # WIRES AND VIAS

    def hwire(self, metal, x0, x1, y, width):
        return self.box(metal, x0, y - width / 2, x1, y + width / 2)

    def vwire(self, metal, x, y0, y1, width):
        return self.box(metal, x - width / 2, y0, x + width / 2, y1)

    def via(self, lower, x, y, columns=1, rows=1, pad=True):
        """Cuts between `lower` and the metal above, with both metals drawn around them."""
        cut = CUTS[lower]
        size, space, below, above = CUT_RULES[cut]
        pitch = size + space
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        x0, y0 = x - width / 2, y - height / 2
        for i in range(columns):
            for j in range(rows):
                self.box(cut, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
        upper = METALS[METALS.index(lower) + 1]
        for metal, (_, wide) in ((lower, below), (upper, above)):
            least = MIN_PAD.get(metal, 0) if pad else 0
            grow_x = max(wide, (least - width) / 2)
            grow_y = max(wide, (least - height) / 2)
            self.box(metal, x0 - grow_x, y0 - grow_y, x0 + width + grow_x, y0 + height + grow_y)

    def stack(self, lower, upper, x, y, columns=1, rows=1):
        for metal in METALS[METALS.index(lower):METALS.index(upper)]:
            self.via(metal, x, y, columns, rows)

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


# DEVICES

def contact_column(drawing, x, y0, y1):
    """Licons up a source or drain."""
    count = max(1, int((y1 - y0 - 0.12 + 0.17) // 0.34))
    span = count * 0.17 + (count - 1) * 0.17
    start = snap((y0 + y1) / 2 - span / 2)
    for k in range(count):
        drawing.box(LICON, x - 0.085, start + k * 0.34, x + 0.085, start + k * 0.34 + 0.17)
    return start, start + span


def mcon_column(drawing, x, y0, y1):
    count = max(1, int((y1 - y0 - 0.17) // 0.36) + 1)
    span = count * 0.17 + (count - 1) * 0.19
    start = snap((y0 + y1) / 2 - span / 2)
    for k in range(count):
        drawing.box(MCON, x - 0.085, start + k * 0.36, x + 0.085, start + k * 0.36 + 0.17)


class Mos:
    """A row of fingers with vertical gates, joined by a poly bar above or below the diffusion.

    Sources are the even diffusion regions, drains the odd ones. Each region carries a met1 strap
    that runs to the y given for its terminal; the caller draws what the straps land on.
    """

    def __init__(self, drawing, x0, y0, width, length, fingers, kind, *, source_to, drain_to, lvt=False,
                 bar="top", pad="left", source_via=True, drain_via=True, cover=1.0, end_dummies=False):
        self.x0, self.y0 = x0, y0
        pitch = length + SD
        self.x1 = x0 + fingers * length + (fingers + 1) * SD
        self.y1 = y0 + width
        d = drawing

        d.box(DIFF, x0, y0, self.x1, self.y1)
        implant = NSDM if kind == "n" else PSDM
        d.box(implant, x0 - IMPLANT, y0 - IMPLANT, self.x1 + IMPLANT, self.y1 + IMPLANT)
        if lvt:
            d.box(LVTN, x0 - LVT_MARGIN, y0 - LVT_MARGIN, self.x1 + LVT_MARGIN, self.y1 + LVT_MARGIN)

        # gates and bar
        bar_near = self.y1 + ENDCAP if bar == "top" else y0 - ENDCAP
        bar_far = bar_near + 0.2 if bar == "top" else bar_near - 0.2
        span = (y0 - ENDCAP, bar_far) if bar == "top" else (bar_far, self.y1 + ENDCAP)
        self.gates = []
        for k in range(fingers):
            gx = x0 + SD + k * pitch
            self.gates.append(gx)
            d.box(POLY, gx, span[0], gx + length, span[1])

        # floating dummy poly beyond each end of the row, clear of the bars
        ends = [self.gates[0], self.gates[-1] + length]
        if end_dummies:
            for gx in (x0 - DUMMY_GAP - length, self.x1 + DUMMY_GAP):
                d.box(POLY, gx, y0 + DUMMY_INSET, gx + length, self.y1 - DUMMY_INSET)

        # gate contact beyond the diffusion end
        py = (bar_near + bar_far) / 2 + (0.065 if bar == "top" else -0.065)
        clear = 0.5 if end_dummies else 0.335
        if pad == "left":
            px = x0 - clear
            d.box(POLY, px - 0.165, min(bar_near, bar_far), ends[1], max(bar_near, bar_far))
        else:
            px = self.x1 + clear
            d.box(POLY, ends[0], min(bar_near, bar_far), px + 0.165, max(bar_near, bar_far))
        d.box(POLY, px - 0.165, py - 0.165, px + 0.165, py + 0.165)
        d.box(LICON, px - 0.085, py - 0.085, px + 0.085, py + 0.085)
        d.box(NPC, px - 0.185, py - 0.185, px + 0.185, py + 0.185)
        d.box(LI, px - 0.085, py - 0.165, px + 0.085, py + 0.165)
        d.box(MCON, px - 0.085, py - 0.085, px + 0.085, py + 0.085)
        d.box(M1, px - 0.16, py - 0.16, px + 0.16, py + 0.16)
        self.pad = (px, py)

        # source and drain straps
        self.sources, self.drains = [], []
        for k in range(fingers + 1):
            cx = x0 + SD / 2 + k * pitch
            c0, c1 = contact_column(d, cx, y0, self.y1)
            l0, l1 = c0 - 0.08, c1 + 0.08
            d.box(LI, cx - 0.085, l0, cx + 0.085, l1)
            role = self.sources if k % 2 == 0 else self.drains
            role.append(cx)
            target = source_to if k % 2 == 0 else drain_to
            use_via = source_via if k % 2 == 0 else drain_via

            # With cover under 1 each strap's met1 covers only its share of the finger towards its
            # own exit, never less than two mcons, and li carries the rest, so source and drain met1
            # overlap less. A target inside the diffusion is an exit on the nearer half.
            reach = snap(min(l1 - l0, max(cover * (l1 - l0), 0.53)))
            high = target > l1 or (target >= l0 and l1 - target < target - l0)
            if high:
                l0 = l1 - reach
            else:
                l1 = l0 + reach
            mcon_column(d, cx, l0 + 0.06, l1 - 0.06)
            d.box(M1, cx - STRAP / 2, min(l0, target - 0.16), cx + STRAP / 2, max(l1, target + 0.16))
            if use_via:
                d.box(VIA1, cx - 0.075, target - 0.075, cx + 0.075, target + 0.075)


def tap_strip(drawing, x0, x1, yc, kind, height=0.34, met1=True):
    """Substrate (kind "p") or well (kind "n") tie, with li along it and met1 unless met1 straps
    must cross it."""
    d = drawing
    y0, y1 = yc - height / 2, yc + height / 2
    d.box(TAP, x0, y0, x1, y1)
    implant = PSDM if kind == "p" else NSDM
    d.box(implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    count = max(1, int((x1 - x0 - 0.26 + 0.17) // 0.34))
    span = count * 0.34 - 0.17
    start = snap((x0 + x1) / 2 - span / 2)
    for k in range(count):
        d.box(LICON, start + k * 0.34, yc - 0.085, start + k * 0.34 + 0.17, yc + 0.085)
    d.box(LI, x0, yc - 0.085, x1, yc + 0.085)
    if not met1:
        return
    count = max(1, int((x1 - x0 - 0.17) // 0.36) + 1)
    span = count * 0.36 - 0.19
    start = snap((x0 + x1) / 2 - span / 2)
    for k in range(count):
        d.box(MCON, start + k * 0.36, yc - 0.085, start + k * 0.36 + 0.17, yc + 0.085)
    d.box(M1, x0 - 0.06, yc - 0.145, x1 + 0.06, yc + 0.145)


def well_tap(drawing, xc, y0, y1):
    """Vertical n-well tie, with li and met1 along it."""
    d = drawing
    d.box(TAP, xc - 0.17, y0, xc + 0.17, y1)
    d.box(NSDM, xc - 0.17 - IMPLANT, y0 - IMPLANT, xc + 0.17 + IMPLANT, y1 + IMPLANT)
    c0, c1 = contact_column(d, xc, y0, y1)
    d.box(LI, xc - 0.085, c0 - 0.08, xc + 0.085, c1 + 0.08)
    mcon_column(d, xc, c0, c1)
    d.box(M1, xc - 0.145, c0 - 0.06, xc + 0.145, c1 + 0.06)


def mim(drawing, x0, y0, width, length, plate_grow=(0, 0, 0, 0)):
    """Capm with its met3 bottom plate and the via3 field up to a met4 top plate.

    plate_grow widens the bottom plate beyond the 0.14 um margin on the left, bottom, right
    and top, where the caller lands its own vias.
    """
    d = drawing
    x1, y1 = x0 + width, y0 + length
    d.box(CAPM, x0, y0, x1, y1)
    left, bottom, right, top = plate_grow
    d.box(M3, x0 - MIM_MARGIN - left, y0 - MIM_MARGIN - bottom, x1 + MIM_MARGIN + right, y1 + MIM_MARGIN + top)
    columns = (round(width * 1000) - 2 * VIA_FIELD_INSET + 200) // 400
    rows = (round(length * 1000) - 2 * VIA_FIELD_INSET + 200) // 400
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    sx, sy = columns * 0.4 - 0.2, rows * 0.4 - 0.2
    for i in range(columns):
        for j in range(rows):
            vx, vy = cx - sx / 2 + i * 0.4, cy - sy / 2 + j * 0.4
            d.box(VIA3, vx, vy, vx + 0.2, vy + 0.2)
    d.box(M4, cx - sx / 2 - 0.1, cy - sy / 2 - 0.1, cx + sx / 2 + 0.1, cy + sy / 2 + 0.1)
    return (x0, y0, x1, y1)


def high_po(drawing, xc, y0, body):
    """res_high_po of 0.35 um width, vertical, with slotted head contacts; returns the two met1 ends."""
    d = drawing
    head = 2.08
    y1 = y0 + body
    d.box(POLY, xc - 0.175, y0 - head, xc + 0.175, y1 + head)
    d.box(POLYRES, xc - 0.175, y0, xc + 0.175, y1)
    d.box(PSDM, xc - 0.285, y0 - head - 0.11, xc + 0.285, y1 + head + 0.11)
    d.box(NPC, xc - 0.27, y0 - head - 0.095, xc + 0.27, y1 + head + 0.095)
    ends = []
    for base, sign in ((y0, -1), (y1, 1)):
        near, far = base, base + sign * 2.0
        d.box(LICON, xc - 0.095, near, xc + 0.095, far)
        d.box(LI, xc - 0.175, base + sign * -0.08, xc + 0.175, base + sign * 2.08)
        mcon_column(d, xc, min(near, far), max(near, far))
        d.box(M1, xc - 0.125, base + sign * -0.055, xc + 0.125, base + sign * 2.05)
        ends.append((xc, base + sign * 1.0))
    return ends


# FLOORPLAN
# Cells sit in a row at PITCH, x1 on the right next to the periphery, x3 on the left. Side a is
# drawn above the axis and side b is its mirror image below. The input tap of each cell lies half
# a pitch left of its output tap, so all three ring wires of a side span 1.5 pitches.
PITCH = 15.4
CELL_ORDER = {"x1": 2, "x2": 1, "x3": 0}
IN_TAP = 0.6
OUT_TAP = IN_TAP + PITCH / 2
TRACKS = {1: 13.6, 2: 14.8, 3: 16.0}     # ring wire of each node, met3
TRACK_WIDTH = 0.3

# delay cell rows
# Side a, y away from the axis. The PMOS sources leave the low half of their fingers through
# via1 to a met2 strip and the met3 vrail strap above it; the drains leave the high half to a
# met2 output bus that stays over the diffusion, so no met1 crosses the well ties. The NMOS
# mirror this towards their own vss strap.
ROW_A = 0.9          # PMOS diffusion
VRAIL_STRIP = 1.35   # met2 on the PMOS sources
VRAIL_STRAP = (1.2, 2.45)
WELL_LINE = 3.0      # met3 joining the well taps of a side
OUT_BUS = 4.05
WELL_STRIP = 5.32    # n-tap along the PMOS row's outer edge, broken around the tuning switches
WELL_EDGE = 5.7
PTAP_WELL = 6.10     # p-tap between the well edge and the NMOS row
ROW_B = 6.95         # NMOS diffusion
DRAIN_BUS = 7.4
VSS_STRIP = 9.7      # met2 on the NMOS sources
PTAP_B = 11.0
VSS_STRAP = (9.45, 11.6)
CELL_WELL_TAP = 8.9
TA_BUS = 0.65
TA_DROP = 9.9        # met4 from the tuning source bus to its capacitor
INVERTER_X = 1.1
CROSS_X = 6.8
TUNE_X = 9.6
HOLD_X = 12.9
PMOS_WIDTH, PMOS_FINGERS = 3.6, 10
NMOS_WIDTH, NMOS_FINGERS = 3.2, 5
CROSS_WIDTH, CROSS_FINGERS = 1.0, 2
TUNE_WIDTH, TUNE_FINGERS, TUNE_LENGTH = 4.0, 4, 0.35
TUNE_MIM = (4.2, 7.0, 5.0, 5.0)
HOLD_P_WIDTH, HOLD_P_FINGERS = 2.0, 2
HOLD_N_WIDTH = 2.0
VSS_TIES = (0.8, 2.2, 3.4, 10.5, 11.9, 13.3, 14.5)   # met1 to met3 on the outer tap, none under the MIM
INNER_TIES = (5.0, 7.0)

# BANK
UNIT, UNIT_LENGTH = 2.0, 2.8
BANK_ROW0 = 17.6
BANK_ROW_PITCH = 4.3
BANK_COLUMNS = (3.0, 6.8, 10.6)          # capm left edge of each column
BANK_PATTERN = (
    ("dummy", 3, 3, "fine", 3, 3, "dummy"),
    (2, 2, 1, 0, 1, 2, 2),
    ("dummy", 3, 3, "fine", 3, 3, "dummy"),
)
TRUNKS = {3: 5.25, 2: 5.71, 1: 6.17, 0: 6.63}   # met1 in the left channel
RIGHT_TRUNK = 9.7                                # bit 3 in the right channel
FINE_ROUTE = (2.3, 13.3)                          # met4 up the outer edges
SPINE = (7.9, 8.3)
SWITCH_WIDTH = {3: 4.0, 2: 2.0, 1: 1.0, 0: 0.5}
HOLD_WIDTH, HOLD_LENGTH = 0.42, 1.0
FINE_WIDTH, FINE_LENGTH = 2.5, 0.35
BIT_COLUMNS = {3: 0.3, 2: 2.6, 1: 10.95, 0: 13.25}
GATE_COLUMN_X = 4.85       # segment gate drivers
FINE_X = (7.0, 8.6)         # the two segment switches share one gate contact between them
G3_LINE = 49.8
VCG_LANDING = 52.65
FINE_LANDING = 57.2
GATE_DRIVER_WIDTH = {"n": 2.0, "p": 0.42}
PLATE_LINES = {3: 47.8, 2: 48.3, 1: 48.8, 0: 49.3}
SWITCH_ROW = 50.2
PTAP_BANK = 53.1
LANDING = 53.7
HOLD_ROW = 54.2
NTAP_BANK = 57.8
BUSES = {"vcg": 58.9, "level3": 59.8, "level2": 60.7, "level1": 61.6, "level0": 62.5}
BUS_WIDTH = 0.4


def delay_half(d, cell, side):
    """One side of a delay cell, in the cell's own coordinates with y away from the axis."""
    first = cell == "x1"

    # row A, PMOS
    xpa = Mos(d, INVERTER_X, ROW_A, PMOS_WIDTH, 0.15, PMOS_FINGERS, "p", bar="bottom", pad="left",
              source_to=VRAIL_STRIP, drain_to=OUT_BUS, cover=SPLIT, end_dummies=True)
    cross_pad = "left" if side == "a" else "right"
    xxa = Mos(d, CROSS_X, ROW_A, CROSS_WIDTH, 0.15, CROSS_FINGERS, "p", bar="bottom", pad=cross_pad,
              source_to=VRAIL_STRIP, drain_to=OUT_BUS, cover=SPLIT)
    xta = Mos(d, TUNE_X, ROW_A, TUNE_WIDTH, TUNE_LENGTH, TUNE_FINGERS, "p", lvt=True, bar="bottom", pad="left",
              source_to=TA_BUS, drain_to=OUT_BUS, cover=SPLIT)
    right = xta.drains[-1]
    sources = xpa.sources + xxa.sources
    well_tap(d, CELL_WELL_TAP, ROW_A + 0.3, ROW_A + PMOS_WIDTH - 0.3)
    top = ROW_A + PMOS_WIDTH - 0.3
    d.box(TAP, CELL_WELL_TAP - 0.17, top - 0.1, CELL_WELL_TAP + 0.17, WELL_STRIP)
    d.box(NSDM, CELL_WELL_TAP - 0.295, top - 0.1, CELL_WELL_TAP + 0.295, WELL_STRIP)
    d.box(LI, CELL_WELL_TAP - 0.085, top - 0.3, CELL_WELL_TAP + 0.085, WELL_STRIP)
    d.vwire(M1, CELL_WELL_TAP, top, WELL_STRIP, 0.29)
    d.stack(M1, M3, CELL_WELL_TAP, WELL_LINE)
    if first:
        hold = Mos(d, HOLD_X, ROW_A, HOLD_P_WIDTH, 0.15, HOLD_P_FINGERS, "p", bar="bottom", pad="right",
                   source_to=VRAIL_STRIP, drain_to=OUT_BUS, cover=SPLIT)
        right = hold.drains[-1]
        sources += hold.sources
        d.box(PSDM, xta.x1, ROW_A - IMPLANT, hold.x0, ROW_A + HOLD_P_WIDTH + IMPLANT)

    # output bus, tuning source bus and vrail strip
    d.hwire(M2, xpa.drains[0] - 0.16, right + 0.16, OUT_BUS, 0.32)
    d.hwire(M2, xta.sources[0] - 0.16, xta.sources[-1] + 0.16, TA_BUS, 0.32)
    d.hwire(M2, min(sources) - 0.25, max(sources) + 0.25, VRAIL_STRIP, 0.5)
    for x in sources:
        d.box(VIA2, x - 0.1, VRAIL_STRAP[0] + 0.1, x + 0.1, VRAIL_STRAP[0] + 0.3)

    # tuning gate down to vcg on the axis
    px, py = xta.pad
    d.via(M1, px, py)
    d.vwire(M2, px, 0.0, py, 0.32)

    # cross-coupled gate to the other side's output bus
    px, py = xxa.pad
    d.stack(M1, M4, px, py)
    d.vwire(M4, px, -OUT_BUS, py, 0.4)
    d.stack(M2, M4, px, -OUT_BUS)

    # row B, NMOS
    xna = Mos(d, INVERTER_X, ROW_B, NMOS_WIDTH, 0.15, NMOS_FINGERS, "n", lvt=True, bar="bottom", pad="left",
              source_to=VSS_STRIP, drain_to=DRAIN_BUS, cover=SPLIT, end_dummies=True)
    drains = xna.drains
    if first:
        hold_n = Mos(d, HOLD_X, ROW_B, HOLD_N_WIDTH, 0.15, 1, "n", bar="bottom", pad="right",
                     source_to=PTAP_B, drain_to=DRAIN_BUS, source_via=False, cover=SPLIT)
        drains = drains + hold_n.drains
    d.hwire(M2, min(drains) - 0.16, max(drains) + 0.16, DRAIN_BUS, 0.32)
    for x in xna.drains:
        d.vwire(M2, x, OUT_BUS, DRAIN_BUS, 0.32)
    # Each NMOS source strap carries two fingers' current, more than one via1 cut is rated for.
    d.hwire(M2, xna.sources[0] - 0.25, xna.drains[-1] + 0.25, VSS_STRIP - 0.15, 0.7)
    for x in xna.sources:
        d.box(VIA1, x - 0.075, VSS_STRIP - 0.395, x + 0.075, VSS_STRIP - 0.245)
    for x in xna.drains:
        d.box(VIA2, x - 0.1, VSS_STRAP[0] + 0.15, x + 0.1, VSS_STRAP[0] + 0.35)

    # input gates up to met4
    for pad in (xpa.pad, xna.pad):
        d.stack(M1, M4, *pad)
    d.vwire(M4, IN_TAP, xpa.pad[1], xna.pad[1], 0.4)

    # tuning capacitor, top plate on ta and bottom plate on the vss strap
    x0, y0, width, length = TUNE_MIM
    mim(d, x0, y0, width, length, plate_grow=(0.5, 0, 0, 0))
    d.stack(M2, M4, TA_DROP, TA_BUS)
    d.vwire(M4, TA_DROP, TA_BUS, y0 + 0.6, 0.4)
    d.hwire(M4, 8.4, TA_DROP + 0.2, y0 + 0.45, 0.4)

    # vss ties from the outer p-tap up to the strap, and from the inner p-tap up to the tuning
    # capacitor's bottom plate
    for x in VSS_TIES:
        d.stack(M1, M3, x, PTAP_B, columns=2)
    for x in INNER_TIES:
        d.stack(M1, M3, x, PTAP_WELL, columns=2)
        d.box(M3, x - 0.4, PTAP_WELL, x + 0.4, TUNE_MIM[1])

    return xpa, xxa, xta, xna, (hold if first else None), (hold_n if first else None)


def bank(d, cell, side):
    """Bank units of one node, with switches, holds and fine segments, in the cell's coordinates."""
    centre = {}
    lowest = {}
    for column, pattern in enumerate(BANK_PATTERN):
        for row, role in enumerate(pattern):
            x0 = BANK_COLUMNS[column]
            y0 = BANK_ROW0 + row * BANK_ROW_PITCH
            grow = (0, 0, 0.3, 0) if column == 0 else (0.3, 0, 0, 0)
            if role == "dummy":
                grow = (0.5, 0, 0.3, 0) if column == 0 else (0.3, 0, 0.5, 0)
            mim(d, x0, y0, UNIT, UNIT_LENGTH, plate_grow=grow)
            cx, cy = x0 + UNIT / 2, y0 + UNIT_LENGTH / 2
            centre[column, row] = (cx, cy)
            bit = 3 if role in ("dummy", "fine") else role

            # Dummies are shorted and tied to the substrate on their outer side. On a plate net
            # they would load the node through the bit's units while the bit is clear.
            if role == "dummy":
                tab_x = x0 + UNIT + 0.25 if column == 0 else x0 - 0.25
                d.via(M3, tab_x, cy - 0.55, pad=False)
                d.hwire(M4, min(cx, tab_x), max(cx, tab_x) + 0.165, cy - 0.55, 0.4)
                tie_x = x0 - MIM_MARGIN - 0.25 if column == 0 else x0 + UNIT + MIM_MARGIN + 0.25
                tap_strip(d, tie_x - 0.3, tie_x + 0.3, cy, "p")
                d.via(M1, tie_x, cy)
                d.via(M2, tie_x, cy, pad=False)
                continue

            # bottom plate down to its trunk
            if column == 0:
                tab_x, tab_y = x0 + UNIT + 0.25, cy + 0.5
                trunk = TRUNKS[bit]
                d.via(M2, tab_x, tab_y, pad=False)
                d.hwire(M2, tab_x - 0.185, trunk + 0.16, tab_y, 0.37)
                d.vwire(M2, trunk, tab_y - 0.6, tab_y, 0.32)
                d.via(M1, trunk, tab_y - 0.45)
            elif column == 1:
                tab_x, tab_y = x0 - 0.25, cy - 0.5
                trunk = TRUNKS[bit]
                d.via(M2, tab_x, tab_y, pad=False)
                if abs(trunk - tab_x) < 0.45:
                    d.vwire(M2, tab_x, tab_y - 0.45, tab_y, 0.37)
                    d.hwire(M2, min(trunk, tab_x) - 0.185, max(trunk, tab_x) + 0.185, tab_y - 0.45, 0.32)
                    d.via(M1, trunk, tab_y - 0.45)
                else:
                    d.hwire(M2, trunk - 0.16, tab_x + 0.185, tab_y, 0.37)
                    d.via(M1, trunk, tab_y)
            else:
                tab_x, tab_y = x0 - 0.25, cy
                d.via(M2, tab_x, tab_y, pad=False)
                d.hwire(M2, RIGHT_TRUNK - 0.16, tab_x + 0.185, tab_y, 0.37)
                d.via(M1, RIGHT_TRUNK, tab_y)
            key = "right" if column == 2 else bit
            lowest[key] = min(lowest.get(key, tab_y), tab_y - 0.6)

    # trunks
    top = PLATE_LINES
    for bit, x in TRUNKS.items():
        d.vwire(M1, x, lowest[bit], top[bit] + 0.16, 0.26)
        d.via(M1, x, top[bit])
    d.vwire(M1, RIGHT_TRUNK, lowest["right"], top[3] + 0.16, 0.26)
    d.via(M1, RIGHT_TRUNK, top[3])

    # node top plates
    rows = len(BANK_PATTERN[0])
    spine_bottom = TRACKS[int(cell[1])] - 0.3
    d.box(M4, SPINE[0], spine_bottom, SPINE[1], FINE_LANDING + 0.25)
    for column, inner in ((0, BANK_COLUMNS[0] + UNIT - 0.6), (2, BANK_COLUMNS[2] + 0.6)):
        for pair in ((1, 2), (4, 5)):
            cx = centre[column, pair[0]][0]
            y0, y1 = centre[column, pair[0]][1], centre[column, pair[1]][1]
            d.box(M4, cx - 0.4, y0, cx + 0.4, y1)
            ym = (y0 + y1) / 2
            d.box(M4, min(inner, SPINE[0]), ym - 0.3, max(inner, SPINE[1]), ym + 0.3)

    # fine segments up the outer edges, then in met3 to their switches
    for column, route, landing in ((0, FINE_ROUTE[0], FINE_X[0] + 0.145), (2, FINE_ROUTE[1], FINE_X[1] + 0.785)):
        cx, cy = centre[column, 3]
        d.box(M4, min(cx, route) - 0.2, cy - 0.2, max(cx, route) + 0.2, cy + 0.2)
        d.vwire(M4, route, cy - 0.2, FINE_LANDING + 0.25, 0.4)
        d.via(M3, route, FINE_LANDING)
        d.hwire(M3, min(route, landing) - 0.25, max(route, landing) + 0.25, FINE_LANDING, 0.4)
        d.stack(M1, M3, landing, FINE_LANDING)

    # plate lines
    spans = {3: (0.6, RIGHT_TRUNK), 2: (2.9, TRUNKS[2]), 1: (TRUNKS[1], BIT_COLUMNS[1] + 1.6),
             0: (TRUNKS[0], BIT_COLUMNS[0] + 1.6)}
    for bit, (x0, x1) in spans.items():
        d.hwire(M2, x0 - 0.16, x1 + 0.16, PLATE_LINES[bit], 0.32)

    # switches and holds, one column a bit
    for bit, c in BIT_COLUMNS.items():
        hold = Mos(d, c, HOLD_ROW, HOLD_WIDTH, HOLD_LENGTH, 1, "p", bar="top", pad="right",
                   source_to=NTAP_BANK, drain_to=LANDING, source_via=False)
        fingers = 2 if bit == 3 else 1
        width = SWITCH_WIDTH[bit] / fingers
        span = fingers * 0.15 + (fingers + 1) * SD
        switch = Mos(d, hold.x1 - span, SWITCH_ROW, width, 0.15, fingers, "n", lvt=True, bar="top", pad="right",
                     source_to=PTAP_BANK, drain_to=PLATE_LINES[bit], source_via=False, cover=SPLIT)
        drop = c + 0.6
        d.hwire(M2, drop - 0.16, hold.drains[0] + 0.16, LANDING, 0.32)
        d.via(M2, drop, LANDING)
        d.vwire(M3, drop, PLATE_LINES[bit], LANDING, 0.33)
        d.via(M2, drop, PLATE_LINES[bit])
        gate_up(d, switch, hold, BUSES[f"level{bit}"])

    # segment gate g3: vcg while bit 3 is set, vrail while it is clear
    c = GATE_COLUMN_X
    pull = Mos(d, c, HOLD_ROW, GATE_DRIVER_WIDTH["p"], 0.15, 1, "p", bar="top", pad="right",
               source_to=NTAP_BANK, drain_to=LANDING, source_via=False)
    passgate = Mos(d, c, SWITCH_ROW, GATE_DRIVER_WIDTH["n"], 0.15, 1, "n", lvt=True, bar="top", pad="right",
                   source_to=VCG_LANDING, drain_to=G3_LINE)
    gate_up(d, passgate, pull, BUSES["level3"])
    drop = c + 1.5
    d.via(M2, pull.drains[0] - 0.05, LANDING, pad=False)
    d.hwire(M3, pull.drains[0] - 0.215, drop + 0.165, LANDING, 0.33)
    d.vwire(M3, drop, G3_LINE, LANDING, 0.33)
    d.via(M2, drop, G3_LINE, pad=False)
    vx = passgate.sources[0] + 0.06
    d.via(M1, passgate.sources[0], VCG_LANDING)
    d.stack(M2, M4, vx, VCG_LANDING)
    d.vwire(M4, vx, VCG_LANDING, BUSES["vcg"] + 0.2, 0.4)
    d.via(M3, vx, BUSES["vcg"])

    d.box(LVTN, BIT_COLUMNS[2] + 1.58, SWITCH_ROW - LVT_MARGIN, c, SWITCH_ROW + 2.0 + LVT_MARGIN)

    # segment switches
    d.box(LVTN, FINE_X[0], HOLD_ROW - LVT_MARGIN, FINE_X[1], HOLD_ROW + FINE_WIDTH + LVT_MARGIN)
    fine_a = Mos(d, FINE_X[0], HOLD_ROW, FINE_WIDTH, FINE_LENGTH, 1, "p", lvt=True, bar="bottom", pad="right",
                 source_to=FINE_LANDING, drain_to=FINE_LANDING)
    fine_b = Mos(d, FINE_X[1], HOLD_ROW, FINE_WIDTH, FINE_LENGTH, 1, "p", lvt=True, bar="bottom", pad="left",
                 source_to=FINE_LANDING, drain_to=FINE_LANDING)
    d.hwire(M2, fine_a.drains[0] - 0.16, fine_b.sources[0] + 0.16, FINE_LANDING, 0.32)
    spine_x = (SPINE[0] + SPINE[1]) / 2
    d.stack(M2, M4, spine_x, FINE_LANDING)
    gx, gy = fine_a.pad
    d.via(M1, gx, gy)
    d.vwire(M2, gx, G3_LINE, gy, 0.32)
    d.hwire(M2, passgate.drains[0] - 0.16, gx + 0.16, G3_LINE, 0.32)


def gate_up(d, lower, upper, bus):
    """Joins the aligned gate contacts of an NMOS and the PMOS above it, and runs them up to a bus."""
    gx = lower.pad[0]
    d.via(M1, gx, lower.pad[1])
    d.via(M1, gx, upper.pad[1])
    d.vwire(M2, gx, lower.pad[1], bus, 0.32)
    d.via(M2, gx, bus)


def core(d):
    # AXIS
    d.place(0, 1)
    d.box(NWELL, -0.1, -WELL_EDGE, 3 * PITCH + 0.1, WELL_EDGE)
    d.hwire(M2, 0.0, VCG_X + 0.25, 0.0, 0.3)

    for cell, position in CELL_ORDER.items():
        origin = position * PITCH
        for side, flip in (("a", 1), ("b", -1)):
            d.place(origin, flip)
            delay_half(d, cell, side)
            bank(d, cell, side)

    # ties along the rows
    for flip in (1, -1):
        d.place(0, flip)
        tap_strip(d, 0.2, 3 * PITCH - 0.2, PTAP_WELL, "p")
        tap_strip(d, 0.2, 3 * PITCH - 0.2, PTAP_B, "p")
        tap_strip(d, 0.2, 3 * PITCH - 0.2, PTAP_BANK, "p")
        tap_strip(d, 0.2, 3 * PITCH - 0.2, NTAP_BANK, "n")
        d.box(NWELL, -0.1, PTAP_BANK + 0.45, 3 * PITCH + 0.1, NTAP_BANK + 0.4)

    # ring wires
    # a3 and b3 run on to the block's right edge, where the buffers take them.
    for side, flip in (("a", 1), ("b", -1)):
        d.place(0, flip)
        for number in (1, 2, 3):
            driver = CELL_ORDER[f"x{number}"]
            load = CELL_ORDER[f"x{number % 3 + 1}"]
            y = TRACKS[number]
            out_x = driver * PITCH + OUT_TAP
            in_x = load * PITCH + IN_TAP
            end = EDGE_X if number == 3 else max(out_x, in_x) + 0.3
            d.hwire(M3, min(out_x, in_x) - 0.3, end, y, TRACK_WIDTH)
            d.vwire(M2, out_x - 0.2, OUT_BUS, y, 0.32)
            d.via(M2, out_x - 0.2, y)
            d.vwire(M4, in_x, ROW_B - 0.3, y, 0.4)
            d.via(M3, in_x, y)
            d.via(M3, out_x - 0.2, y)
            if number == 3:
                d.label(M3, f"{side}{number}", EDGE_X - 0.3, y)
            else:
                d.label(M3, f"{side}{number}", (out_x + in_x) / 2, y)

        # bank buses
        for name, y in BUSES.items():
            d.hwire(M3, 0.0, VCG_X + 0.4, y, BUS_WIDTH)

    # well ties along each side in li and met1, each piece on a cell's tap or the end line, and
    # well lines on to the well bias
    strips = [(0.3, CELL_WELL_TAP + 0.3)]
    strips += [(k * PITCH + TUNE_X + 3.25, (k + 1) * PITCH + CELL_WELL_TAP + 0.3) for k in (0, 1)]
    strips.append((2 * PITCH + TUNE_X + 3.25, 3 * PITCH - 0.3))
    end_x = 3 * PITCH - 0.6
    for flip in (1, -1):
        d.place(0, flip)
        for x0, x1 in strips:
            tap_strip(d, x0, x1, WELL_STRIP, "n")
        d.vwire(M1, end_x, WELL_LINE, WELL_STRIP, 0.29)
        d.stack(M1, M3, end_x, WELL_LINE)
        d.hwire(M3, CELL_WELL_TAP - 0.25, WELL_X + 0.25, WELL_LINE, 0.3)


def supplies(d):
    """vrail and vss straps in met3 over the rows, met4 columns at both ends and met5 between the
    columns, so that each strap is fed from both ends."""
    d.place(0, 1)
    for x, reach, width in ((LEFT_VRAIL_X, VRAIL_STRAP[1] + 0.2, COLUMN_WIDTH),
                            (LEFT_VSS_X, VSS_STRAP[1] + 0.2, COLUMN_WIDTH)):
        d.vwire(M4, x, -reach, reach, width)
    straps = ((VRAIL_STRAP, LEFT_VRAIL_X, VRAIL_X), (VSS_STRAP, LEFT_VSS_X, VSS_X))
    for flip in (1, -1):
        d.place(0, flip)
        for (y0, y1), left, right in straps:
            d.box(M3, left - COLUMN_WIDTH / 2, y0, right + COLUMN_WIDTH / 2, y1)
            rows = int((y1 - y0 - 0.2) // 0.4)
            for x in (left, right):
                d.via(M3, x, (y0 + y1) / 2, columns=3, rows=rows, pad=False)
        d.via(M4, LEFT_VSS_X, sum(VSS_STRAP) / 2, columns=1, rows=2, pad=False)
        d.via(M4, VSS_X, sum(VSS_STRAP) / 2, columns=1, rows=2, pad=False)
        d.box(M5, LEFT_VSS_X - COLUMN_WIDTH / 2, sum(VSS_STRAP) / 2 - 1.6, VSS_X + COLUMN_WIDTH / 2,
              sum(VSS_STRAP) / 2 + 1.6)
    d.place(0, 1)
    d.box(M5, LEFT_VRAIL_X - COLUMN_WIDTH / 2, -1.6, VRAIL_X + COLUMN_WIDTH / 2, 1.6)
    for x in (LEFT_VRAIL_X, VRAIL_X):
        d.via(M4, x, 0.0, columns=1, rows=2, pad=False)

    # substrate tie between well and NMOS, joined to the outer tie at both ends
    for flip in (1, -1):
        d.place(0, flip)
        for x in (0.1, 3 * PITCH - 0.13):
            d.vwire(M1, x, PTAP_WELL, PTAP_B, 0.26)


# PERIPHERY
BASE = 3 * PITCH
COLUMN_WIDTH = 1.6   # supply columns, wide enough for two via4 rows
VRAIL_X = BASE + 1.4
VSS_X = BASE + 3.4
LEFT_VRAIL_X = -1.2
LEFT_VSS_X = -3.2
PERIPHERY = BASE + 2.0
LEVEL_X = {3: PERIPHERY + 3.6, 2: PERIPHERY + 4.5, 1: PERIPHERY + 5.4, 0: PERIPHERY + 6.3}
VCG_X = PERIPHERY + 7.2
RUN_X = PERIPHERY + 8.0
GATE_COLUMN = PERIPHERY + 8.8
HOLD_LINE = 0.7      # met3 from the PMOS hold gates, clear of the vcg stack
COLUMN_PITCH = 2.2
INV_P = 1.8          # PMOS diffusion
INV_N = 5.2          # NMOS diffusion
INV_NTAP = 0.9
INV_PTAP = 6.7
INV_MID = 3.7        # first-stage outputs
INV_OUT = 4.3        # band levels
DIVIDER_X = PERIPHERY + 9.8
DIVIDER_PITCH = 1.27
DIVIDER_SEGMENT = 20.8
DIVIDER_TOP = -4.5
VC_MIM = (PERIPHERY + 9.2, 17.6, 16.0, 16.0)   # above a3's track
EDGE_X = PERIPHERY + 41.0
WELL_X = DIVIDER_X + 4.5 * DIVIDER_PITCH
LOAD_X = DIVIDER_X + 5 * DIVIDER_PITCH
LOAD_BODY = 8.32     # 8 kOhm
DIODE_WIDTH, DIODE_LENGTH, DIODE_FINGERS = 2.5, 0.35, 16
DIODE_LINE = 5.0
ROW_DIODE_WELL = INV_P + DIODE_WIDTH + 0.3
DROP_LINE = -3.9     # met2 from the diode to the well line
LEVEL_LINES = {3: 7.6, 2: 8.4, 1: 9.2, 0: 10.0}   # met3 from each level inverter to its vertical


def inverter(d, x, width_p, fingers_p, width_n, out_y):
    """PMOS below, NMOS above, gates joined in met1 left of both; returns the gate x and output x range."""
    p = Mos(d, x, INV_P, width_p / fingers_p, 0.15, fingers_p, "p", bar="top", pad="left",
            source_to=INV_NTAP, drain_to=out_y, source_via=False)
    n = Mos(d, x, INV_N, width_n, 0.15, 1, "n", bar="bottom", pad="left",
            source_to=INV_PTAP, drain_to=out_y, source_via=False)
    gx = p.pad[0]
    d.vwire(M1, gx, p.pad[1], n.pad[1], 0.32)
    drains = p.drains + n.drains
    d.hwire(M2, min(drains) - 0.16, max(drains) + 0.16, out_y, 0.32)
    return gx, (min(drains), max(drains))


def periphery(d):
    d.place(0, 1)
    top = BUSES["vcg"]

    # supplies
    d.vwire(M4, VRAIL_X, -NTAP_BANK - 0.3, NTAP_BANK + 0.3, COLUMN_WIDTH)
    d.vwire(M4, VSS_X, -PTAP_BANK - 0.3, PTAP_BANK + 0.3, COLUMN_WIDTH)
    for flip in (1, -1):
        d.place(0, flip)
        d.hwire(M1, 3 * PITCH - 0.3, VRAIL_X + 0.2, NTAP_BANK, 0.29)
        d.stack(M1, M4, VRAIL_X, NTAP_BANK)
        d.hwire(M1, 3 * PITCH - 0.3, VSS_X + 0.2, PTAP_B, 0.29)
        d.stack(M1, M3, VSS_X, PTAP_B)
        d.hwire(M1, 3 * PITCH - 0.3, VSS_X + 0.2, PTAP_BANK, 0.29)
        d.stack(M1, M4, VSS_X, PTAP_BANK)

    # hold gates of cell x1
    # Each of the four gates leaves through the same stack and a met3 line to the right: the PMOS
    # on side a to vrail and on side b to run, the NMOS on side a to runb and on side b to vss.
    origin = CELL_ORDER["x1"] * PITCH
    hold_p_pad = origin + HOLD_X + HOLD_P_FINGERS * 0.15 + (HOLD_P_FINGERS + 1) * SD + 0.335
    hold_n_pad = origin + HOLD_X + 0.15 + 2 * SD + 0.335
    for flip in (1, -1):
        d.place(0, flip)
        d.stack(M1, M3, hold_p_pad, ROW_A - 0.295)
        d.stack(M1, M3, hold_n_pad, ROW_B - 0.295)
    d.place(0, 1)
    d.hwire(M3, hold_p_pad - 0.25, VRAIL_X + 0.25, HOLD_LINE, 0.3)
    d.box(M3, VRAIL_X - 0.25, HOLD_LINE - 0.15, VRAIL_X + 0.25, VRAIL_STRAP[0] + 0.1)
    d.hwire(M3, hold_p_pad - 0.25, RUN_X + 0.25, -HOLD_LINE, 0.3)
    d.via(M2, RUN_X, -HOLD_LINE)
    d.hwire(M3, hold_n_pad - 0.25, VSS_X + 0.25, -(ROW_B - 0.295), 0.4)
    d.via(M3, VSS_X, -(ROW_B - 0.295))

    # band levels and start-up inverter
    columns = []
    for k in range(9):
        columns.append(GATE_COLUMN + 0.5 + k * COLUMN_PITCH)
    run_gate, run_out = inverter(d, columns[0], 0.84, 1, 0.42, INV_MID)
    d.vwire(M2, RUN_X, -HOLD_LINE - 0.16, INV_MID - 0.6, 0.32)
    d.hwire(M2, RUN_X - 0.16, run_gate + 0.16, INV_MID - 0.6, 0.32)
    d.via(M1, run_gate, INV_MID - 0.6)
    d.label(M2, "run", RUN_X, 2.0)
    d.stack(M2, M3, run_out[1] + 0.4, INV_MID)
    d.hwire(M2, run_out[1], run_out[1] + 0.6, INV_MID, 0.32)
    d.vwire(M3, run_out[1] + 0.4, INV_MID, ROW_B - 0.295, 0.4)
    d.hwire(M3, hold_n_pad - 0.25, run_out[1] + 0.6, ROW_B - 0.295, 0.4)
    for bit in (3, 2, 1, 0):
        first = columns[1 + 2 * (3 - bit)]
        second = columns[2 + 2 * (3 - bit)]
        gate, mid = inverter(d, first, 0.84, 1, 0.42, INV_MID)
        d.label(M1, f"band{bit}", gate, INV_MID)
        gate2, out = inverter(d, second, 2.0, 2, 1.0, INV_OUT)
        d.hwire(M2, mid[0] - 0.16, gate2 + 0.16, INV_MID, 0.32)
        d.via(M1, gate2, INV_MID)
        line = LEVEL_LINES[bit]
        d.vwire(M2, out[0], INV_OUT, line, 0.32)
        d.via(M2, out[0], line)
        d.hwire(M3, LEVEL_X[bit] - 0.25, out[0] + 0.25, line, 0.4)
        d.via(M3, LEVEL_X[bit], line)

    # well bias diode, gate and drains joined in met1 above the bar
    diode = Mos(d, columns[-1] + COLUMN_PITCH, INV_P, DIODE_WIDTH, DIODE_LENGTH, DIODE_FINGERS, "p", lvt=True,
                bar="top", pad="left", source_to=INV_NTAP, drain_to=DIODE_LINE, source_via=False, drain_via=False)
    px, py = diode.pad
    d.vwire(M1, px, py, DIODE_LINE, 0.32)
    drop_x = diode.x1 + 0.5
    d.hwire(M1, px - 0.16, drop_x + 0.16, DIODE_LINE, 0.32)
    d.via(M1, drop_x, DIODE_LINE)
    d.vwire(M2, drop_x, DROP_LINE, DIODE_LINE, 0.32)
    d.box(NWELL, diode.x0 - 0.5, INV_NTAP - 0.5, diode.x1 + 0.8, ROW_DIODE_WELL)
    right = diode.x1 + 0.4
    tap_strip(d, GATE_COLUMN - 0.3, right, INV_NTAP, "n")
    tap_strip(d, GATE_COLUMN - 0.3, right, INV_PTAP, "p")
    d.box(NWELL, GATE_COLUMN - 0.6, INV_NTAP - 0.5, right + 0.4, 4.0)
    d.hwire(M1, VRAIL_X, GATE_COLUMN, INV_NTAP, 0.29)
    d.hwire(M1, VSS_X - 0.2, GATE_COLUMN, INV_PTAP, 0.29)
    d.stack(M1, M4, VRAIL_X, INV_NTAP + 0.0)
    d.vwire(M1, VSS_X, INV_PTAP, INV_PTAP + 1.2, 0.29)
    d.stack(M1, M4, VSS_X, INV_PTAP + 1.2)

    # level and vcg verticals to both bank buses
    for bit, x in LEVEL_X.items():
        y = BUSES[f"level{bit}"]
        d.vwire(M4, x, -y - 0.25, y + 0.25, 0.4)
        for flip in (1, -1):
            d.via(M3, x, flip * y)
    d.vwire(M4, VCG_X, -top - 0.25, top + 0.25, 0.4)
    for flip in (1, -1):
        d.via(M3, VCG_X, flip * top)
    d.stack(M2, M4, VCG_X, 0.0)
    d.label(M2, "vcg", VCG_X - 1.0, 0.0)

    # divider, 40 kOhm over 60 kOhm in five equal segments
    ends = []
    for k in range(5):
        x = DIVIDER_X + k * DIVIDER_PITCH
        ends.append(high_po(d, x, DIVIDER_TOP - DIVIDER_SEGMENT, DIVIDER_SEGMENT))
    bottom, top_y = DIVIDER_TOP - DIVIDER_SEGMENT - 1.0, DIVIDER_TOP + 1.0
    d.box(RPM, DIVIDER_X - 0.635, bottom - 1.28, DIVIDER_X + 4 * DIVIDER_PITCH + 0.635, top_y + 1.28)
    links = [(0, 1, top_y), (1, 2, bottom), (2, 3, top_y), (3, 4, bottom)]
    for a, b, y in links:
        d.hwire(M1, DIVIDER_X + a * DIVIDER_PITCH - 0.125, DIVIDER_X + b * DIVIDER_PITCH + 0.125, y, 0.3)
    d.label(M1, "vc", DIVIDER_X, bottom)
    d.stack(M1, M4, DIVIDER_X + 2 * DIVIDER_PITCH, bottom - 0.7)
    d.vwire(M1, DIVIDER_X + 2 * DIVIDER_PITCH, bottom - 0.7, bottom, 0.3)
    d.hwire(M4, VCG_X, DIVIDER_X + 2 * DIVIDER_PITCH + 0.25, bottom - 0.7, 0.5)
    d.vwire(M1, DIVIDER_X + 4 * DIVIDER_PITCH, top_y, top_y + 1.4, 0.3)
    d.stack(M1, M3, DIVIDER_X + 4 * DIVIDER_PITCH, top_y + 1.4)
    d.hwire(M3, VSS_X, DIVIDER_X + 4 * DIVIDER_PITCH + 0.25, top_y + 1.4, 0.5)
    d.via(M3, VSS_X, top_y + 1.4)

    # well bias load, beside the vc divider, foot on the well line and head on vss
    (_, load_foot), (_, load_head) = high_po(d, LOAD_X, DIVIDER_TOP - LOAD_BODY, LOAD_BODY)
    d.box(RPM, LOAD_X - 0.635, load_foot - 1.28, LOAD_X + 0.635, top_y + 1.28)
    d.hwire(M1, WELL_X - 0.16, LOAD_X + 0.125, load_foot, 0.3)
    d.via(M1, WELL_X, load_foot)
    d.vwire(M2, WELL_X, load_foot, WELL_LINE, 0.32)
    for y in (WELL_LINE, -WELL_LINE):
        d.via(M2, WELL_X, y)
    d.hwire(M2, WELL_X - 0.16, drop_x + 0.16, DROP_LINE, 0.32)
    d.vwire(M1, LOAD_X, load_head, load_head + 1.4, 0.25)
    d.stack(M1, M3, LOAD_X, load_head + 1.4)
    d.hwire(M3, DIVIDER_X + 4 * DIVIDER_PITCH, LOAD_X + 0.25, load_head + 1.4, 0.5)

    # vc filter capacitor, top plate on vcg
    x0, y0, width, length = VC_MIM
    mim(d, x0, y0, width, length, plate_grow=(0.5, 0, 0, 0))
    d.hwire(M4, VCG_X, x0 + 0.5, y0 + length / 2, 0.5)
    d.hwire(M3, VSS_X, x0 - 0.2, y0 + 1.0, 0.5)
    d.via(M3, VSS_X, y0 + 1.0)

    # ports
    d.label(M4, "vrail", VRAIL_X, 0.0)
    d.label(M4, "vss", VSS_X, 0.0)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the cobring ring core.")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "cobring_core.gds"))
    options = parser.parse_args(argv)
    d = Drawing("cobring_core")
    core(d)
    supplies(d)
    periphery(d)
    d.write(pathlib.Path(options.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
