#!/usr/bin/env python3
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import FancyBboxPatch, Rectangle  # noqa: E402

BLOCK_HEIGHT = 0.9
ROW_Y = 2.6
MACRO = (4.5, 0.35, 13.0, 3.95)  # left, bottom, right, top


def block(axes, left, right, bottom, top, title, detail="", colour="#dbe8f5"):
    axes.add_patch(Rectangle((left, bottom), right - left, top - bottom, facecolor=colour,
                             edgecolor="black", linewidth=1.0, zorder=2))
    middle = (left + right) / 2
    if detail:
        axes.text(middle, (bottom + top) / 2 + 0.13, title, ha="center", va="center", fontsize=9,
                  fontweight="bold", zorder=3)
        axes.text(middle, (bottom + top) / 2 - 0.17, detail, ha="center", va="center", fontsize=7, zorder=3)
    else:
        axes.text(middle, (bottom + top) / 2, title, ha="center", va="center", fontsize=9,
                  fontweight="bold", zorder=3)


def wire(axes, points, label=None, at=0, offset=(0.0, 0.1), double=False, dot=None):
    """A signal along points, with an arrow head on its last segment."""
    width = 2.6 if double else 1.0
    xs, ys = zip(*points)
    axes.plot(xs, ys, color="black", linewidth=width, zorder=1, solid_capstyle="butt")
    axes.annotate("", xy=points[-1], xytext=points[-2],
                  arrowprops=dict(arrowstyle="-|>", color="black", linewidth=width, shrinkA=0, shrinkB=0,
                                  mutation_scale=10), zorder=1)
    if double:
        axes.plot(xs, ys, color="white", linewidth=0.9, zorder=1)
    if dot:
        axes.plot(*dot, "o", color="black", markersize=3.5, zorder=3)
    if label:
        (x0, y0), (x1, y1) = points[at], points[at + 1]
        axes.text((x0 + x1) / 2 + offset[0], (y0 + y1) / 2 + offset[1], label, ha="center", va="bottom",
                  fontsize=7.5, zorder=3)


def pin(axes, x, y):
    axes.add_patch(Rectangle((x - 0.07, y - 0.07), 0.14, 0.14, facecolor="white", edgecolor="black",
                             linewidth=1.0, zorder=4))


def draw(target):
    figure, axes = plt.subplots(figsize=(10, 3.9), dpi=80)
    axes.set_xlim(-0.1, 14.1)
    axes.set_ylim(-0.35, 4.55)
    axes.set_aspect("equal")
    axes.axis("off")
    bottom, top = ROW_Y - BLOCK_HEIGHT / 2, ROW_Y + BLOCK_HEIGHT / 2

    # MACRO BOUNDARY
    left, low, right, high = MACRO
    axes.add_patch(FancyBboxPatch((left, low), right - left, high - low, boxstyle="round,pad=0,rounding_size=0.15",
                                  facecolor="#f6f6f6", edgecolor="black", linestyle="--", linewidth=1.2, zorder=0))
    axes.text(left + 0.15, high - 0.12, "Lesvane macro (VDD, VSS)", ha="left", va="top", fontsize=9, style="italic")
    axes.text(2.1, high - 0.12, "off-core, on the board", ha="center", va="top", fontsize=9, style="italic")

    # OFF-CORE FRONT END
    axes.add_patch(plt.Circle((0.35, ROW_Y), 0.28, facecolor="white", edgecolor="black", zorder=2))
    axes.text(0.35, ROW_Y, "~", ha="center", va="center", fontsize=12, zorder=3)
    axes.text(0.35, ROW_Y - 0.45, "50 ohm", ha="center", va="top", fontsize=7.5)
    block(axes, 0.95, 1.9, bottom, top, "balun", "lattice", colour="#eeeeee")
    block(axes, 2.35, 3.75, bottom, top, "L-match", "series C, shunt L\nQ = 30", colour="#eeeeee")
    wire(axes, [(0.63, ROW_Y), (0.95, ROW_Y)])
    wire(axes, [(1.9, ROW_Y), (2.35, ROW_Y)])

    # SIGNAL PATH
    block(axes, 5.0, 6.5, bottom, top, "detector", "sense pair\n+ dummy pair")
    block(axes, 7.3, 8.4, bottom, top, "OTA", "x100")
    block(axes, 9.1, 10.5, bottom, top, "comparator", "20 mV\n4 mV hyst.")
    block(axes, 11.1, 12.4, bottom, top, "qualifier", "8 samples")
    wire(axes, [(3.75, ROW_Y), (5.0, ROW_Y)], "RFP/RFN", offset=(-0.2, 0.1), double=True)
    wire(axes, [(6.5, ROW_Y), (7.3, ROW_Y)], "VS_SIG\nVS_REF", double=True)
    wire(axes, [(8.4, ROW_Y), (9.1, ROW_Y)], "OUT")
    wire(axes, [(10.5, ROW_Y), (11.1, ROW_Y)], "COMP")
    wire(axes, [(12.4, ROW_Y), (13.7, ROW_Y)], "WAKE", offset=(0.3, 0.1))
    pin(axes, left, ROW_Y)
    pin(axes, right, ROW_Y)

    # BIAS AND ITS LINES
    block(axes, 5.0, 8.4, 0.6, 1.3, "bias", "beta multiplier, start-up")
    wire(axes, [(5.4, 1.3), (5.4, bottom)])
    wire(axes, [(5.4, 1.75), (3.05, 1.75), (3.05, bottom)], dot=(5.4, 1.75))
    axes.text(4.75, 1.8, "VG", ha="center", va="bottom", fontsize=7.5)
    pin(axes, left, 1.75)
    wire(axes, [(6.1, 1.3), (6.1, bottom)], "VBN_DET", offset=(0.42, 0.0))
    wire(axes, [(7.85, 1.3), (7.85, bottom)], "VREF", offset=(-0.28, 0.0))
    wire(axes, [(7.85, 1.75), (9.8, 1.75), (9.8, bottom)], dot=(7.85, 1.75))
    wire(axes, [(8.4, 1.1), (11.45, 1.1), (11.45, bottom)], "BIAS_OK", offset=(0.0, 0.02))

    # QUALIFIER CONTROLS
    wire(axes, [(11.45, top), (11.45, 3.6), (7.85, 3.6), (7.85, top)], "OTA_RST, OTA_FAST", at=1, offset=(0.0, 0.03))
    wire(axes, [(12.05, 4.3), (12.05, top)])
    axes.text(12.05, 4.33, "CLK 1 MHz", ha="center", va="bottom", fontsize=7.5)
    pin(axes, 12.05, high)
    wire(axes, [(12.05, -0.05), (12.05, bottom)])
    wire(axes, [(12.05, 0.8), (8.4, 0.8)], dot=(12.05, 0.8))
    axes.text(12.05, -0.08, "EN", ha="center", va="top", fontsize=7.5)
    pin(axes, 12.05, low)

    figure.tight_layout(pad=0.2)
    figure.savefig(target)
    plt.close(figure)


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 1:
        sys.exit("usage: block_diagram.py OUT_PNG")
    draw(arguments[0])


if __name__ == "__main__":
    main()
