"""LU.b and the wide-line spacing rules of SG13G2, measured on a drawn GDS"""
import argparse
import math
import sys

import klayout.db as db
import numpy as np

LATCHUP_LIMIT = 20.0
SAMPLE = 0.1

# layer, (number, datatype), width a line must exceed, parallel run it must exceed, space
SPACING_RULES = [("Metal1", (8, 0), 0.3, 1.0, 0.22), ("Metal1", (8, 0), 10.0, 10.0, 0.6)]
for _name, _spec in [("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)), ("Metal5", (67, 0))]:
    SPACING_RULES += [(_name, _spec, 0.39, 1.0, 0.24), (_name, _spec, 10.0, 10.0, 0.6)]
SPACING_RULES.append(("TopMetal2", (134, 0), 5.0, 50.0, 5.0))

ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)


class InputError(Exception):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise InputError(f"{path}: cannot read it as a layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path}: {len(tops)} top cells, one expected")
    if tops[0].bbox().empty():
        raise InputError(f"{path}: the top cell {tops[0].name} is empty")
    return layout, tops[0]


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def sample_points(polygons, dbu):
    """corners and a grid of at most SAMPLE pitch over every N+ piece, in um"""
    chunks = []
    for polygon in polygons.each():
        for piece in polygon.decompose_trapezoids():
            box = piece.bbox()
            xs = np.linspace(box.left, box.right, max(2, math.ceil(box.width() * dbu / SAMPLE) + 1))
            ys = np.linspace(box.bottom, box.top, max(2, math.ceil(box.height() * dbu / SAMPLE) + 1))
            grid = np.array(np.meshgrid(xs, ys)).reshape(2, -1).T
            if not piece.is_box():
                grid = np.array([p for p in grid if piece.inside(db.Point(int(p[0]), int(p[1])))]
                                + [[point.x, point.y] for point in piece.each_point_hull()], dtype=float)
            chunks.append(grid * dbu)
    return np.concatenate(chunks) if chunks else np.zeros((0, 2))


def distance_to_edges(points, edges):
    """shortest distance of each point to any of the segments (x1, y1, x2, y2)"""
    best = np.full(len(points), np.inf)
    start, direction = edges[:, :2], edges[:, 2:] - edges[:, :2]
    length = np.maximum((direction ** 2).sum(axis=1), 1e-18)
    for first in range(0, len(points), 4096):
        chunk = points[first:first + 4096, None, :]
        t = np.clip(((chunk - start) * direction).sum(axis=2) / length, 0.0, 1.0)
        nearest = start + t[:, :, None] * direction
        best[first:first + 4096] = np.sqrt(((chunk - nearest) ** 2).sum(axis=2)).min(axis=1)
    return best


def latchup(layout, cell):
    """farthest distance of any N+ point outside NWell from a pSD tie outside NWell, and the N+ areas beyond the limit"""
    dbu = layout.dbu
    pwell = (db.Region(cell.bbox()) - region(layout, cell, NWELL)) - region(layout, cell, PWELL_BLOCK)
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    n_active = (activ - (psd + region(layout, cell, NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell
    if n_active.is_empty():
        return None, 0
    if ties.is_empty():
        return math.inf, n_active.count()
    edges = np.array([[e.p1.x, e.p1.y, e.p2.x, e.p2.y] for e in ties.edges().each()], dtype=float) * dbu
    worst, beyond = 0.0, 0
    for polygon in n_active.each():
        points = sample_points(db.Region(polygon), dbu)
        farthest = float(distance_to_edges(points, edges).max())
        worst = max(worst, farthest)
        beyond += farthest > LATCHUP_LIMIT
    return worst, beyond


def reach(space):
    """how far the search looks beside a wide line, um"""
    return max(2 * space, space + 1.0)


def spacing(layout, cell, spec, width, run, space):
    """closest space beside lines wider than width over a parallel run above run, and the pairs under space"""
    dbu = layout.dbu
    metal = region(layout, cell, spec)
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None, 0
    pairs = metal.separation_check(wide, round(reach(space) / dbu), False, db.Region.Projection, None, round((run + 0.001) / dbu), None)
    distances = [pair.distance() * dbu for pair in pairs.each()]
    if not distances:
        return None, 0
    return min(distances), sum(distance < space - 1e-9 for distance in distances)


def measure(path):
    layout, cell = load(path)
    results = {"latchup": latchup(layout, cell), "spacing": []}
    for name, spec, width, run, space in SPACING_RULES:
        results["spacing"].append((name, width, run, space) + spacing(layout, cell, spec, width, run, space))
    return results


def report(results):
    failed = False
    worst, beyond = results["latchup"]
    if worst is None:
        print(f"LU.b: no N+ area outside NWell (limit {LATCHUP_LIMIT:g} um)")
    else:
        print(f"LU.b: farthest N+ point {worst:.2f} um from a substrate tie (limit {LATCHUP_LIMIT:g} um, "
              f"{SAMPLE:g} um sampling), {beyond} N+ areas beyond it")
        failed |= beyond > 0
    for name, width, run, space, closest, violations in results["spacing"]:
        rule = f"{name} beside lines wider than {width:g} um over a run above {run:g} um (rule {space:g} um)"
        found = f"no such pair within {reach(space):g} um" if closest is None else f"closest {closest:.3f} um"
        print(f"{rule}: {found}, {violations} violations")
        failed |= violations > 0
    return 1 if failed else 0


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing of an SG13G2 layout")
    parser.add_argument("gds")
    arguments = parser.parse_args()
    try:
        results = measure(arguments.gds)
    except InputError as error:
        print(f"kit rules: {error}", file=sys.stderr)
        return 2
    return report(results)


if __name__ == "__main__":
    sys.exit(main())
