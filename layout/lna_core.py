# ------------------------------------------------------------------
# lna_core.py  Layout of the core: inductor, input stage, gain stage
# ------------------------------------------------------------------
import argparse
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import active_inductor  # noqa: E402
import gain_stage  # noqa: E402
import input_stage  # noqa: E402
from devices import Sheet  # noqa: E402

GAP = 6.0          # between blocks, room for the RF joins
RAIL = 2.0
STUB = 3.0         # bias ports run this far below the blocks
STRAP = 3.0        # vdd straps from a lower block to the common rail

# bias ports of each block and their names at the core's edge
BIAS = {
    "active_inductor": {"bias": "bias_ai"},
    "input_stage":     {"bias": "bias_cg", "vbn": "vbn", "vcas": "vcas"},
    "gain_stage":      {"iref": "iref"},
}


def shifted(pin, dx):
    layer, (x0, y0, x1, y1) = pin
    return layer, (x0 + dx, y0, x1 + dx, y1)


def join(sheet, left, right, x0, x1):
    """Join a pin on a block's right edge to one on the next block's left
    edge, both in the same metal, through a vertical band in the gap
    between x0 and x1."""
    (layer, (_, a0, _, a1)), (other, (_, b0, _, b1)) = left, right
    assert layer == other, "RF pins of neighbouring blocks must share a metal"
    middle = (x0 + x1) / 2
    low, high = min(a0, b0), max(a1, b1)
    sheet.rect(layer, left[1][0], a0, middle + 1.0, a1)
    sheet.rect(layer, x0 + 1.0, low, middle + 1.0, high)
    sheet.rect(layer, middle - 1.0, b0, right[1][2], b1)
    return (x0 + 1.0, low, middle + 1.0, high)


def draw():
    top = Sheet("lna_core")
    blocks, x = [], 0.0
    for module in (active_inductor, input_stage, gain_stage):
        cell, pins = module.draw(labels=False)
        (left, bottom), (right, upper) = cell.bounding_box()
        top.cell.add(gdstk.Reference(cell, (x - left, -bottom)))
        width, height = right - left, upper - bottom
        blocks.append((cell.name, x, width, height, {name: shifted(pin, x) for name, pin in pins.items()}))
        x += width + GAP
    total = x - GAP
    ceiling = max(block[3] for block in blocks)

    # supplies: one vss rail along the bottom, vdd straps up to a common rail
    top.rect("m3", 0, 0, total, RAIL)
    top.rect("m3", 0, ceiling - RAIL, total, ceiling)
    for name, x0, width, height, _ in blocks:
        if height < ceiling:
            top.rect("m3", x0, height - RAIL, x0 + STRAP, ceiling)
            top.rect("m3", x0 + width - STRAP, height - RAIL, x0 + width, ceiling)
    top.label("vss", "m3", total / 2, RAIL / 2)
    top.label("vdd", "m3", total / 2, ceiling - RAIL / 2)

    # RF joins through the gaps
    inductor, stage, gain = (block[4] for block in blocks)
    gap_one = (blocks[0][1] + blocks[0][2], blocks[1][1])
    gap_two = (blocks[1][1] + blocks[1][2], blocks[2][1])
    band = join(top, inductor["port"], stage["in"], *gap_one)
    top.label("rf_in", inductor["port"][0], (band[0] + band[2]) / 2, (band[1] + band[3]) / 2)
    join(top, stage["out"], gain["in"], *gap_two)

    # output and bias ports
    layer, (x0, y0, x1, y1) = gain["out"]
    top.label("out", layer, (x0 + x1) / 2, (y0 + y1) / 2)
    for (name, *_), pins in zip(blocks, (inductor, stage, gain)):
        for port, label in BIAS[name].items():
            layer, (x0, y0, x1, y1) = pins[port]
            top.rect(layer, x0, -STUB, x1, y1)
            top.label(label, layer, (x0 + x1) / 2, -STUB + 0.3)
    return top.cell


def picture(cell, path):
    """Small PNG of the drawn core, metal and capacitors only."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot
    from matplotlib.patches import Polygon

    colours = {(65, 20): "#3cb371", (66, 20): "#d62728", (68, 20): "#1f77b4", (69, 20): "#ff7f0e",
               (70, 20): "#9467bd", (71, 20): "#8c564b", (89, 44): "#e377c2", (86, 20): "#bcbd22"}
    figure, axes = plot.subplots(figsize=(8, 4), dpi=100)
    flat = cell.copy("picture").flatten()
    for polygon in flat.polygons:
        colour = colours.get((polygon.layer, polygon.datatype))
        if colour:
            axes.add_patch(Polygon(polygon.points, closed=True, facecolor=colour, edgecolor="none", alpha=0.35))
    (x0, y0), (x1, y1) = flat.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("lna_core: active inductor, input stage, gain stage")
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Draw lna_core")
    parser.add_argument("--out", required=True)
    parser.add_argument("--png")
    arguments = parser.parse_args()
    core = draw()
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(core, *core.dependencies(True))
    os.makedirs(os.path.dirname(os.path.abspath(arguments.out)), exist_ok=True)
    library.write_gds(arguments.out)
    if arguments.png:
        picture(core, arguments.png)
