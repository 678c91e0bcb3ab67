# ------------------------------------------------------------------
# devices.py  SKY130 device and wiring shapes drawn with gdstk
# ------------------------------------------------------------------
"""Transistors, taps, poly resistors, MIM capacitors and vias for the
hand-placed cells of jialna. Sizes are in um on the 5 nm grid."""

import math

import gdstk

GRID = 0.005

# ------------------------------------------------------------------
# layers
# ------------------------------------------------------------------
LAYER = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "licon":   (66, 44),
    "polyres": (66, 13),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "m1":      (68, 20),
    "via1":    (68, 44),
    "m2":      (69, 20),
    "via2":    (69, 44),
    "m3":      (70, 20),
    "via3":    (70, 44),
    "m4":      (71, 20),
    "rpm":     (86, 20),
    "capm":    (89, 44),
    "cap2m":   (97, 44),
    "via4":    (71, 44),
    "m5":      (72, 20),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "npc":     (95, 20),
    "lvtn":    (125, 44),
}
LABEL = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# cut size, spacing, lower and upper enclosure (all sides, and the
# larger one on two opposite sides)
CUT = {
    "mcon": (0.17, 0.19, ("li", 0.0, 0.0),     ("m1", 0.03, 0.06)),
    "via1": (0.15, 0.17, ("m1", 0.055, 0.085), ("m2", 0.055, 0.085)),
    "via2": (0.20, 0.20, ("m2", 0.04, 0.085),  ("m3", 0.065, 0.065)),
    "via3": (0.20, 0.20, ("m3", 0.06, 0.09),   ("m4", 0.065, 0.065)),
}
STACK = ["li", "m1", "m2", "m3", "m4"]
MIN_AREA = {"li": 0.0561, "m1": 0.083, "m2": 0.0676, "m3": 0.24, "m4": 0.24}
CUT_ABOVE = {"li": "mcon", "m1": "via1", "m2": "via2", "m3": "via3"}

# transistor finger geometry
SD = 0.33          # source or drain strip between gates: contact and two spaces
CONTACT = 0.17
GATE_GAP = 0.25    # diffusion to the gate bar
BAR = 0.33         # gate bar, contact and two poly enclosures
SD_M1 = 0.26       # strip metal wide enough for via1


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Sheet:
    """One gdstk cell with rectangle, via and label helpers."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, kind = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))
        return (x0, y0, x1, y1)

    def label(self, text, layer, x, y):
        number, kind = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))

    # --------------------------------------------------------------
    # cuts
    # --------------------------------------------------------------
    def cuts(self, cut, x0, y0, x1, y1, margin=0.0, pitch=None):
        """Fill the box with cuts of one kind, each at least margin inside it."""
        size, space, _, _ = CUT[cut] if cut in CUT else (0.17, 0.17, None, None)
        pitch = pitch or size + space
        x0, y0, x1, y1 = x0 + margin, y0 + margin, x1 - margin, y1 - margin
        columns = max(1, int(math.floor((x1 - x0 - size) / pitch + 1e-6)) + 1)
        rows = max(1, int(math.floor((y1 - y0 - size) / pitch + 1e-6)) + 1)
        left = (x0 + x1 - (columns - 1) * pitch - size) / 2
        bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
        for column in range(columns):
            for row in range(rows):
                x, y = snap(left + column * pitch), snap(bottom + row * pitch)
                self.rect(cut, x, y, x + size, y + size)

    def via(self, lower, upper, x0, y0, x1, y1):
        """Cuts and metal from layer lower up to layer upper over a box.

        The box is the area the cuts may take; each metal is grown by its
        enclosure, the larger one along the longer side's ends."""
        start, stop = STACK.index(lower), STACK.index(upper)
        for level in range(start, stop):
            cut = CUT_ABOVE[STACK[level]]
            size, _, (below, small_b, large_b), (above, small_a, large_a) = CUT[cut]
            width, height = x1 - x0, y1 - y0
            self.cuts(cut, x0, y0, x1, y1)
            for metal, small, large in ((below, small_b, large_b), (above, small_a, large_a)):
                if width >= height:
                    box = [x0 - large, y0 - small, x1 + large, y1 + small]
                else:
                    box = [x0 - small, y0 - large, x1 + small, y1 + large]
                # grow a lone pad to the layer's minimum area
                area = (box[2] - box[0]) * (box[3] - box[1])
                if area < MIN_AREA[metal]:
                    grow = (math.sqrt(MIN_AREA[metal]) - math.sqrt(area)) / 2 + GRID
                    box = [box[0] - grow, box[1] - grow, box[2] + grow, box[3] + grow]
                self.rect(metal, *box)

    def via_at(self, lower, upper, x, y, width=0.0, height=0.0):
        """A via stack centred on (x, y), its cut area at least one cut."""
        size = max(CUT[CUT_ABOVE[STACK[level]]][0] for level in range(STACK.index(lower), STACK.index(upper)))
        width, height = max(width, size), max(height, size)
        self.via(lower, upper, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    # --------------------------------------------------------------
    # wires
    # --------------------------------------------------------------
    def wire(self, layer, points, width):
        """Manhattan path of rectangles through the points."""
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.rect(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


# ------------------------------------------------------------------
# transistors
# ------------------------------------------------------------------
class Mos:
    """A row of nf fingers on one diffusion, gates tied by a poly bar.

    Strips are numbered from the left; even strips are one terminal and
    odd strips the other. The gate bar lies above the diffusion (or below
    with bar='bottom'), strapped in li and m1. Strip metal stays on the
    diffusion so that m2 tracks can cross the device."""

    def __init__(self, sheet, x, y, model, width, length, fingers, bar="top", bars=None, spans=None):
        self.sheet, self.x, self.y = sheet, snap(x), snap(y)
        self.width, self.length, self.fingers = width, length, fingers
        self.pitch = snap(length + SD)
        self.right = snap(self.x + fingers * self.pitch + SD)
        self.top = snap(self.y + width)
        pmos = model.startswith("sky130_fd_pr__pfet")
        s = sheet

        s.rect("diff", self.x, self.y, self.right, self.top)
        s.rect("psdm" if pmos else "nsdm", self.x - 0.125, self.y - 0.125, self.right + 0.125, self.top + 0.125)
        if model.endswith("_lvt"):
            s.rect("lvtn", self.x - 0.18, self.y - 0.18 - 0.25, self.right + 0.18, self.top + 0.25 + 0.18)

        # source and drain strips
        self.strips = []
        for index in range(fingers + 1):
            left = snap(self.x + index * self.pitch)
            centre = left + SD / 2
            s.cuts("licon", left + 0.08, self.y + 0.06, left + 0.08 + CONTACT, self.top - 0.06)
            count = max(1, int(math.floor((width - 0.12 - CONTACT) / 0.34 + 1e-6)) + 1)
            span = (count - 1) * 0.34 + CONTACT
            low, high = (self.y + self.top - span) / 2, (self.y + self.top + span) / 2
            s.rect("li", centre - CONTACT / 2, low - 0.08, centre + CONTACT / 2, high + 0.08)
            # a span keeps a strip's metal short, to cut its coupling to
            # the neighbouring strips; li carries the current along it
            if spans and index in spans:
                low, high = max(low, spans[index][0]), min(high, spans[index][1])
            s.cuts("mcon", centre - CONTACT / 2, low, centre + CONTACT / 2, high, pitch=0.36)
            strip = s.rect("m1", centre - SD_M1 / 2, low - 0.06, centre + SD_M1 / 2, high + 0.06)
            self.strips.append(strip)

        # gates and their bars
        self.gates = []
        bars = bars or [bar]
        down = self.y - (GATE_GAP + BAR) if "bottom" in bars else self.y - 0.13
        up = self.top + GATE_GAP + BAR if "top" in bars else self.top + 0.13
        for index in range(fingers):
            left = snap(self.x + SD + index * self.pitch)
            self.gates.append(s.rect("poly", left, down, left + length, up))
        self.bars = {}
        for side in bars:
            low = self.top + GATE_GAP if side == "top" else self.y - GATE_GAP - BAR
            first, last = self.gates[0][0] - 0.1, self.gates[-1][2] + 0.1
            s.rect("poly", first, low, last, low + BAR)
            for gate in self.gates:
                centre = (gate[0] + gate[2]) / 2
                s.rect("licon", centre - CONTACT / 2, low + 0.08, centre + CONTACT / 2, low + 0.08 + CONTACT)
                s.rect("mcon", centre - CONTACT / 2, low + 0.08, centre + CONTACT / 2, low + 0.08 + CONTACT)
            s.rect("npc", first - 0.1, low + 0.08 - 0.1, last + 0.1, low + 0.08 + CONTACT + 0.1)
            s.rect("li", first, low + 0.08, last, low + 0.08 + CONTACT)
            self.bars[side] = s.rect("m1", first, low + 0.08 - 0.06, last, low + 0.08 + CONTACT + 0.06)

        # extent with implants and bars, for placement
        self.box = (self.x - 0.125, down, self.right + 0.125, up)

    def strip_centre(self, index):
        strip = self.strips[index]
        return (strip[0] + strip[2]) / 2

    def tie(self, strips, y, lower="m1", upper="m2"):
        """Via from each listed strip up to a horizontal track at height y."""
        for index in strips:
            x = self.strip_centre(index)
            self.sheet.via_at(lower, upper, x, y)

    def even(self):
        return list(range(0, self.fingers + 1, 2))

    def odd(self):
        return list(range(1, self.fingers + 1, 2))


def diode(sheet, mos, strip, side):
    """Join one strip to the gate bar on the given side."""
    x0, y0, x1, y1 = mos.strips[strip]
    bar = mos.bars[side]
    sheet.rect("m1", x0, min(y0, bar[1]), x1, max(y1, bar[3]))


def track(sheet, layer, x0, x1, y, width=0.3):
    """Horizontal track between x0 and x1 centred at y."""
    return sheet.rect(layer, x0, y - width / 2, x1, y + width / 2)


def column(sheet, layer, x, y0, y1, width=0.3):
    """Vertical track between y0 and y1 centred at x."""
    return sheet.rect(layer, x - width / 2, y0, x + width / 2, y1)


# ------------------------------------------------------------------
# taps and wells
# ------------------------------------------------------------------
def tap(sheet, x0, y0, x1, y1, kind="p", metal=True, inset=0.0):
    """Substrate (p) or well (n) tap strip, contacted to m1.

    inset keeps the contacts that far from the strip's ends, where
    another strip abuts it."""
    sheet.rect("tap", x0, y0, x1, y1)
    sheet.rect("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    long_x = (x1 - x0) >= (y1 - y0)
    if long_x:
        box = (x0 + 0.12 + inset, y0 + 0.06, x1 - 0.12 - inset, y1 - 0.06)
        metal_box = (x0 + 0.03 + inset, y0 + 0.03, x1 - 0.03 - inset, y1 - 0.03)
    else:
        box = (x0 + 0.06, y0 + 0.12 + inset, x1 - 0.06, y1 - 0.12 - inset)
        metal_box = (x0 + 0.03, y0 + 0.03 + inset, x1 - 0.03, y1 - 0.03 - inset)
    sheet.cuts("licon", *box)
    sheet.rect("li", x0, y0, x1, y1)
    if metal:
        sheet.cuts("mcon", *metal_box)
        sheet.rect("m1", x0, y0, x1, y1)


def ring(sheet, x0, y0, x1, y1, kind="p", width=0.41):
    """Tap ring whose outer edge is the box."""
    tap(sheet, x0, y0, x1, y0 + width, kind)
    tap(sheet, x0, y1 - width, x1, y1, kind)
    tap(sheet, x0, y0 + width, x0 + width, y1 - width, kind, inset=0.4)
    tap(sheet, x1 - width, y0 + width, x1, y1 - width, kind, inset=0.4)


# ------------------------------------------------------------------
# poly resistor
# ------------------------------------------------------------------
HEAD = 2.0         # slot contact length
SLOT = 0.19


def resistor(sheet, x, y, width, length, legs=1, space=1.0, link=None):
    """res_high_po legs standing side by side, the lower-left body corner at (x, y).

    Each leg's body (the polyres marker) is width x length. Returns the
    m1 heads of each leg as (bottom, top) boxes. link='series' joins the
    legs end to end in m1 as a meander of separate devices."""
    slots = max(int(math.floor(0.5 + (width - 0.33) / 0.36)), 1)
    span = slots * SLOT + (slots - 1) * 0.17
    heads = []
    for leg in range(legs):
        left = snap(x + leg * (width + space))
        right = snap(left + width)
        bottom, top = snap(y), snap(y + length)
        sheet.rect("poly", left, bottom - HEAD - 0.08, right, top + HEAD + 0.08)
        sheet.rect("polyres", left, bottom, right, top)
        first = (left + right - span) / 2
        pair = []
        for low, high in ((bottom - HEAD, bottom), (top, top + HEAD)):
            for slot in range(slots):
                sx = first + slot * (SLOT + 0.17)
                sheet.rect("licon", sx, low, sx + SLOT, high)
                sheet.cuts("mcon", sx + 0.01, low + 0.02, sx + SLOT - 0.01, high - 0.02, pitch=0.36)
            sheet.rect("li", first - 0.08, low - 0.08, first + span + 0.08, high + 0.08)
            pair.append(sheet.rect("m1", first - 0.06, low - 0.055, first + span + 0.06, high + 0.055))
        heads.append(tuple(pair))
    last = snap(x + (legs - 1) * (width + space) + width)
    sheet.rect("psdm", x - 0.11, y - HEAD - 0.19, last + 0.11, y + length + HEAD + 0.19)
    sheet.rect("npc", x - 0.095, y - HEAD - 0.175, last + 0.095, y + length + HEAD + 0.175)
    grow = max(0.2, (1.27 - (last - x)) / 2)
    sheet.rect("rpm", x - grow, y - HEAD - 0.28, last + grow, y + length + HEAD + 0.28)
    if link == "series":
        for leg in range(legs - 1):
            end = 1 if leg % 2 == 0 else 0
            a, b = heads[leg][end], heads[leg + 1][end]
            sheet.rect("m1", a[0], a[1], b[2], a[3])
    return heads


# ------------------------------------------------------------------
# MIM capacitor
# ------------------------------------------------------------------
def mim(sheet, x, y, width, length, columns=1, rows=1, space=1.2, pitch=0.8):
    """cap_mim_m3_1 units in an array on one met3 bottom plate.

    Returns the top plate (m4 over every unit) and the bottom plate (m3)."""
    plate_w = columns * width + (columns - 1) * space
    plate_h = rows * length + (rows - 1) * space
    for column_index in range(columns):
        for row_index in range(rows):
            cx = snap(x + column_index * (width + space))
            cy = snap(y + row_index * (length + space))
            sheet.rect("capm", cx, cy, cx + width, cy + length)
            sheet.cuts("via3", cx + 0.3, cy + 0.3, cx + width - 0.3, cy + length - 0.3, pitch=pitch)
    top = sheet.rect("m4", x, y, x + plate_w, y + plate_h)
    bottom = sheet.rect("m3", x - 0.2, y - 0.2, x + plate_w + 0.2, y + plate_h + 0.2)
    return top, bottom


def mim_stack(sheet, x, y, side, columns=1, rows=1, gap=1.2):
    """cap_mim_m3_1 under cap_mim_m3_2 in square units of one side.

    The met4 plate between them is one node, met3 and met5 the other, so
    the met4 node sees almost no substrate and the area halves. Via4 cuts
    sit on a 1.6 um grid and via3 cuts in the gaps between them, so the two
    MIM contacts never overlap. Returns the met3 and met4 plates."""
    for column_index in range(columns):
        for row_index in range(rows):
            cx = snap(x + column_index * (side + gap))
            cy = snap(y + row_index * (side + gap))
            sheet.rect("capm", cx, cy, cx + side, cy + side)
            sheet.rect("cap2m", cx, cy, cx + side, cy + side)
            count = int((side - 1.6) / 1.6) + 1
            first = snap(cx + (side - (count - 1) * 1.6) / 2)
            bottom = snap(cy + (side - (count - 1) * 1.6) / 2)
            for i in range(count):
                for j in range(count):
                    px, py = snap(first + i * 1.6), snap(bottom + j * 1.6)
                    sheet.rect("via4", px - 0.4, py - 0.4, px + 0.4, py + 0.4)
                    if i < count - 1 and j < count - 1:
                        sheet.rect("via3", px + 0.7, py + 0.7, px + 0.9, py + 0.9)
    width = columns * side + (columns - 1) * gap
    height = rows * side + (rows - 1) * gap
    bottom_plate = sheet.rect("m3", x - 0.2, y - 0.2, x + width + 0.2, y + height + 0.2)
    middle_plate = sheet.rect("m4", x - 0.14, y - 0.14, x + width + 0.14, y + height + 0.14)
    sheet.rect("m5", x, y, x + width, y + height)
    return bottom_plate, middle_plate


# ------------------------------------------------------------------
# block scripts
# ------------------------------------------------------------------
def rails(sheet, width, height, rail=2.0):
    """vss along the bottom edge and vdd along the top, in met3; their pins."""
    return {"vss": ("m3", sheet.rect("m3", 0, 0, width, rail)),
            "vdd": ("m3", sheet.rect("m3", 0, height - rail, width, height))}


def label_pins(sheet, pins):
    """Label every port at the middle of its pin, for a block checked alone."""
    for name, (layer, (x0, y0, x1, y1)) in pins.items():
        sheet.label(name, layer, (x0 + x1) / 2, (y0 + y1) / 2)


def write_block(draw):
    """Command line of a block script: --out PATH [--labels]."""
    import argparse
    import os

    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    parser.add_argument("--labels", action="store_true")
    arguments = parser.parse_args()
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(draw(arguments.labels)[0])
    os.makedirs(os.path.dirname(os.path.abspath(arguments.out)), exist_ok=True)
    library.write_gds(arguments.out)
