# ------------------------------------------------------------------
# active_inductor.py  Layout of the gyrator-C active inductor
# ------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import Mos, Sheet, column, diode, label_pins, mim, mim_stack, rails, resistor, ring, snap, tap, track, write_block  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"

HEIGHT = 84.0
RAIL = 2.0
CG_X = 82.8
CG_Y = 3.465
UNIT = 12.43          # coupling capacitor unit, twelve of them make 3.7 pF
GAP = 1.2
CC_X = 105.0          # left edge of the coupling capacitor stack
CC_WIDTH = 2 * UNIT + GAP
CC_HEIGHT = 3 * UNIT + 2 * GAP
CC_Y = snap((HEIGHT - CC_HEIGHT) / 2)
CC_RIGHT = CC_X + CC_WIDTH
WIDTH = CC_RIGHT + 3.5

def drop(sheet, mos, strips, y):
    """Extend strips down to a tap strip whose top edge is at y."""
    for index in strips:
        x0, y0, x1, y1 = mos.strips[index]
        sheet.rect("m1", x0, y - 0.2, x1, y0 + 0.1)


def bar_y(mos, side):
    bar = mos.bars[side]
    return (bar[1] + bar[3]) / 2


def draw(labels=False):
    s = Sheet("active_inductor")
    pins = rails(s, WIDTH, HEIGHT, RAIL)

    # ------------------------------------------------------------------
    # substrate ring
    # ------------------------------------------------------------------
    ring(s, 0.3, 0.3, WIDTH - 0.3, HEIGHT - 0.3, "p")
    x = 5.0
    while x < WIDTH - 3:
        s.via_at("m1", "m3", x, 0.505)
        x += 10.0

    # ------------------------------------------------------------------
    # DAC diode and first Widlar stage
    # ------------------------------------------------------------------
    column(s, "m2", 1.45, 0, 36.9, width=0.5)
    pins["bias"] = ("m2", (1.2, 0, 1.7, 0.5))

    mim(s, 3.4, 2.2, 22, 22)
    s.rect("m4", 1.2, 11.2, 3.5, 12.0)
    s.via_at("m3", "m4", 1.45, 11.6)
    s.via_at("m2", "m3", 1.45, 10.6)
    s.rect("m3", 1.25, 10.4, 1.65, 11.8)

    for y in (24.9, 48.25):
        tap(s, 1.1, y, 29.4, y + 0.41, "p")
        s.rect("m1", 0.5, y, 1.3, y + 0.41)
        s.rect("psdm", 0.5, y - 0.125, 1.3, y + 0.535)
    dac = Mos(s, 3.2, 25.75, NFET, 10, 1, 2, bar="top")
    lower = Mos(s, 7.2, 25.75, NFET, 10, 1, 16, bar="top")
    upper = Mos(s, 7.2, 37.7, NFET, 10, 1, 16, bar="bottom")
    s.rect("m1", dac.bars["top"][0], dac.bars["top"][1], upper.bars["bottom"][2], upper.bars["bottom"][3])
    diode(s, dac, 1, "top")
    drop(s, dac, dac.even(), 25.31)
    s.rect("m2", 1.2, 36.57, 3.9, 36.87)
    s.via_at("m1", "m2", 3.7, 36.72)

    # sources to the resistor, drains to the PMOS diode
    for mos, source_y, drain_y in ((lower, 27.0, 28.5), (upper, 39.0, 40.5)):
        track(s, "m2", 7.0, 29.7, source_y)
        mos.tie(mos.even(), source_y)
        track(s, "m2", 7.0, 30.4, drain_y)
        mos.tie(mos.odd(), drain_y)
    column(s, "m1", 29.55, 26.3, 39.2)
    s.rect("m1", 29.4, 26.3, 31.3, 26.6)
    s.via_at("m1", "m2", 29.55, 27.0)
    s.via_at("m1", "m2", 29.55, 39.0)
    column(s, "m1", 30.15, 28.3, 49.45)
    for y in (28.5, 40.5, 49.3):
        s.via_at("m1", "m2", 30.15, y)

    resistor(s, 31.0, 27.6, 1, 19.01, legs=6, link="series")
    s.via_at("m1", "m3", 41.5, 26.6)
    s.rect("m3", 41.2, 22.3, 41.8, 26.8)

    # ------------------------------------------------------------------
    # filter capacitors
    # ------------------------------------------------------------------
    mim(s, 3.4, 51.8, 30, 30)
    s.rect("m4", 33.3, 57.1, 35.6, 57.9)
    s.via_at("m3", "m4", 35.3, 57.5)
    s.rect("m3", 35.1, 57.3, 60.2, 57.7)

    mim(s, 37.6, 61.8, 20, 20)
    s.rect("m4", 43.8, 59.8, 44.8, 61.9)
    s.via_at("m3", "m4", 44.3, 60.1)
    s.via_at("m2", "m3", 44.3, 60.1)
    s.rect("m3", 44.05, 59.75, 44.55, 60.35)

    mim(s, 27.0, 2.2, 20, 20)
    s.rect("m4", 28.0, 22.0, 29.0, 24.3)
    s.via_at("m3", "m4", 28.5, 23.95)
    s.via_at("m2", "m3", 28.5, 23.95)
    s.rect("m3", 28.25, 23.7, 28.75, 24.3)
    track(s, "m2", 28.3, 57.75, 23.95)
    s.via_at("m2", "m3", 57.6, 23.95)

    # ------------------------------------------------------------------
    # second Widlar stage
    # ------------------------------------------------------------------
    s.rect("nwell", 43.1, 25.5, 59.6, 60.6)
    resistor(s, 45.0, 28.0, 1, 19.205, legs=3, link="series")
    track(s, "m2", 45.5, 59.4, 27.0)
    s.via_at("m1", "m2", 45.5, 27.0)
    s.via_at("m1", "m2", 59.205, 27.0)

    widlar = Mos(s, 45.0, 50.6, PFET, 4, 1, 8, bar="top")
    feed = Mos(s, 56.6, 52.6, PFET, 2, 1, 1, bar="top")
    s.rect("m1", 44.15, widlar.bars["top"][1], feed.bars["top"][2], widlar.bars["top"][3])
    diode(s, feed, 1, "top")
    s.via_at("m1", "m2", 44.4, bar_y(widlar, "top"))
    column(s, "m2", 44.3, 49.15, 60.25)
    track(s, "m2", 30.0, 44.45, 49.3)

    track(s, "m2", 45.0, 56.0, 51.3)
    widlar.tie(widlar.even(), 51.3)
    column(s, "m2", 49.5, 48.85, 51.45)
    s.via_at("m1", "m2", 49.5, 49.0)
    track(s, "m2", 45.0, 57.9, 53.3)
    widlar.tie(widlar.odd(), 53.3)
    s.via_at("m2", "m3", 57.6, 53.3)
    column(s, "m3", 57.6, 23.8, 53.45, width=0.4)
    track(s, "m2", 56.6, 59.4, 53.9)
    feed.tie([0], 53.9)
    s.via_at("m1", "m2", 59.205, 53.9)
    tap(s, 45.0, 55.6, 59.0, 56.01, "n")

    # ------------------------------------------------------------------
    # PMOS mirror, feed and its source resistor
    # ------------------------------------------------------------------
    s.rect("nwell", 58.8, 42.5, 83.0, 82.5)
    tap(s, 59.0, 26.0, 59.41, 81.0, "n")
    tap(s, 82.4, 43.0, 82.81, 81.0, "n")
    s.via_at("m1", "m3", 82.605, 80.5)

    resistor(s, 61.0, 63.5, 20, 15)
    s.rect("m3", 59.0, 78.6, 83.0, HEIGHT - RAIL)
    s.via("m1", "m3", 61.3, 78.9, 80.7, 80.1)
    s.via_at("m1", "m3", 59.205, 80.5)

    source = Mos(s, 60.0, 52.0, PFET, 7, 0.5, 26, bar="bottom")
    for index in source.even():
        x0, y0, x1, y1 = source.strips[index]
        s.rect("m1", x0, y1 - 0.1, x1, 59.6)
    s.rect("m1", 60.0, 59.5, 81.9, 61.6)
    track(s, "m2", 60.0, 81.9, 55.5)
    source.tie(source.odd(), 55.5)

    top_y = 50.2
    mirror = Mos(s, 60.2, top_y - 4.2, PFET, 4.2, 0.7, 1, bar="top")
    load = Mos(s, 62.4, top_y - 7, PFET, 7, 0.7, 14, bar="top")
    cascode_feed = Mos(s, 78.0, top_y - 2.1, PFET, 2.1, 0.7, 1, bar="top")
    shift = Mos(s, 80.2, top_y - 0.85, PFET, 0.85, 0.7, 1, bar="top")
    s.rect("m1", 59.75, mirror.bars["top"][1], 81.4, source.bars["bottom"][3])
    diode(s, mirror, 1, "top")
    track(s, "m2", 59.0, 82.8, 49.75)
    s.via_at("m1", "m2", 59.205, 49.75)
    s.via_at("m1", "m2", 82.605, 49.75)
    mirror.tie([0], 49.75)
    load.tie(load.even(), 49.75)
    cascode_feed.tie([0], 49.75)
    shift.tie([0], 49.75)
    track(s, "m2", 62.4, 77.15, 44.5)
    load.tie(load.odd(), 44.5)

    # pm from the filter capacitor
    column(s, "m3", 60.0, 50.95, 57.7, width=0.4)
    s.via_at("m1", "m3", 60.0, 51.1)

    # ------------------------------------------------------------------
    # NMOS mirrors and gyrator core
    # ------------------------------------------------------------------
    core_top = 39.0
    tap(s, 60.2, 28.2, 82.2, 28.61, "p")
    s.via_at("m1", "m3", 60.565, 28.405)
    column(s, "m3", 60.565, 0, 28.405, width=0.4)

    diode_n = Mos(s, 60.4, core_top - 2, NFET, 2, 1, 1, bar="top")
    feed_n = Mos(s, 62.8, core_top - 5, NFET, 5, 1, 1, bar="top")
    sink = Mos(s, 65.2, core_top - 10, NFET, 10, 1, 1, bar="top")
    m1 = Mos(s, 67.8, core_top - 4, NFET_LVT, 4, 0.15, 6, bar="top")
    m3 = Mos(s, 72.0, core_top - 8, NFET_LVT, 8, 0.22, 4, bar="top")
    m2 = Mos(s, 75.4, core_top - 6, NFET_LVT, 6, 0.15, 2, bar="top")
    cas_diode = Mos(s, 77.6, core_top - 1.1, NFET, 1.1, 4, 1, bar="top")
    for mos, strips in ((diode_n, [0]), (feed_n, [0]), (sink, [0]), (m1, m1.even()), (cas_diode, [0])):
        drop(s, mos, strips, 28.61)

    # nm gates
    s.rect("m1", diode_n.bars["top"][0], diode_n.bars["top"][1], sink.bars["top"][2], sink.bars["top"][3])
    diode(s, diode_n, 1, "top")
    s.via_at("m2", "m3", 57.6, bar_y(sink, "top"))
    s.rect("m2", 57.4, bar_y(sink, "top") - 0.15, 61.2, bar_y(sink, "top") + 0.15)
    s.via_at("m1", "m2", 61.0, bar_y(sink, "top"))

    # pm from the feed's drain
    s.via_at("m1", "m3", feed_n.strip_centre(1), 35.0)
    column(s, "m3", feed_n.strip_centre(1), 35.0, 51.1, width=0.4)
    s.via_at("m1", "m3", feed_n.strip_centre(1), 51.1)

    # s, d and y
    track(s, "m2", 65.2, 85.15, 34.5)
    sink.tie([1], 34.5)
    m2.tie(m2.even(), 34.5)
    track(s, "m2", 67.8, 74.53, 36.2)
    m1.tie(m1.odd(), 36.2)
    m3.tie(m3.even(), 36.2)
    s.via_at("m2", "m3", 70.5, 36.2)
    column(s, "m3", 70.5, 36.2, 55.5, width=0.4)
    s.via_at("m2", "m3", 70.5, 55.5)
    track(s, "m2", 72.0, 87.15, 37.6)
    m3.tie(m3.odd(), 37.6)
    s.via_at("m2", "m3", 75.0, 37.6)
    column(s, "m3", 75.0, 37.6, 44.5, width=0.4)
    s.via_at("m2", "m3", 75.0, 44.5)
    s.via_at("m1", "m2", 75.75, bar_y(m2, "top"))
    column(s, "m2", 75.75, 37.6, bar_y(m2, "top"))

    # follower drain to vdd
    s.via_at("m1", "m3", m2.strip_centre(1), 36.5)
    column(s, "m3", m2.strip_centre(1), 36.5, 49.75, width=0.4)
    s.via_at("m2", "m3", m2.strip_centre(1), 49.75)

    # cas
    diode(s, cas_diode, 1, "top")
    track(s, "m2", 73.15, 79.8, 40.2)
    s.via_at("m1", "m2", 73.3, bar_y(m3, "top"))
    column(s, "m2", 73.3, bar_y(m3, "top"), 40.2)
    s.via_at("m1", "m2", 78.3, bar_y(cas_diode, "top"))
    column(s, "m2", 78.3, bar_y(cas_diode, "top"), 40.2)
    x0, y0, x1, y1 = cascode_feed.strips[1]
    s.rect("m1", x0, 40.05, x1, y0 + 0.1)
    s.via_at("m1", "m2", cascode_feed.strip_centre(1), 40.2)
    s.via_at("m2", "m3", 79.6, 40.2)
    column(s, "m3", 79.6, 13.9, 40.2, width=0.4)

    mim(s, 69.0, 2.2, 10, 10)
    s.rect("m4", 78.6, 12.0, 80.0, 14.3)
    s.via_at("m3", "m4", 79.6, 13.95)

    # g
    x0, y0, x1, y1 = shift.strips[1]
    s.rect("m1", x0, 40.65, x1, y0 + 0.1)
    s.via_at("m1", "m2", shift.strip_centre(1), 40.8)
    s.via_at("m1", "m2", 69.4, bar_y(m1, "top"))
    column(s, "m2", 69.4, bar_y(m1, "top"), 40.8)
    track(s, "m2", 69.25, 89.33, 40.8)

    # ------------------------------------------------------------------
    # gyrator resistors, gate capacitor and coupling capacitor
    # ------------------------------------------------------------------
    mim(s, CG_X, CG_Y, 20, 20)

    # The coupling capacitor is two MIMs stacked, x on the shared metal4
    # plate, so that x sees almost no substrate. Port takes the metal3
    # plate's 55 fF to substrate instead of x taking twice that.
    mim_stack(s, CC_X, CC_Y, UNIT, 2, 3, GAP)

    # x from the metal4 plate down to the bottom plate of cg
    s.rect("m3", CG_X + 20, 10.0, CG_X + 20.8, 16.0)
    s.via("m3", "m4", CG_X + 20.5, 10.2, CG_X + 20.7, 15.8)
    s.rect("m4", CG_X + 20.4, 10.0, CC_X + 0.5, 16.0)
    s.rect("m4", CC_X - 0.14, 10.0, CC_X + 0.5, CC_Y + 1.0)

    # port, metal5 down to the metal3 plate beside the stack
    s.rect("m3", CC_RIGHT, 37.0, WIDTH, 47.0)
    s.rect("m4", CC_RIGHT + 1.4, 37.0, CC_RIGHT + 2.8, 47.0)
    for y in (38.0, 39.6, 41.2):
        s.rect("via4", CC_RIGHT + 1.7, y - 0.4, CC_RIGHT + 2.5, y + 0.4)
    s.rect("m5", CC_RIGHT, 37.0, CC_RIGHT + 3.0, 42.0)
    s.cuts("via3", CC_RIGHT + 1.5, 42.6, CC_RIGHT + 2.7, 46.8)
    pins["port"] = ("m3", (WIDTH - 3.0, 37.0, WIDTH, 47.0))

    # follower degeneration, x below and s above
    resistor(s, 84.5, 28.0, 1, 3.2)
    s.rect("m3", 84.7, CG_Y + 20, 85.3, 27.0)
    s.via_at("m1", "m3", 85.0, 26.8)
    column(s, "m2", 85.0, 32.2, 34.65)
    s.via_at("m1", "m2", 85.0, 32.4)

    # phase advance
    heads = resistor(s, 86.5, 40.0, 1, 11)
    column(s, "m2", 87.0, 37.45, 39.1)
    s.via_at("m1", "m2", 87.0, 39.0)
    advance = Mos(s, 86.2, 54.8, NFET, 2.3, 1, 1, bar="bottom")
    s.rect("m1", 86.65, heads[0][1][3] - 0.15, 87.35, advance.bars["bottom"][3])
    tap_y = advance.top + 0.55
    tap(s, 86.0, tap_y, 88.1, tap_y + 0.41, "p")
    for index in (0, 1):
        x0, y0, x1, y1 = advance.strips[index]
        s.rect("m1", x0, y0, x1, tap_y + 0.15)
    column(s, "m1", 87.0, tap_y + 0.15, HEIGHT - 0.5)

    # level-shift resistor, g at the left leg and x at the right
    heads = resistor(s, 89.0, 28.5, 0.35, 16.26, legs=4, link="series")
    gate_x = (heads[0][0][0] + heads[0][0][2]) / 2
    column(s, "m2", gate_x, 25.3, 40.95)
    s.via_at("m1", "m2", gate_x, 27.6)
    x_right = (heads[3][0][0] + heads[3][0][2]) / 2
    s.rect("m3", x_right - 0.165, CG_Y + 20, x_right + 0.165, 27.0)
    s.via_at("m1", "m3", x_right, 26.8)
    s.rect("m4", 89.6, CG_Y + 19.9, 90.6, 25.8)
    s.via_at("m3", "m4", 90.1, 25.3)
    s.via_at("m2", "m3", 90.1, 25.3)
    s.rect("m3", 89.85, 24.95, 90.35, 25.6)
    s.rect("m2", gate_x - 0.15, 25.15, 90.25, 25.45)

    if labels:
        label_pins(s, pins)
    return s.cell, pins


if __name__ == "__main__":
    write_block(draw)
