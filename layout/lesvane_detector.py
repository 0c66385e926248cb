#!/usr/bin/env python3
import argparse
import pathlib
import sys

import klayout.db as db

# FLOORPLAN
FINGER_W = 5.0           # pair finger, as in the schematic
FINGER_L = 0.25
SD = 0.46                # diffusion between gates: contact plus 0.145 to each gate
PITCH = FINGER_L + SD
FINGERS = 5              # end dummy, three fingers, end dummy
TAP_W = 0.41             # tap with 0.12 around its contacts
TAP_GAP = 0.4            # keeps Magic's p-well of an island in one piece
WELL_MARGIN = 0.3        # p-tap to n-well (rule 0.13)
STRIPE_W = 1.0           # n-well stripe between islands, with its n-tap
HOLE_BOTTOM = -0.5       # island edges around the diffusion
HOLE_TOP = 6.0           # clears the gate heads
RING_IN = 1.1            # n-well ring inside the deep n-well edge (rule 1.03)
RING_OUT = 0.5           # and outside it (rule 0.4)
HEAD_Y = FINGER_W + 0.3  # gate contact, 0.19 at least from the diffusion
CONTACT_H = 2.0          # source and drain contacts on the lower part only, away from the gates

TAIL_W = 5.0             # tail unit, as in the schematic
TAIL_L = 20.0
TAIL_SD = 0.5
TAIL_PITCH = 6.0         # 1 um of diffusion spacing under the shared gate sheet
TAIL_END_GAP = 1.3       # gate sheet contacts, then the end dummy
TAIL_TOP = -6.6          # tail drains, below the buses
TAIL_BOTTOM = TAIL_TOP - TAIL_L - 2 * TAIL_SD
TAIL_ORDER = "ABBAABBAABBA"   # A drains to VS_SIG, B to VS_REF

GUARD_GAP = 1.0          # guard ring to the n-well and to the tails
GUARD_TOP = 10.6

# NETS
BUS_Y = {"VDD": -2.5, "VS_SIG": -3.2, "VS_REF": -3.9}
# The tails have buses of their own, joined at the ends, so no tail strap lands next
# to an island strap.
TAIL_BUS_Y = {"VS_REF": -4.6, "VS_SIG": -5.3}
TAIL_LINK_INSET = {"VS_REF": 1.1, "VS_SIG": 0.5}
SUBSTRATE_TAP_Y = -6.0   # p-tap bar over the tails, which keeps them within 15 um of a tap
BUS_W = 0.4
LINE_Y = {"RFP": 6.45, "VG": 7.95, "RFN": 9.45}
LINE_W = 0.26
STRAP_W = 0.26           # met1 over contacts, wide enough for a via

# ISLANDS
# Left to right: sense, dummy, dummy, sense. The right half mirrors the left, and the
# sense island on the right swaps RFP and RFN, so every pair shares the row's centre.
ISLANDS = [
    (["VDD", "VDD", "VS_SIG", "VDD", "VS_SIG", "VS_SIG"], ["RFP", "RFN", "RFP"]),
    (["VDD", "VDD", "VS_REF", "VDD", "VS_REF", "VS_REF"], ["VG", "VG", "VG"]),
    (["VS_REF", "VS_REF", "VDD", "VS_REF", "VDD", "VDD"], ["VG", "VG", "VG"]),
    (["VS_SIG", "VS_SIG", "VDD", "VS_SIG", "VDD", "VDD"], ["RFN", "RFP", "RFN"]),
]

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "met1.label": (68, 5), "met2.label": (69, 5),
}

CUT = 0.17
CUT_PITCH = 0.5
VIA = 0.15


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.index[layer]).insert(box)

    def region(self, layer, region):
        self.cell.shapes(self.index[layer]).insert(region)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer + ".label"]).insert(db.DText(text, x, y))

    def cuts_along(self, layer, x, y1, y2):
        # Square cuts centred on x, spread evenly between y1 and y2.
        count = int((y2 - y1 - CUT) // CUT_PITCH) + 1
        start = (y1 + y2) / 2 - (count - 1) * CUT_PITCH / 2
        centres = [start + k * CUT_PITCH for k in range(count)]
        for y in centres:
            self.rect(layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        return centres[0] - CUT / 2, centres[-1] + CUT / 2

    def contact_column(self, x, y1, y2, metal=True):
        # licon, li and mcon up one column; returns the extent of the cuts.
        low, high = self.cuts_along("licon", x, y1, y2)
        self.rect("li", x - CUT / 2, low - 0.08, x + CUT / 2, high + 0.08)
        if metal:
            self.cuts_along("mcon", x, y1, y2)
        return low, high

    def via(self, x, y):
        self.rect("via", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def strap(self, x, y_far, y_via):
        # met1 from y_far to a via at y_via, 0.085 past the via.
        reach = VIA / 2 + 0.085
        self.rect("met1", x - STRAP_W / 2, min(y_far, y_via - reach),
                  x + STRAP_W / 2, max(y_far, y_via + reach))
        self.via(x, y_via)


def draw_island(drawing, x0, sd_nets, gate_nets):
    d = drawing
    gates = [sd_nets[0]] + gate_nets + [sd_nets[-1]]
    width = FINGERS * FINGER_L + (FINGERS + 1) * SD
    d.rect("diff", x0, 0, x0 + width, FINGER_W)
    d.rect("nsdm", x0 - 0.125, -0.125, x0 + width + 0.125, FINGER_W + 0.125)
    d.rect("lvtn", x0 - 0.18, -0.18, x0 + width + 0.18, FINGER_W + 0.18)

    # SOURCE AND DRAIN
    for j, net in enumerate(sd_nets):
        x = x0 + SD / 2 + j * PITCH
        low, high = d.contact_column(x, 0, CONTACT_H)
        d.strap(x, high + 0.06, BUS_Y[net])

    # GATES
    head_low, head_high = HEAD_Y - 0.1, HEAD_Y + CUT + 0.1
    for i, net in enumerate(gates):
        x = x0 + SD + FINGER_L / 2 + i * PITCH
        d.rect("poly", x - FINGER_L / 2, -0.15, x + FINGER_L / 2, head_low)
        d.rect("poly", x - 0.165, head_low, x + 0.165, head_high)
        d.rect("licon", x - CUT / 2, HEAD_Y, x + CUT / 2, HEAD_Y + CUT)
        d.rect("li", x - CUT / 2, head_low, x + CUT / 2, head_high)
        if 0 < i < FINGERS - 1:
            d.rect("mcon", x - CUT / 2, HEAD_Y, x + CUT / 2, HEAD_Y + CUT)
            d.strap(x, HEAD_Y - 0.06, LINE_Y[net])
    d.rect("npc", x0 + SD + FINGER_L / 2 - CUT / 2 - 0.1, HEAD_Y - 0.1,
           x0 + width - SD - FINGER_L / 2 + CUT / 2 + 0.1, HEAD_Y + CUT + 0.1)

    # END DUMMIES
    # Each end finger's gate is tied in li to its outer diffusion, so all its terminals
    # share one net and LVS drops it.
    for outer, finger in ((0, 0), (FINGERS, FINGERS - 1)):
        x_sd = x0 + SD / 2 + outer * PITCH
        x_gate = x0 + SD + FINGER_L / 2 + finger * PITCH
        d.rect("li", x_sd - CUT / 2, CONTACT_H - 0.5, x_sd + CUT / 2, head_high)
        d.rect("li", x_sd, head_low, x_gate, head_high)

    # WELL TIES
    # A p-tap column each side, strapped to this pair's source bus.
    vs = next(net for net in sd_nets if net != "VDD")
    for x in (x0 - TAP_GAP - TAP_W / 2, x0 + width + TAP_GAP + TAP_W / 2):
        d.rect("tap", x - TAP_W / 2, 0, x + TAP_W / 2, FINGER_W)
        d.rect("psdm", x - TAP_W / 2 - 0.125, -0.125, x + TAP_W / 2 + 0.125, FINGER_W + 0.125)
        low, high = d.contact_column(x, 0.04, FINGER_W - 0.04)
        d.strap(x, high + 0.06, BUS_Y[vs])

    return width


def draw_tails(drawing, x_centre, guard):
    d = drawing
    y0 = TAIL_BOTTOM
    gate_low, gate_high = y0 + TAIL_SD, TAIL_TOP - TAIL_SD
    first = x_centre - (len(TAIL_ORDER) - 1) * TAIL_PITCH / 2 - TAIL_W / 2
    last = first + (len(TAIL_ORDER) - 1) * TAIL_PITCH + TAIL_W
    units = [first + k * TAIL_PITCH for k in range(len(TAIL_ORDER))]
    dummies = [first - TAIL_END_GAP - TAIL_W, last + TAIL_END_GAP]
    reach = 0.2 + CUT + 0.1      # poly past the diffusion where it takes contacts

    for x in units + dummies:
        d.rect("diff", x, y0, x + TAIL_W, TAIL_TOP)
        d.rect("nsdm", x - 0.125, y0 - 0.125, x + TAIL_W + 0.125, TAIL_TOP + 0.125)
        for y in (y0 + TAIL_SD / 2, TAIL_TOP - TAIL_SD / 2):
            dx = 0.25
            while dx < TAIL_W - 0.2:
                d.rect("licon", x + dx - CUT / 2, y - CUT / 2, x + dx + CUT / 2, y + CUT / 2)
                dx += 0.5
            d.rect("li", x + 0.085, y - CUT / 2, x + TAIL_W - 0.085, y + CUT / 2)
            if x in units or y < gate_low:
                xc = x + TAIL_W / 2
                d.rect("mcon", xc - CUT / 2, y - CUT / 2, xc + CUT / 2, y + CUT / 2)

    # SOURCES
    y_source = y0 + TAIL_SD / 2
    d.rect("met1", guard.left - TAP_W, y_source - 0.145, guard.right + TAP_W, y_source + 0.145)

    # DRAINS
    for x, side in zip(units, TAIL_ORDER):
        net = "VS_SIG" if side == "A" else "VS_REF"
        d.strap(x + TAIL_W / 2, TAIL_TOP - TAIL_SD / 2 - 0.145, TAIL_BUS_Y[net])

    # GATE SHEET
    # One poly sheet over the twelve units, contacted in a column at each end.
    d.rect("poly", first - reach, gate_low, last + reach, gate_high)
    for x in (first - 0.2 - CUT / 2, last + 0.2 + CUT / 2):
        low, high = d.contact_column(x, gate_low + 0.5, gate_high - 0.5)
        d.rect("met1", x - 0.145, low - 0.06, x + 0.145, high + 0.06)
        d.rect("npc", x - CUT / 2 - 0.1, low - 0.1, x + CUT / 2 + 0.1, high + 0.1)
    d.label("met1", "VBN_DET", first - 0.2 - CUT / 2, (gate_low + gate_high) / 2)

    # END DUMMIES
    # Own poly, contacted on the outer side, and tied in li to both diffusions and so
    # to the source strap on VSS.
    for x, outward in ((dummies[0], -1), (dummies[1], 1)):
        inner, outer = (x + TAIL_W, x) if outward < 0 else (x, x + TAIL_W)
        d.rect("poly", inner - outward * 0.13, gate_low, outer + outward * reach, gate_high)
        xc = outer + outward * (0.2 + CUT / 2)
        low, high = d.contact_column(xc, gate_low + 0.5, gate_high - 0.5, metal=False)
        d.rect("npc", xc - CUT / 2 - 0.1, low - 0.1, xc + CUT / 2 + 0.1, high + 0.1)
        d.rect("li", xc - CUT / 2, y0 + TAIL_SD / 2 - CUT / 2, xc + CUT / 2,
               TAIL_TOP - TAIL_SD / 2 + CUT / 2)
        for y in (y0 + TAIL_SD / 2, TAIL_TOP - TAIL_SD / 2):
            d.rect("li", xc, y - CUT / 2, x + TAIL_W / 2, y + CUT / 2)


def draw_guard_ring(drawing, guard):
    # p+ substrate ring on VSS, tap, li and met1 alike
    d = drawing
    x1, y1, x2, y2 = guard.left, guard.bottom, guard.right, guard.top
    outer = db.DBox(x1 - TAP_W, y1 - TAP_W, x2 + TAP_W, y2 + TAP_W)
    ring = db.Region(outer.to_itype(0.001)) - db.Region(db.DBox(x1, y1, x2, y2).to_itype(0.001))
    for layer in ("tap", "li", "met1"):
        d.region(layer, ring)
    d.region("psdm", ring.sized(125))
    for xa, xb, ya, yb in ((x1 - TAP_W, x1, y1, y2), (x2, x2 + TAP_W, y1, y2)):
        d.cuts_along("licon", (xa + xb) / 2, ya, yb)
        d.cuts_along("mcon", (xa + xb) / 2, ya, yb)
    for ya, yb in ((y1 - TAP_W, y1), (y2, y2 + TAP_W)):
        for layer in ("licon", "mcon"):
            xs = x1 + 0.3
            while xs + CUT < x2 - 0.3:
                d.rect(layer, xs, (ya + yb) / 2 - CUT / 2, xs + CUT, (ya + yb) / 2 + CUT / 2)
                xs += CUT_PITCH
    d.label("met1", "VSS", x1 - TAP_W / 2, (y1 + y2) / 2)

    # Bar across the ring over the tails, tied in li only, because the tail straps
    # cross it in met1.
    yb = SUBSTRATE_TAP_Y
    d.rect("tap", x1 - TAP_W, yb - TAP_W / 2, x2 + TAP_W, yb + TAP_W / 2)
    d.rect("psdm", x1 - TAP_W - 0.125, yb - TAP_W / 2 - 0.125, x2 + TAP_W + 0.125, yb + TAP_W / 2 + 0.125)
    d.rect("li", x1 - TAP_W, yb - TAP_W / 2, x2 + TAP_W, yb + TAP_W / 2)
    xs = x1 + 0.3
    while xs + CUT < x2 - 0.3:
        d.rect("licon", xs, yb - CUT / 2, xs + CUT, yb + CUT / 2)
        xs += CUT_PITCH


def build(path):
    d = Drawing("lesvane_detector")

    # ISLAND ROW
    diff_width = FINGERS * FINGER_L + (FINGERS + 1) * SD
    hole_left = -(TAP_GAP + TAP_W + WELL_MARGIN)
    hole_right = diff_width + TAP_GAP + TAP_W + WELL_MARGIN
    island_pitch = hole_right - hole_left + STRIPE_W
    holes = db.Region()
    for k, (sd_nets, gate_nets) in enumerate(ISLANDS):
        x0 = k * island_pitch
        draw_island(d, x0, sd_nets, gate_nets)
        holes.insert(db.DBox(x0 + hole_left, HOLE_BOTTOM, x0 + hole_right, HOLE_TOP).to_itype(0.001))
    row_left = hole_left
    row_right = (len(ISLANDS) - 1) * island_pitch + hole_right
    centre = (row_left + row_right) / 2

    # WELLS
    deep = db.DBox(row_left - RING_IN, HOLE_BOTTOM - RING_IN, row_right + RING_IN, HOLE_TOP + RING_IN)
    d.rect("dnwell", deep.left, deep.bottom, deep.right, deep.top)
    well = db.Region(deep.enlarged(RING_OUT, RING_OUT).to_itype(0.001)) - holes
    d.region("nwell", well)

    # N-TAPS
    # One column in each stripe, which ties the deep n-well to VDD.
    for k in range(len(ISLANDS) - 1):
        x = k * island_pitch + hole_right + STRIPE_W / 2
        d.rect("tap", x - TAP_W / 2, 0, x + TAP_W / 2, FINGER_W)
        d.rect("nsdm", x - TAP_W / 2 - 0.125, -0.125, x + TAP_W / 2 + 0.125, FINGER_W + 0.125)
        low, high = d.contact_column(x, 0.04, FINGER_W - 0.04)
        d.strap(x, high + 0.06, BUS_Y["VDD"])

    # TAILS
    # The ring takes in the wider of the island row and the tail array.
    tail_half = (len(TAIL_ORDER) - 1) * TAIL_PITCH / 2 + TAIL_W / 2 + TAIL_END_GAP + TAIL_W + 0.2 + 2 * CUT
    half = max(centre - deep.left + RING_OUT, tail_half) + GUARD_GAP
    guard = db.DBox(centre - half, TAIL_BOTTOM - GUARD_GAP, centre + half, GUARD_TOP)
    draw_tails(d, centre, guard)

    # BUSES
    bus_left, bus_right = guard.left + 0.3, guard.right - 0.3
    for net, y in BUS_Y.items():
        d.rect("met2", bus_left, y - BUS_W / 2, bus_right, y + BUS_W / 2)
        d.label("met2", net, centre, y)
    for net, y in TAIL_BUS_Y.items():
        d.rect("met2", bus_left, y - BUS_W / 2, bus_right, y + BUS_W / 2)
        for x in (bus_left + TAIL_LINK_INSET[net], bus_right - TAIL_LINK_INSET[net]):
            d.strap(x, y - VIA / 2 - 0.085, BUS_Y[net])
            d.via(x, y)

    # GATE LINES
    # All three run between the outermost gate vias.
    vias = [shape.dbox.center() for shape in d.cell.shapes(d.index["via"]).each()]
    xs = [point.x for point in vias if any(abs(point.y - y) < 1e-3 for y in LINE_Y.values())]
    for net, y in LINE_Y.items():
        d.rect("met2", min(xs) - 0.2, y - LINE_W / 2, max(xs) + 0.2, y + LINE_W / 2)
        d.label("met2", net, centre, y)

    draw_guard_ring(d, guard)

    d.layout.write(str(path))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the lesvane_detector core as GDS.")
    parser.add_argument("output", help="GDS file to write, e.g. build/layout/lesvane_detector.gds")
    args = parser.parse_args(argv)
    path = pathlib.Path(args.output)
    if path.suffix.lower() != ".gds":
        parser.error(f"output must end in .gds: {path}")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        build(path)
    except (OSError, RuntimeError) as error:
        parser.error(f"cannot write {path}: {error}")


if __name__ == "__main__":
    sys.exit(main())
