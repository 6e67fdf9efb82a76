#!/usr/bin/env python3
# =============================================================================
# rules.py                  LU.b tie distance and wide-line spacing
# =============================================================================
"""Measures two of the kit's rules on drawn GDS files and prints them.

For each file: the largest distance from any point of an N+ area outside the
N-well to the nearest substrate tie (LU.b), and for each metal the smallest
space beside a wide line over a run longer than the rule's. It reports and
does not judge. The kit's DRC deck is the gate.
"""

import math
import sys
from pathlib import Path

import klayout.db as db
import numpy

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
TIE_DISTANCE_UM = 20.0
SAMPLE_UM = 0.1

# layer, wide above, run above, space; then the wider class
WIDE_RULES = {
    "Metal1": ((8, 0), 0.30, 1.0, 0.22),
    "Metal2": ((10, 0), 0.39, 1.0, 0.24),
    "Metal3": ((30, 0), 0.39, 1.0, 0.24),
    "Metal4": ((50, 0), 0.39, 1.0, 0.24),
    "Metal5": ((67, 0), 0.39, 1.0, 0.24),
    "TopMetal2": ((134, 0), 5.0, 50.0, 5.0),
}
WIDER = (10.0, 10.0, 0.6)
SEARCH_UM = {"TopMetal2": 20.0}


class RuleError(Exception):
    """A GDS that cannot be measured."""


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------


def load(path):
    """(layout, top cell) of a GDS with exactly one top cell and some shapes."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells")
    if tops[0].bbox().empty():
        raise RuleError(f"{path}: the top cell holds no shapes")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# -----------------------------------------------------------------------------
# LU.b
# -----------------------------------------------------------------------------


def segments(polygons, dbu):
    """Every edge of the polygons as an (n, 4) array of x1, y1, x2, y2 in um."""
    edges = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for polygon in polygons.each() for edge in polygon.each_edge()]
    return numpy.array(edges, dtype=float).reshape(-1, 4) * dbu


def distance_to_edges(points, edges):
    """Distance from each point to the nearest edge."""
    start, direction = edges[:, :2], edges[:, 2:] - edges[:, :2]
    length = numpy.maximum((direction ** 2).sum(axis=1), 1e-12)
    best = numpy.full(len(points), numpy.inf)
    for chunk in range(0, len(points), 4096):
        part = points[chunk:chunk + 4096, None, :]
        share = numpy.clip(((part - start) * direction).sum(axis=2) / length, 0, 1)
        nearest = start + share[..., None] * direction
        best[chunk:chunk + 4096] = numpy.sqrt(((part - nearest) ** 2).sum(axis=2)).min(axis=1)
    return best


def samples(polygons, dbu, step=SAMPLE_UM):
    """Every vertex of the polygons and the points of a grid inside them, in um."""
    points = []
    for polygon in polygons.each():
        points += [(point.x * dbu, point.y * dbu) for point in polygon.each_point_hull()]
        box = polygon.bbox().to_dtype(dbu)
        for x in numpy.arange(box.left, box.right + step / 2, step):
            for y in numpy.arange(box.bottom, box.top + step / 2, step):
                if polygon.inside(db.Point(round(x / dbu), round(y / dbu))):
                    points.append((x, y))
    return numpy.array(points, dtype=float)


def tie_distance(layout, top):
    """Largest distance in um from N+ outside the N-well to a contacted substrate tie; None without N+."""
    active, psd, nwell, contact = (region(layout, top, layer) for layer in (ACTIV, PSD, NWELL, CONT))
    nplus = (active - psd) - nwell
    if nplus.is_empty():
        return None
    ties = ((active & psd) - nwell).interacting(contact)
    if ties.is_empty():
        return math.inf
    distances = distance_to_edges(samples(nplus, layout.dbu), segments(ties, layout.dbu))
    return float(distances.max())


# -----------------------------------------------------------------------------
# Wide-line spacing
# -----------------------------------------------------------------------------


def wide_space(layout, top, layer, wide, run, search):
    """Smallest space in um beside a part wider than WIDE, over a parallel run longer than RUN; None if none."""
    metal = region(layout, top, layer)
    half = round(wide / 2 / layout.dbu) + 1
    wide_parts = metal.sized(-half).sized(half) & metal
    if wide_parts.is_empty():
        return None
    wide_edges = wide_parts.edges() & metal.edges()
    pairs = metal.space_check(round(search / layout.dbu), False, db.Metrics.Projection, None, round(run / layout.dbu))
    pairs = [pair for pair in pairs.each()
             if not (db.Edges([pair.first, pair.second]) & wide_edges).is_empty()]
    distances = [pair.distance() * layout.dbu for pair in pairs]
    return min(distances) if distances else None


def measure(path):
    """{figure: value} for one GDS; a missing figure means the cell has no such shapes."""
    layout, top = load(path)
    figures = {"lub_distance_um": tie_distance(layout, top)}
    for name, (layer, wide, run, _) in WIDE_RULES.items():
        search = SEARCH_UM.get(name, 2.0)
        figures[f"{name}_wide_space_um"] = wide_space(layout, top, layer, wide, run, search)
        if name != "TopMetal2":
            figures[f"{name}_wider_space_um"] = wide_space(layout, top, layer, WIDER[0], WIDER[1], search)
    return top.name, figures


def limit(figure):
    if figure == "lub_distance_um":
        return "max", TIE_DISTANCE_UM
    name, kind = figure.rsplit("_", 3)[0], figure.split("_")[-3]
    return "min", WIDER[2] if kind == "wider" else WIDE_RULES[name][3]


def report(path):
    cell, figures = measure(path)
    lines = []
    for figure, value in figures.items():
        sense, bound = limit(figure)
        if value is None:
            lines.append(f"{cell}.{figure} = none")
            continue
        inside = value <= bound if sense == "max" else value >= bound - 1e-6
        lines.append(f"{cell}.{figure} = {value:.3f}   ({sense} {bound}, {'within' if inside else 'OVER THE RULE'})")
    return lines


def main(arguments):
    if not arguments:
        print("usage: rules.py GDS ...", file=sys.stderr)
        return 2
    try:
        for path in arguments:
            print("\n".join(report(path)))
    except RuleError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
