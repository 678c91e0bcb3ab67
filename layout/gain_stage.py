# ------------------------------------------------------------------
# gain_stage.py  Layout of the cascoded common-source gain stage
# ------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import Mos, Sheet, column, diode, label_pins, mim_stack, rails, resistor, tap, track, write_block  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
WIDTH = 82.0
HEIGHT = 29.2
RAIL = 2.0


def draw(labels=False):
    s = Sheet("gain_stage")
    pins = rails(s, WIDTH, HEIGHT, RAIL)

    # input coupling capacitor, two MIMs stacked with the gate on the
    # shared met4 plate, so the gate sees almost no substrate
    side = 15.56
    mim_stack(s, 2.0, 6.0, side)
    s.rect("m3", 0, 10.0, 1.8, 14.0)
    pins["in"] = ("m3", (0, 10.0, 1.8, 14.0))

    # met5 plate down to the met3 plate through an island above the stack
    top = 6.0 + side
    s.rect("m3", 2.0, top, 5.0, top + 3.0)
    s.rect("m4", 2.0, top + 1.4, 5.0, top + 3.0)
    s.rect("m5", 2.0, top - 0.5, 5.0, top + 3.0)
    s.rect("via4", 2.4, top + 1.8, 3.2, top + 2.6)
    s.cuts("via3", 3.9, top + 1.7, 4.7, top + 2.7)

    # gate bias resistor, gate at the top head
    rbias = resistor(s, 27.5, 4.6, 0.35, 20)[0]
    s.rect("m4", 2.0 + side, 19.8, 28.0, 20.8)
    s.rect("m4", 27.2, 19.8, 28.0, 25.8)
    s.via_at("m1", "m4", 27.675, 25.4)

    # i_gain receiver and copy, one diffusion, shared source
    receiver = Mos(s, 30, 5, NFET, 4, 1, 2, bar="top")
    diode(s, receiver, 0, "top")
    track(s, "m2", 29.3, 30.8, 6.1)
    receiver.tie([0], 6.1)
    column(s, "m2", 29.55, 0, 6.25, width=0.5)
    pins["iref"] = ("m2", (29.3, 0, 29.8, 0.5))
    track(s, "m2", 32.5, 33.6, 6.7)
    receiver.tie([2], 6.7)

    # bias diode, one amplifier finger
    bias = Mos(s, 34.5, 5, NFET, 4.2, 0.18, 1, bar="bottom")
    diode(s, bias, 1, "bottom")
    track(s, "m2", 27.4, 36.3, 7.3)
    bias.tie([1], 7.3)
    s.via_at("m1", "m2", 27.675, 4.1)
    column(s, "m2", 27.675, 4.0, 7.3)

    # amplifier and cascode
    amp = Mos(s, 37, 5, NFET, 4.2, 0.18, 10, bar="bottom")
    cascode = Mos(s, 37, 10.6, NFET, 4.2, 0.15, 10, bar="top")
    track(s, "m2", 31.0, 45.4, 5.5)
    receiver.tie([1], 5.5)
    bias.tie([0], 5.5)
    amp.tie(amp.even(), 5.5)
    track(s, "m2", 36.8, 44.4, 8.5)
    amp.tie(amp.odd(), 8.5)
    track(s, "m2", 36.8, 44.4, 11.1)
    cascode.tie(cascode.even(), 11.1)
    s.via_at("m2", "m3", 44.0, 8.5)
    s.via_at("m2", "m3", 44.0, 11.1)
    column(s, "m3", 44.0, 8.5, 11.1, width=0.4)
    track(s, "m2", 36.8, 60.8, 14.2)
    cascode.tie(cascode.odd(), 14.2)

    # gate route from the capacitor's met4 plate to the amplifier
    s.rect("m4", 2.0 + side, 6.2, 37.9, 7.2)
    bar = amp.bars["bottom"]
    s.via_at("m1", "m4", 37.6, (bar[1] + bar[3]) / 2)
    s.rect("m4", 37.3, (bar[1] + bar[3]) / 2 - 0.2, 37.9, 7.2)

    # cascode gate to vdd
    bar = cascode.bars["top"]
    s.via_at("m1", "m3", 41.8, (bar[1] + bar[3]) / 2)
    column(s, "m3", 41.8, bar[1], HEIGHT - RAIL, width=0.4)

    # PMOS 1:10 mirror, the diode fingers in the middle
    pmos = Mos(s, 30, 21, PFET, 4, 1, 22, bar="bottom")
    s.rect("nwell", 29.6, 20.2, 60.2, 26.2)
    tap(s, 30, 25.5, 59.6, 25.91, "n")
    diode(s, pmos, 11, "bottom")
    track(s, "m2", 29.8, 60.4, 21.6)
    pmos.tie(pmos.even(), 21.6)
    track(s, "m2", 29.8, 59.8, 22.5)
    pmos.tie([index for index in pmos.odd() if index != 11], 22.5)
    s.via_at("m2", "m3", 60.0, 21.6)
    column(s, "m3", 60.0, 21.6, HEIGHT - RAIL, width=0.4)
    for x in (31.0, 38.0, 46.0, 52.0, 58.0):
        s.via_at("m1", "m3", x, 25.705)
        column(s, "m3", x, 25.705, HEIGHT - RAIL, width=0.4)

    # pfeed from the PMOS gate bar to the copy's drain
    bar = pmos.bars["bottom"]
    s.via_at("m1", "m3", 33.3, (bar[1] + bar[3]) / 2)
    s.via_at("m2", "m3", 33.3, 6.7)
    column(s, "m3", 33.3, 6.7, (bar[1] + bar[3]) / 2, width=0.4)

    # dbias from the PMOS copy to the diode
    s.via_at("m2", "m3", 35.6, 7.3)
    s.via_at("m2", "m3", 35.6, 22.5)
    column(s, "m3", 35.6, 7.3, 22.5, width=0.4)

    # substrate taps
    tap(s, 29.0, 3.6, 66.0, 4.01, "p")
    tap(s, 30.0, 17.0, 59.0, 17.41, "p")
    for x in (40.0, 46.0, 52.0, 58.0, 64.0):
        s.via_at("m1", "m3", x, 3.805)
        column(s, "m3", x, RAIL, 3.805, width=0.4)
    s.via_at("m2", "m3", 45.0, 5.5)
    column(s, "m3", 45.0, RAIL, 5.5, width=0.4)
    s.via_at("m1", "m3", 46.0, 17.205)
    column(s, "m3", 46.0, 3.805, 17.205, width=0.4)

    # poly load, a dummy leg at each end
    heads = resistor(s, 62.0, 10.0, 2, 5.4, legs=6)
    track(s, "m2", 60.4, WIDTH, 9.0)
    s.via_at("m2", "m3", 60.6, 14.2)
    s.via_at("m2", "m3", 60.6, 9.0)
    column(s, "m3", 60.6, 9.0, 14.2, width=0.4)
    for leg, (low, high) in enumerate(heads):
        centre = (low[0] + low[2]) / 2
        if leg in (0, len(heads) - 1):
            s.rect("m1", low[0], low[1], low[2], high[3])
            s.via_at("m1", "m3", centre, low[1] + 0.4)
            column(s, "m3", centre, RAIL, low[1] + 0.4, width=0.4)
            continue
        s.via_at("m1", "m2", centre, 9.0, width=0.6)
        s.via_at("m1", "m3", centre, 16.4, width=0.6)
        column(s, "m3", centre, 16.4, HEIGHT - RAIL, width=0.6)
    s.via("m2", "m3", WIDTH - 1.6, 8.9, WIDTH - 0.4, 9.1)
    s.rect("m3", WIDTH - 2.0, 7.8, WIDTH, 10.2)
    pins["out"] = ("m3", (WIDTH - 2.0, 7.8, WIDTH, 10.2))

    if labels:
        label_pins(s, pins)
    return s.cell, pins


if __name__ == "__main__":
    write_block(draw)
