#!/usr/bin/env python3
import argparse
import math
import sys

import klayout.db as db

# CONDUCTORS
# From poly up to met2, with the label layers that name the nets.
STACK = [
    ("poly", (66, 20)), ("licon", (66, 44)), ("li", (67, 20)), ("mcon", (67, 44)),
    ("met1", (68, 20)), ("via", (68, 44)), ("met2", (69, 20)),
]
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5)}
DIFF = (65, 20)

PAIRS = {"sense": ("RFP", "RFN"), "dummy": ("VG",)}


def area_centroid(polygons):
    """Area and area-weighted centroid of polygons given as lists of (x, y) vertices."""
    total = moment_x = moment_y = 0.0
    for points in polygons:
        if len(points) < 3:
            raise ValueError(f"a polygon needs three vertices at least: {points!r}")
        try:
            vertices = [(float(x), float(y)) for x, y in points]
        except (TypeError, ValueError) as error:
            raise ValueError(f"vertices must be number pairs: {points!r}") from error
        area = cx = cy = 0.0
        for (x1, y1), (x2, y2) in zip(vertices, vertices[1:] + vertices[:1]):
            cross = x1 * y2 - x2 * y1
            area += cross
            cx += (x1 + x2) * cross
            cy += (y1 + y2) * cross
        area /= 2
        if not math.isfinite(area) or area == 0:
            raise ValueError(f"polygon has no area: {points!r}")
        sign = math.copysign(1.0, area)
        total += abs(area)
        moment_x += sign * cx / 6
        moment_y += sign * cy / 6
    if total == 0:
        raise ValueError("no polygons")
    return total, moment_x / total, moment_y / total


def gate_polygons(path):
    """Gate polygons (poly over diffusion) of the top cell, grouped by the name of their gate net."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    if top is None:
        raise ValueError(f"{path} holds no cell")

    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: netlist.make_layer(layout.layer(*number), name) for name, number in STACK}
    for lower, upper in zip(STACK, STACK[1:]):
        netlist.connect(layers[lower[0]])
        netlist.connect(layers[lower[0]], layers[upper[0]])
    netlist.connect(layers[STACK[-1][0]])
    for name, number in LABELS.items():
        text = netlist.make_text_layer(layout.layer(*number), name + ".label")
        netlist.connect(layers[name], text)
    netlist.extract_netlist()

    poly = db.Region(top.begin_shapes_rec(layout.layer(*STACK[0][1])))
    diff = db.Region(top.begin_shapes_rec(layout.layer(*DIFF)))
    groups = {}
    for gate in (poly & diff).each():
        centre = gate.bbox().center().to_dtype(layout.dbu)
        net = netlist.probe_net(layers["poly"], centre)
        name = net.name if net is not None and net.name else "unnamed"
        points = [(point.x * layout.dbu, point.y * layout.dbu) for point in gate.each_point_hull()]
        groups.setdefault(name, []).append(points)
    return groups


def pair_centroids(path):
    """Gate area and centroid of the sense pair (RFP, RFN) and of the dummy pair (VG)."""
    groups = gate_polygons(path)
    result = {}
    for pair, nets in PAIRS.items():
        polygons = [polygon for net in nets for polygon in groups.get(net, [])]
        if not polygons:
            raise ValueError(f"{path}: no gates on {', '.join(nets)}")
        result[pair] = area_centroid(polygons)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gate-area centroids of the detector's sense and dummy pairs.")
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        centroids = pair_centroids(args.gds)
    except (OSError, RuntimeError, ValueError) as error:
        parser.error(str(error))
    for pair, (area, x, y) in centroids.items():
        print(f"{pair}: gate area {area:.3f} um2, centroid ({x:.4f}, {y:.4f}) um")
    (_, xs, ys), (_, xd, yd) = centroids["sense"], centroids["dummy"]
    print(f"offset: {math.hypot(xs - xd, ys - yd) * 1e3:.1f} nm")


if __name__ == "__main__":
    sys.exit(main())
