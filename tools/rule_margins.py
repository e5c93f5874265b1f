#!/usr/bin/env python3
# Margins of built GDS cells to the kit's LU.b, wide-metal spacing and
# metal current-density rules
#
# The kit's LU.b only asks that an N+ area touch the 20 um zone around a tie,
# so we measure the farthest point of every area here as well.
# Usage: rule_margins.py [--strap CELL:NET:MA:LAYER[,LAYER...] ...] CELL.gds ...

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

# metals with their via layers below them, bottom up
METALS = [
    ("Metal1", (8, 0), None),
    ("Metal2", (10, 0), (19, 0)),
    ("Metal3", (30, 0), (29, 0)),
    ("Metal4", (50, 0), (49, 0)),
    ("Metal5", (67, 0), (66, 0)),
    ("TopMetal1", (126, 0), (125, 0)),
    ("TopMetal2", (134, 0), (133, 0)),
]
LABEL_DATATYPE = 25

# DC current limits of lines, from the kit's process specification
# ($PDK_ROOT/ihp-sg13g2/libs.doc/doc/SG13G2_os_process_spec.pdf, Rev. 1.2,
# section 2.15, 11 years at 105 C): a fixed current up to a width, and a
# current per um of width beyond it. TopMetal1 and TopMetal2 have no narrow range.
# name: (narrow up to um, narrow limit mA, mA per um)
CURRENT_DENSITY = {
    "Metal1": (0.36, 0.36, 1.0),
    "Metal2": (0.3, 0.6, 2.0),
    "Metal3": (0.3, 0.6, 2.0),
    "Metal4": (0.3, 0.6, 2.0),
    "Metal5": (0.3, 0.6, 2.0),
    "TopMetal1": (0.0, 0.0, 15.0),
    "TopMetal2": (0.0, 0.0, 16.0),
}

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


# Metal layers present

def layer_stack(layout, top):
    """Refuses a cell whose metal is on an absent or misnumbered layer.

    A cell that draws metal holds both metals of every via layer it holds,
    and the drawn metal under every label. A layer written under a wrong
    number leaves one of these missing.
    """
    present = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if not top.bbox_per_layer(index).empty():
            present[(info.layer, info.datatype)] = True
    missing = []
    for position, (name, layer, via) in enumerate(METALS):
        if via is None or via not in present:
            continue
        for below_or_above in (METALS[position - 1], METALS[position]):
            if below_or_above[1] not in present:
                missing.append("%s (%d/%d) around via %d/%d" % (
                    below_or_above[0], below_or_above[1][0], below_or_above[1][1], via[0], via[1]))
    for name, layer, via in METALS:
        if (layer[0], LABEL_DATATYPE) in present and layer not in present:
            missing.append("%s (%d/%d) under its labels" % (name, layer[0], layer[1]))
    if missing:
        raise InputError("%s: cell draws metal but lacks %s" % (top.name, "; ".join(sorted(set(missing)))))


# Current density of straps
#
# A strap is the largest polygon of its net on one metal layer; the net is
# found from its label and the metal and via connectivity of the cell. The
# width is the narrowest cross-section of that polygon across its long axis
# (the longer side of its bounding box): between two vertex coordinates along
# the axis the cross-section of a Manhattan polygon is constant, so it is read
# once in each such interval as the summed length of the polygon under a line
# across it. Stubs and taps only add to a cross-section, and every layer named
# for a strap must carry the whole current alone.

def connectivity(layout, top):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    metals = {}
    previous = None
    for name, layer, via in METALS:
        metal = l2n.make_layer(layout.layer(*layer), name)
        l2n.connect(metal)
        label = l2n.make_text_layer(layout.layer(layer[0], LABEL_DATATYPE), name + "_label")
        l2n.connect(metal, label)
        if via is not None:
            cut = l2n.make_layer(layout.layer(*via), name + "_via")
            l2n.connect(cut)
            l2n.connect(previous, cut)
            l2n.connect(cut, metal)
        metals[name] = metal
        previous = metal
    l2n.extract_netlist()
    return l2n, metals


def cross_section(polygon, dbu):
    box = polygon.bbox()
    along_x = box.width() >= box.height()
    coordinates = sorted({(point.x if along_x else point.y) for point in polygon.each_point_hull()})
    region = db.Region(polygon)
    narrowest = None
    for low, high in zip(coordinates, coordinates[1:]):
        if high - low < 2:
            continue
        middle = (low + high) // 2
        if along_x:
            line = db.Box(middle, box.bottom, middle + 1, box.top)
        else:
            line = db.Box(box.left, middle, box.right, middle + 1)
        length = (region & db.Region(line)).area()
        if narrowest is None or length < narrowest[0]:
            point = (middle, box.center().y) if along_x else (box.center().x, middle)
            narrowest = (length, point)
    length, (x, y) = narrowest
    return length * dbu, x * dbu, y * dbu


def capacity(layer_name, width):
    narrow, narrow_limit, per_um = CURRENT_DENSITY[layer_name]
    if width <= narrow:
        return narrow_limit
    return per_um * width


def strap_margins(layout, top, straps):
    l2n, metals = connectivity(layout, top)
    circuit = l2n.netlist().circuit_by_name(top.name)
    results = []
    for net_name, current, layers in straps:
        net = circuit.net_by_name(net_name) if circuit is not None else None
        if net is None:
            raise InputError("%s: no net labelled %s" % (top.name, net_name))
        for layer_name in layers:
            shapes = l2n.shapes_of_net(net, metals[layer_name], True).merged()
            if shapes.is_empty():
                raise InputError("%s: net %s has no %s" % (top.name, net_name, layer_name))
            main = max(shapes.each(), key=lambda polygon: polygon.area())
            width, x, y = cross_section(main, layout.dbu)
            limit = capacity(layer_name, width)
            results.append(("%s current on %s" % (net_name, layer_name), limit, limit - current,
                            "narrowest width %.3f um at (%.3f, %.3f) carries %g mA" % (width, x, y, current)))
    return results


def parse_strap(text):
    fields = text.split(":")
    if len(fields) != 4:
        raise InputError("--strap %s: expected CELL:NET:MA:LAYER[,LAYER...]" % text)
    cell, net, current, layers = fields
    try:
        current = float(current)
    except ValueError:
        raise InputError("--strap %s: current %s is not a number" % (text, current))
    layers = layers.split(",")
    for layer in layers:
        if layer not in CURRENT_DENSITY:
            raise InputError("--strap %s: unknown layer %s" % (text, layer))
    if not net or current <= 0:
        raise InputError("--strap %s: needs a net and a positive current" % text)
    return cell, (net, current, layers)


def check(layout, top, straps):
    layer_stack(layout, top)
    results = [("LU.b", TIE_REACH, "um") + tie_margin(layout, top)]
    for name, layer, wider, run, space in SPACING:
        results.append((name, space, "um") + spacing_margin(layout, top, layer, wider, run, space))
    for rule, limit, margin, where in strap_margins(layout, top, straps.get(top.name, [])):
        results.append((rule, limit, "mA", margin, where))
    return top.name, results


def main(arguments):
    straps = {}
    paths = []
    try:
        while arguments:
            argument = arguments.pop(0)
            if argument == "--strap":
                if not arguments:
                    raise InputError("--strap needs CELL:NET:MA:LAYER[,LAYER...]")
                cell, strap = parse_strap(arguments.pop(0))
                straps.setdefault(cell, []).append(strap)
            else:
                paths.append(argument)
    except InputError as error:
        print("rule_margins: %s" % error, file=sys.stderr)
        return 1
    if not paths:
        print("usage: rule_margins.py [--strap CELL:NET:MA:LAYER[,LAYER...] ...] CELL.gds ...", file=sys.stderr)
        return 1
    status = 0
    seen = set()
    for path in paths:
        try:
            layout, top = load(path)
            seen.add(top.name)
            cell, results = check(layout, top, straps)
        except InputError as error:
            print("rule_margins: %s" % error, file=sys.stderr)
            status = 1
            continue
        for rule, limit, unit, margin, where in results:
            if margin is None:
                verdict = "n/a"
                shown = "-"
            else:
                verdict = "ok" if margin >= 0 else "VIOLATION"
                shown = "%.3f" % margin
            print("%s %s: margin %s %s (limit %g %s), %s, %s" % (cell, rule, shown, unit, limit, unit, where, verdict))
            if margin is not None and margin < 0:
                status = 1
    for cell in sorted(set(straps) - seen):
        print("rule_margins: straps given for %s, but no such cell was checked" % cell, file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
