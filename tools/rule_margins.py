#!/usr/bin/env python3
# Margins of built GDS cells to the kit's LU.b and wide-metal spacing rules
#
# The kit's LU.b only asks that an N+ area touch the 20 um zone around a tie,
# so we measure the farthest point of every area here as well.
# Usage: rule_margins.py CELL.gds ...

import math
import os
import sys

import klayout.db as db
import numpy

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

TIE_REACH = 20.0
EDGE_STEP = 0.01
GRID_STEP = 0.05

# name, layer, wider than (um), run above (um), least space (um)
SPACING = [
    ("Metal1 wide", (8, 0), 0.3, 1.0, 0.22),
    ("Metal1 very wide", (8, 0), 10.0, 10.0, 0.6),
    ("Metal2 wide", (10, 0), 0.39, 1.0, 0.24),
    ("Metal2 very wide", (10, 0), 10.0, 10.0, 0.6),
    ("Metal3 wide", (30, 0), 0.39, 1.0, 0.24),
    ("Metal3 very wide", (30, 0), 10.0, 10.0, 0.6),
    ("Metal4 wide", (50, 0), 0.39, 1.0, 0.24),
    ("Metal4 very wide", (50, 0), 10.0, 10.0, 0.6),
    ("Metal5 wide", (67, 0), 0.39, 1.0, 0.24),
    ("Metal5 very wide", (67, 0), 10.0, 10.0, 0.6),
    ("TopMetal2 wide", (134, 0), 5.0, 50.0, 5.0),
]

# spaces up to this far beyond the rule are reported as the margin
PROBE = 2.0


class InputError(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise InputError("%s: no such file" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError("%s: not readable as GDS (%s)" % (path, str(error).splitlines()[0]))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError("%s: %d top cells, expected one" % (path, len(tops)))
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# Latch-up ties

def segments(polygons, dbu):
    rows = []
    for polygon in polygons.each():
        for edge in polygon.each_edge():
            rows.append((edge.p1.x * dbu, edge.p1.y * dbu, edge.p2.x * dbu, edge.p2.y * dbu))
    return numpy.array(rows, dtype=float).reshape(-1, 4)


def distances(points, lines):
    """Distance from each point to the nearest of the segments."""
    best = numpy.full(len(points), numpy.inf)
    for start in range(0, len(lines), 256):
        chunk = lines[start:start + 256]
        ax, ay, bx, by = (chunk[:, k][None, :] for k in range(4))
        px = points[:, 0][:, None]
        py = points[:, 1][:, None]
        dx = bx - ax
        dy = by - ay
        length = dx * dx + dy * dy
        t = numpy.clip(((px - ax) * dx + (py - ay) * dy) / numpy.where(length > 0, length, 1), 0, 1)
        gap = numpy.hypot(px - (ax + t * dx), py - (ay + t * dy))
        best = numpy.minimum(best, gap.min(axis=1))
    return best


def samples(polygon, dbu):
    """Points on every edge at EDGE_STEP and inside on a GRID_STEP grid."""
    points = []
    for edge in polygon.each_edge():
        x1, y1, x2, y2 = edge.p1.x * dbu, edge.p1.y * dbu, edge.p2.x * dbu, edge.p2.y * dbu
        count = max(1, int(math.ceil(math.hypot(x2 - x1, y2 - y1) / EDGE_STEP)))
        for k in range(count + 1):
            points.append((x1 + (x2 - x1) * k / count, y1 + (y2 - y1) * k / count))
    box = polygon.bbox()
    step = int(round(GRID_STEP / dbu))
    for x in range(box.left, box.right + 1, step):
        for y in range(box.bottom, box.top + 1, step):
            if polygon.inside(db.Point(x, y)):
                points.append((x * dbu, y * dbu))
    return numpy.array(points, dtype=float)


def tie_margin(layout, top):
    """Least of TIE_REACH less the farthest point of each N+ area from a tie.

    A point found by sampling lies within EDGE_STEP / 2 of the farthest point
    on an edge and GRID_STEP / sqrt(2) of one inside, so the larger of the two
    is added to every distance and the margin errs on the safe side.
    """
    dbu = layout.dbu
    outside_wells = region(layout, top, NWELL) + region(layout, top, PWELL_BLOCK)
    activ = region(layout, top, ACTIV)
    n_plus = (activ - region(layout, top, PSD) - region(layout, top, NSD_BLOCK) - outside_wells).merged()
    ties = ((activ & region(layout, top, PSD)) - outside_wells).merged()
    ties = ties.interacting(region(layout, top, CONT))
    if n_plus.is_empty():
        return None, "no N+ area"
    if ties.is_empty():
        return -math.inf, "N+ area but no contacted substrate tie"

    lines = segments(ties, dbu)
    bound = max(EDGE_STEP / 2, GRID_STEP / math.sqrt(2))
    worst = None
    for polygon in n_plus.each():
        points = samples(polygon, dbu)
        gaps = distances(points, lines)
        farthest = int(numpy.argmax(gaps))
        margin = TIE_REACH - (gaps[farthest] + bound)
        if worst is None or margin < worst[0]:
            x, y = points[farthest]
            worst = (margin, "farthest N+ point (%.3f, %.3f) is %.3f um from a tie"
                     % (x, y, gaps[farthest]))
    return worst


# Wide-metal spacing

def spacing_margin(layout, top, layer, wider, run, space):
    metal = region(layout, top, layer)
    half = int(round(wider / 2 / layout.dbu))
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None, "no line wider than %g um" % wider
    pairs = metal.separation_check(
        wide, int(round((space + PROBE) / layout.dbu)),
        min_projection=int(round(run / layout.dbu)) + 1, shielded=False)
    pairs = [pair for pair in pairs.each() if pair.distance() > 0]
    if not pairs:
        return PROBE, "no space under %g um beside it" % (space + PROBE)
    nearest = min(pairs, key=lambda pair: pair.distance())
    gap = nearest.distance() * layout.dbu
    box = nearest.bbox()
    return gap - space, "space %.3f um at (%.3f, %.3f)" % (
        gap, box.center().x * layout.dbu, box.center().y * layout.dbu)


def check(path):
    layout, top = load(path)
    results = [("LU.b", TIE_REACH) + tie_margin(layout, top)]
    for name, layer, wider, run, space in SPACING:
        results.append((name, space) + spacing_margin(layout, top, layer, wider, run, space))
    return top.name, results


def main(paths):
    if not paths:
        print("usage: rule_margins.py CELL.gds ...", file=sys.stderr)
        return 1
    status = 0
    for path in paths:
        try:
            cell, results = check(path)
        except InputError as error:
            print("rule_margins: %s" % error, file=sys.stderr)
            status = 1
            continue
        for rule, limit, margin, where in results:
            if margin is None:
                verdict = "n/a"
                shown = "-"
            else:
                verdict = "ok" if margin >= 0 else "VIOLATION"
                shown = "%.3f" % margin
            print("%s %s: margin %s um (limit %g um), %s, %s" % (cell, rule, shown, limit, where, verdict))
            if margin is not None and margin < 0:
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
