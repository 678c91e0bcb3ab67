# ------------------------------------------------------------------
# input_stage.py  Placement of the gm-boosted common-gate stage
# ------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from devices import Mos, Sheet, column, label_pins, mim, mim_stack, resistor, tap, track, write_block  # noqa: E402

NMOS = "sky130_fd_pr__nfet_01v8"
NMOS_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PMOS = "sky130_fd_pr__pfet_01v8"

# ------------------------------------------------------------------
# floorplan
# ------------------------------------------------------------------
WIDTH = 106.6
HEIGHT = 42.0
RAIL = 2.0
RING = 0.3                 # ring's outer edge inside the cell

COUPLING_UNIT = 21.93      # xcc, two stacked MIMs for 31 x 31
COUPLING_AT = (1.4, 3.4)
FILTER_AT = (74.2, 8.6)    # xcf, one 30 x 30 unit
FEED_X = 35.0              # xrb leg
SINK_AT = (39.0, 2.2)
ROW_AT = (41.5, 5.3)       # CG and booster islands
CASCODE_Y = 12.4
LOAD_AT = (41.0, 21.6)     # R_L legs, body's lower-left corner
LOAD_LEG = (5.5, 3.1)
DRAIN_AT = (65.15, 7.2)    # R_D
HEADER_X = 41.5
HEADER_Y = (28.4, 34.45)   # rows B and A

STUB = 0.5
VBN_X = FEED_X + 0.175
BIAS_X = 72.7
VCAS_X = 76.2

# CG (C) and booster (B) islands, with end dummies (D)
PATTERN = ["D", "B4", "C2", "B4", "C2", "B6", "C2", "B4", "C2", "B4", "D"]


def tie(sheet, mos, strips, y, height):
    """Two-row via1 from each listed strip to an m2 track of the given height."""
    half = height / 2 - 0.085
    for index in strips:
        x = mos.strip_centre(index)
        sheet.via("m1", "m2", x - 0.075, y - half, x + 0.075, y + half)


def jump(sheet, x, y):
    """Via2 between a 0.8 m2 track and a 0.6 m3 column."""
    sheet.via("m2", "m3", x - 0.15, y - 0.2, x + 0.15, y + 0.2)


def bar_tie(sheet, mos, y):
    """Via1 from a gate strap to an m2 track at every second gate."""
    for number, gate in enumerate(mos.gates):
        if number % 2 == 0 or number == len(mos.gates) - 1:
            sheet.via_at("m1", "m2", (gate[0] + gate[2]) / 2, y)


def substrate_ring(sheet, x0, y0, x1, y1, width=0.41):
    """p-tap ring whose side strips stop short of the corners' contacts."""
    tap(sheet, x0, y0, x1, y0 + width, "p")
    tap(sheet, x0, y1 - width, x1, y1, "p")
    for left in (x0, x1 - width):
        tap(sheet, left, y0 + width + 0.4, left + width, y1 - width - 0.4, "p")
        for low, high in ((y0 + width, y0 + width + 0.4), (y1 - width - 0.4, y1 - width)):
            sheet.rect("tap", left, low, left + width, high)
            sheet.rect("psdm", left - 0.125, low, left + width + 0.125, high)
            sheet.rect("li", left, low, left + width, high)
            sheet.rect("m1", left, low, left + width, high)


def stack(sheet, x, y):
    """m1 to m3, one cut per level, centred on (x, y)."""
    sheet.via_at("m1", "m2", x, y, 0.2, 0.2)
    sheet.via_at("m2", "m3", x, y, 0.2, 0.2)


def draw(labels=False):
    s = Sheet("input_stage")
    pins = {}

    # --------------------------------------------------------------
    # rails and substrate ring
    # --------------------------------------------------------------
    vss_rail = s.rect("m3", 0, 0, WIDTH, RAIL)
    vdd_rail = s.rect("m3", 0, HEIGHT - RAIL, WIDTH, HEIGHT)
    ring_in = RING + 0.41
    substrate_ring(s, RING, RING, WIDTH - RING, HEIGHT - RING)
    for x0, x1 in ((2.0, 33.0), (37.0, 71.5), (78.0, 104.0)):
        s.via("m1", "m3", x0, RING + 0.1, x1, ring_in - 0.1)

    # right side of the ring doubled in m2, down to the vss rail
    spine_x = WIDTH - RING - 0.41
    s.rect("m2", spine_x - 0.9, 0.2, WIDTH - RING, 39.0)
    s.via("m1", "m2", spine_x + 0.13, 2.6, spine_x + 0.28, 38.6)
    s.via("m2", "m3", spine_x - 0.7, 0.5, WIDTH - RING - 0.2, 1.5)

    # --------------------------------------------------------------
    # coupling capacitor xcc, in on m4, bgate on the plate
    # --------------------------------------------------------------
    # Two MIMs stacked with bgate on the shared met4 plate, so the booster
    # gate sees almost no substrate; in takes the met3 and met5 plates.
    cx, cy = COUPLING_AT
    cc_bottom, cc_middle = mim_stack(s, cx, cy, COUPLING_UNIT)
    tab_x0, tab_x1 = 33.64, 36.24
    s.rect("m4", cc_middle[2] - 0.1, 3.2, tab_x1, 5.4)
    s.rect("m4", cc_middle[2] - 0.1, 22.4, tab_x1, 25.2)
    s.rect("m3", 0, 3.2, cc_bottom[0] + 0.1, 7.2)

    # met5 plate down to the met3 plate through an island above the stack
    top = cy + COUPLING_UNIT
    s.rect("m3", cx, top, cx + 3.0, top + 3.3)
    s.rect("m4", cx, top + 1.5, cx + 3.0, top + 3.3)
    s.rect("m5", cx, top - 0.5, cx + 3.0, top + 3.3)
    s.rect("via4", cx + 0.4, top + 2.0, cx + 1.2, top + 2.8)
    s.cuts("via3", cx + 1.8, top + 1.8, cx + 2.7, top + 3.0)

    # --------------------------------------------------------------
    # gate feed xrb, vbn at the bottom head, bgate at the top
    # --------------------------------------------------------------
    feed_y = ring_in + 1.0 + 2.08
    (feed_low, feed_high), = resistor(s, FEED_X, feed_y, 0.35, 19.0)
    s.via("m1", "m2", FEED_X + 0.1, feed_high[1] + 0.25, FEED_X + 0.25, feed_high[3] - 0.25)
    s.rect("m2", FEED_X - 0.2, feed_high[1] + 0.1, FEED_X + 0.55, feed_high[3] - 0.1)
    s.via("m2", "m4", FEED_X - 0.05, feed_high[1] + 0.3, FEED_X + 0.4, feed_high[3] - 0.3)
    s.via("m1", "m2", FEED_X + 0.1, feed_low[1] + 0.25, FEED_X + 0.25, feed_low[3] - 0.25)
    vbn_stub = s.rect("m2", VBN_X - STUB / 2, 0, VBN_X + STUB / 2, feed_low[3] - 0.1)

    # --------------------------------------------------------------
    # sink row: dummy, 20 sink fingers and the diode, dummy
    # --------------------------------------------------------------
    sx, sy = SINK_AT
    left = Mos(s, sx, sy, NMOS, 1.0, 1.0, 1, bar="bottom")
    sink = Mos(s, sx + left.pitch, sy, NMOS, 1.0, 1.0, 21, bar="top")
    right = Mos(s, sink.right + 0.27, sy, NMOS, 1.0, 1.0, 1, bar="bottom")
    s.rect("nsdm", left.x - 0.125, sy - 0.125, right.right + 0.125, sy + 1.125)
    for dummy in (left, right):
        s.rect("m1", dummy.strips[0][0], ring_in - 0.1, dummy.strips[1][2], dummy.strips[0][3])
    for index in sink.even():
        strip = sink.strips[index]
        s.rect("m1", strip[0], ring_in - 0.1, strip[2], strip[1] + 0.1)
    diode = sink.strips[21]
    s.rect("m1", diode[0], diode[1], diode[2], sink.bars["top"][3])

    sink_in_y = sy + 0.5
    track(s, "m2", 39.8, sink.strip_centre(19) + 0.3, sink_in_y)
    sink.tie(sink.odd()[:-1], sink_in_y)
    bias_y = (sink.bars["top"][1] + sink.bars["top"][3]) / 2
    track(s, "m2", sink.gates[0][0], BIAS_X, bias_y)
    bar_tie(s, sink, bias_y)
    bias_stub = s.rect("m2", BIAS_X - STUB / 2, 0, BIAS_X + STUB / 2, 4.0)

    # --------------------------------------------------------------
    # substrate taps inside the ring
    # --------------------------------------------------------------
    tap(s, 39.59, 4.1, 64.0, 4.51, "p")
    tap(s, 39.59, 4.51, 40.0, 26.8, "p")
    tap(s, 70.95, ring_in, 71.36, 26.8, "p")

    # --------------------------------------------------------------
    # CG and booster islands in one row
    # --------------------------------------------------------------
    rx, ry = ROW_AT
    cg, booster, dummies = [], [], []
    x = rx
    for kind in PATTERN:
        if kind == "D":
            mos = Mos(s, x, ry, NMOS_LVT, 5.5, 0.15, 2, bar="bottom")
            dummies.append(mos)
        elif kind[0] == "B":
            mos = Mos(s, x, ry, NMOS_LVT, 5.5, 0.15, int(kind[1:]), bar="bottom")
            booster.append(mos)
        else:
            # drain strips in metal only at the out track, against in-to-out coupling
            drains = {index: (ry + 4.7 - 0.45, ry + 4.7 + 0.45) for index in range(1, int(kind[1:]) + 1, 2)}
            mos = Mos(s, x, ry, NMOS_LVT, 6.0, 0.15, int(kind[1:]), bar="top", spans=drains)
            cg.append(mos)
        x = mos.right + 0.27
    row_right = x - 0.27

    # bdrain between in and out keeps the two apart
    vss_y, in_y, bdrain_y, out_y = ry + 0.8, ry + 2.1, ry + 3.4, ry + 4.7
    track(s, "m2", dummies[0].x, row_right, vss_y, 0.8)
    track(s, "m2", 39.8, cg[-1].right, in_y, 0.8)
    track(s, "m2", cg[0].x, DRAIN_AT[0] + 3.9, out_y, 0.8)
    track(s, "m2", booster[0].x, booster[-1].right, bdrain_y, 0.8)
    for mos in booster:
        tie(s, mos, mos.even(), vss_y, 0.8)
        tie(s, mos, mos.odd(), bdrain_y, 0.8)
    for mos in cg:
        tie(s, mos, mos.even(), in_y, 0.8)
        tie(s, mos, mos.odd(), out_y, 0.8)
    for mos in dummies:
        s.rect("m1", mos.strips[0][0], 4.1, mos.strips[-1][2], mos.strips[0][3])
        tie(s, mos, [1], vss_y, 0.8)

    bgate_y = (booster[0].bars["bottom"][1] + booster[0].bars["bottom"][3]) / 2
    track(s, "m2", tab_x0 + 0.3, booster[-1].right, bgate_y, 0.4)
    for mos in booster:
        bar_tie(s, mos, bgate_y)
    s.via("m2", "m4", tab_x0 + 0.5, bgate_y - 0.15, tab_x1 - 0.3, bgate_y + 0.15)
    gate_y = (cg[0].bars["top"][1] + cg[0].bars["top"][3]) / 2
    track(s, "m2", cg[0].x, cg[-1].right, gate_y, 0.4)
    for mos in cg:
        bar_tie(s, mos, gate_y)

    # one implant over the islands and the cascode
    cascode_top = CASCODE_Y + 5.5
    s.rect("nsdm", rx - 0.125, ry - 0.125, row_right + 0.125, cascode_top + 0.125)
    s.rect("lvtn", rx - 0.18, ry - 0.43, row_right + 0.18, cascode_top + 0.43)

    # vss columns over the end dummies
    for mos in dummies:
        centre = (mos.x + mos.right) / 2
        column(s, "m3", centre, 0, vss_y + 0.4, 0.6)
        jump(s, centre, vss_y)
        stack(s, centre, 4.305)

    # --------------------------------------------------------------
    # in: m4 from the left edge over xcc to the sink and CG tracks
    # --------------------------------------------------------------
    in_x = 40.2
    column(s, "m3", in_x, sink_in_y - 0.3, in_y + 0.4, 0.6)
    jump(s, in_x, sink_in_y)
    jump(s, in_x, in_y)
    in_pin = s.rect("m3", 0, 3.2, 2.0, 7.2)
    s.rect("m5", cx, 3.4, in_x + 0.8, 7.2)
    s.rect("m4", in_x - 0.8, 3.4, in_x + 0.8, 7.2)
    s.cuts("via3", in_x - 0.15, 3.6, in_x + 0.15, 4.9)
    s.rect("via4", in_x - 0.4, 5.7, in_x + 0.4, 6.5)

    # --------------------------------------------------------------
    # cascode, bdrain below and gate above
    # --------------------------------------------------------------
    fingers = 22
    cascode_w = fingers * (0.25 + 0.33) + 0.33
    cascode_x = (rx + row_right - cascode_w) / 2
    cascode = Mos(s, cascode_x, CASCODE_Y, NMOS_LVT, 5.5, 0.25, fingers, bar="top")
    c_bdrain_y, c_gate_y = CASCODE_Y + 1.3, CASCODE_Y + 4.2
    track(s, "m2", cascode.x, cascode.right, c_bdrain_y, 0.8)
    track(s, "m2", cascode.x, cascode.right, c_gate_y, 0.8)
    tie(s, cascode, cascode.even(), c_bdrain_y, 0.8)
    tie(s, cascode, cascode.odd(), c_gate_y, 0.8)
    vcas_y = (cascode.bars["top"][1] + cascode.bars["top"][3]) / 2
    track(s, "m2", cascode.x, VCAS_X + STUB / 2, vcas_y)
    bar_tie(s, cascode, vcas_y)
    vcas_stub = s.rect("m2", VCAS_X - STUB / 2, 0, VCAS_X + STUB / 2, vcas_y + 0.15)

    span = cascode.right - cascode.x
    for share in (0.15, 0.5, 0.85):
        x = cascode.x + share * span
        column(s, "m3", x, bdrain_y - 0.4, c_bdrain_y + 0.4, 0.6)
        jump(s, x, bdrain_y)
        jump(s, x, c_bdrain_y)

    # --------------------------------------------------------------
    # R_L: four legs between two dummy legs
    # --------------------------------------------------------------
    lx, ly = LOAD_AT
    leg_w, leg_l = LOAD_LEG
    legs = []
    x = lx
    for width in (1.0, leg_w, leg_w, leg_w, leg_w, 1.0):
        legs.append(resistor(s, x, ly, width, leg_l)[0])
        x += width + 1.0
    load_right = x - 1.0
    s.rect("rpm", lx - 0.2, ly - 2.28, load_right + 0.2, ly + leg_l + 2.28)
    s.rect("psdm", lx - 0.11, ly - 2.19, load_right + 0.11, ly + leg_l + 2.19)
    s.rect("npc", lx - 0.095, ly - 2.175, load_right + 0.095, ly + leg_l + 2.175)
    for head in legs[0]:
        s.rect("m1", 39.59, head[1], head[2], head[3])
    for head in legs[-1]:
        s.rect("m1", head[0], head[1], 71.36, head[3])

    l_gate_y, l_vdd_y = ly - 1.0, ly + leg_l + 1.0
    s.rect("m2", legs[1][0][0], l_gate_y - 0.8, legs[4][0][2], l_gate_y + 0.8)
    s.rect("m2", legs[1][1][0], l_vdd_y - 0.8, legs[4][1][2], l_vdd_y + 0.8)
    for bottom, top in legs[1:5]:
        s.via("m1", "m2", bottom[0] + 0.2, bottom[1] + 0.3, bottom[2] - 0.2, bottom[3] - 0.3)
        s.via("m1", "m2", top[0] + 0.2, top[1] + 0.3, top[2] - 0.2, top[3] - 0.3)

    # gate columns: CG gate track, cascode drains and R_L
    for share in (0.32, 0.68):
        x = cascode.x + share * span
        column(s, "m3", x, gate_y - 0.2, l_gate_y + 0.6, 0.6)
        s.via("m2", "m3", x - 0.15, gate_y - 0.05, x + 0.15, gate_y + 0.05)
        jump(s, x, c_gate_y)
        jump(s, x, l_gate_y)

    # --------------------------------------------------------------
    # R_D, out on m3 to the right edge
    # --------------------------------------------------------------
    dx, dy = DRAIN_AT
    (drain_low, drain_high), = resistor(s, dx, dy, 4.0, 5.5)
    s.rect("m2", drain_low[0] + 0.1, drain_low[1] + 0.1, drain_low[2] - 0.1, out_y + 0.4)
    s.via("m1", "m2", drain_low[0] + 0.2, drain_low[1] + 0.3, drain_low[2] - 0.2, drain_low[3] - 0.3)
    s.via("m2", "m3", drain_low[0] + 0.2, drain_low[1] + 0.3, drain_low[2] - 0.2, drain_low[3] - 0.3)
    # narrow line to the edge, full width only at the pin, for the drain's capacitance
    s.rect("m3", drain_low[0], 5.2, drain_low[2], 7.2)
    s.rect("m3", drain_low[0], 5.7, WIDTH, 6.7)
    out_pin = s.rect("m3", WIDTH - 2.0, 5.2, WIDTH, 7.2)

    # --------------------------------------------------------------
    # headers: row B xmhl, row A xmhl and xmhd
    # --------------------------------------------------------------
    yb, ya = HEADER_Y
    row_b = Mos(s, HEADER_X, yb, PMOS, 5.0, 0.15, 40, bar="bottom")
    row_a = Mos(s, HEADER_X, ya, PMOS, 5.0, 0.15, 40, bar="top")
    head_d = Mos(s, row_a.right + 0.27, ya, PMOS, 5.0, 0.15, 16, bar="top")
    s.rect("psdm", row_a.x - 0.125, ya - 0.125, head_d.right + 0.125, ya + 5.125)
    s.rect("nwell", HEADER_X - 0.4, yb - 0.4, head_d.right + 0.4, ya + 5.4)
    tap(s, HEADER_X, 33.7, head_d.right, 34.11, "n")

    b_drain_y, b_vdd_y = yb + 1.2, yb + 3.8
    a_drain_y, a_vdd_y = ya + 1.2, ya + 3.8
    track(s, "m2", row_b.x, row_b.right, b_drain_y, 0.8)
    track(s, "m2", row_b.x, row_b.right, b_vdd_y, 0.8)
    track(s, "m2", row_a.x, row_a.right, a_drain_y, 0.8)
    track(s, "m2", head_d.x, head_d.right, a_drain_y, 0.8)
    track(s, "m2", row_a.x, head_d.right, a_vdd_y, 0.8)
    for mos, drain_y, vdd_y in ((row_b, b_drain_y, b_vdd_y), (row_a, a_drain_y, a_vdd_y),
                                (head_d, a_drain_y, a_vdd_y)):
        tie(s, mos, mos.odd(), drain_y, 0.8)
        tie(s, mos, mos.even(), vdd_y, 0.8)

    # gates to vss: row B by the left tap, row A by the ring
    strap = row_b.bars["bottom"]
    s.rect("m1", 39.59, strap[1], strap[2], strap[3])
    s.rect("m1", 39.59, 26.5, 40.0, strap[3])
    for mos in (row_a, head_d):
        strap = mos.bars["top"]
        for x in (strap[0], strap[2] - 0.5):
            s.rect("m1", x, strap[1], x + 0.5, HEIGHT - RING)

    # vdd_l and vdd columns
    pitch = (row_b.right - row_b.x) / 8
    for number in range(8):
        x = row_b.x + (number + 0.5) * pitch
        if number % 2 == 0:
            column(s, "m3", x, l_vdd_y - 0.6, a_drain_y + 0.4, 0.6)
            jump(s, x, l_vdd_y)
            jump(s, x, b_drain_y)
            jump(s, x, a_drain_y)
        else:
            column(s, "m3", x, b_vdd_y - 0.4, HEIGHT - RAIL, 0.6)
            jump(s, x, b_vdd_y)
            jump(s, x, a_vdd_y)
            stack(s, x, 33.905)
    vdd_x = head_d.right - 1.0
    column(s, "m3", vdd_x, a_vdd_y - 0.4, HEIGHT - RAIL, 0.6)
    jump(s, vdd_x, a_vdd_y)

    # vdd_d from xmhd down to R_D
    vdd_d_x = (drain_high[0] + drain_high[2]) / 2
    column(s, "m3", vdd_d_x, drain_high[1] + 0.2, a_drain_y + 0.4, 0.6)
    s.via("m1", "m3", vdd_d_x - 0.15, drain_high[1] + 0.3, vdd_d_x + 0.15, drain_high[3] - 0.3)
    jump(s, vdd_d_x, a_drain_y)

    # --------------------------------------------------------------
    # filter capacitor xcf, bias on m4, vss plate to the spine
    # --------------------------------------------------------------
    fx, fy = FILTER_AT
    _, cf_bottom = mim(s, fx, fy, 30.0, 30.0)
    s.rect("m3", cf_bottom[2] - 0.1, cf_bottom[1], WIDTH - RING, cf_bottom[3])
    s.via("m2", "m3", cf_bottom[2] + 0.4, cf_bottom[1] + 0.3, WIDTH - RING - 0.2, cf_bottom[3] - 0.3)
    s.rect("m4", BIAS_X - 0.5, 2.6, fx + 1.0, fy + 1.0)
    s.via("m2", "m3", BIAS_X - 0.15, 2.7, BIAS_X + 0.15, 3.8)
    s.via("m3", "m4", BIAS_X - 0.15, 2.7, BIAS_X + 0.15, 3.8)

    # --------------------------------------------------------------
    # pins
    # --------------------------------------------------------------
    pins["in"] = ("m3", (0.0, in_pin[1], 2.0, in_pin[3]))
    pins["out"] = ("m3", out_pin)
    pins["bias"] = ("m2", bias_stub)
    pins["vbn"] = ("m2", vbn_stub)
    pins["vcas"] = ("m2", vcas_stub)
    pins["vdd"] = ("m3", vdd_rail)
    pins["vss"] = ("m3", vss_rail)
    if labels:
        label_pins(s, pins)
    return s.cell, pins


if __name__ == "__main__":
    write_block(draw)
