#!/usr/bin/env python3
"""Layout rules: latch-up tie distance and wide-line spacings"""
import argparse
import math
import pathlib
import sys

import klayout.db as db

# ihp-sg13g2 GDS layers (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b: every part of an N+ area outside an n-well within 20 um of a
# substrate tie (contacted p+ outside an n-well)
TIE_REACH_UM = 20.0
# points on the circle that grows each tie; its chords fall short of the
# radius by at most 20 * (1 - cos(pi / 128)), 6 nm, on the safe side
CIRCLE_POINTS = 128

# spacing beside wide lines: (rule, layer, width above, run above, space
# below), all in um
WIDE_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", 10.0, 10.0, 0.6),
    ("M3.e", "Metal3", 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", 10.0, 10.0, 0.6),
    ("M4.e", "Metal4", 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", 10.0, 10.0, 0.6),
    ("M5.e", "Metal5", 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


class Unreadable(Exception):
    pass


def load(path, top_name=None):
    """The layout's shapes on each layer, flattened, in database units."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise Unreadable(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:  # klayout raises RuntimeError for any bad stream
        raise Unreadable(f"{path}: {error}") from None
    if top_name:
        if not layout.has_cell(top_name):
            raise Unreadable(f"{path}: no cell {top_name}")
        top = layout.cell(top_name)
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise Unreadable(f"{path}: {len(tops)} top cells; name one with --top")
        top = tops[0]
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region()
        if index is not None:
            region = db.Region(top.begin_shapes_rec(index))
        region.merge()
        regions[name] = region
    if all(region.is_empty() for region in regions.values()):
        raise Unreadable(f"{path}: no shapes on any measured layer")
    return layout.dbu, top.name, regions


def um(value, dbu):
    return value * dbu


def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def tie_distance(regions, dbu):
    """LU.b: the parts of N+ areas outside an n-well that no tie reaches."""
    nwell = regions["NWell"]
    nplus = (regions["Activ"] - regions["pSD"]) - nwell
    ties = ((regions["Activ"] & regions["pSD"]) - nwell).interacting(regions["Cont"])
    reach = ties.minkowski_sum(circle(TIE_REACH_UM / dbu)) if not ties.is_empty() else db.Region()
    far = nplus - reach
    findings = []
    for polygon in far.each():
        box = polygon.bbox()
        findings.append(("LU.b", f"N+ area ({um(box.left, dbu):.3f}, {um(box.bottom, dbu):.3f}) to "
                                 f"({um(box.right, dbu):.3f}, {um(box.top, dbu):.3f}) lies more than "
                                 f"{TIE_REACH_UM:g} um from a substrate tie"))
    count = sum(1 for _ in nplus.each())
    print(f"LU.b: {count} N+ areas outside an n-well, {sum(1 for _ in ties.each())} substrate ties, "
          f"{len(findings)} violations")
    return findings


def run_along(piece, other):
    """Length of piece that projects onto the other edge."""
    direction_x = piece.p2.x - piece.p1.x
    direction_y = piece.p2.y - piece.p1.y
    length = math.hypot(direction_x, direction_y)
    if length == 0:
        return 0.0
    ux, uy = direction_x / length, direction_y / length

    def along(point):
        return (point.x - piece.p1.x) * ux + (point.y - piece.p1.y) * uy

    low = max(0.0, min(along(other.p1), along(other.p2)))
    high = min(length, max(along(other.p1), along(other.p2)))
    return max(0.0, high - low)


def wide_spacing(regions, dbu, rule, layer, width_um, run_um, space_um):
    """Edge pairs closer than space_um where one side is a line wider than
    width_um facing the other over more than run_um."""
    metal = regions[layer]
    half = round(width_um / 2 / dbu)
    # opening by half the width keeps the parts strictly wider than the width
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    wide_edges = wide.edges() & metal.edges()
    pairs = metal.space_check(round(space_um / dbu), False, db.Metrics.Euclidian, None, None, None, False)
    findings = []
    for pair in pairs.each():
        distance = pair.distance()
        for near, far in ((pair.first, pair.second), (pair.second, pair.first)):
            pieces = wide_edges & db.Edges([near])
            run = max((run_along(piece, far) for piece in pieces.each()), default=0.0)
            if run * dbu > run_um + 1e-9:
                box = pair.bbox()
                findings.append((rule, f"{um(distance, dbu):.3f} um at ({um(box.left, dbu):.3f}, "
                                       f"{um(box.bottom, dbu):.3f}) beside a {layer} line wider than "
                                       f"{width_um:g} um over {um(run, dbu):.3f} um (at least {space_um:g} um)"))
                break
    return findings


def measure(path, top_name=None):
    dbu, top, regions = load(path, top_name)
    print(f"layout_rules: {path}, cell {top}")
    findings = tie_distance(regions, dbu)
    for rule in WIDE_RULES:
        found = wide_spacing(regions, dbu, *rule)
        print(f"{rule[0]}: {len(found)} violations")
        findings += found
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=__doc__,
        epilog="Exit status: 0 clean, 1 a violation, 2 a layout that cannot be read or holds nothing to measure.")
    parser.add_argument("layout")
    parser.add_argument("--top")
    args = parser.parse_args(argv)
    try:
        findings = measure(args.layout, args.top)
    except Unreadable as error:
        print(f"layout_rules: cannot measure: {error}", file=sys.stderr)
        return 2
    for rule, text in findings:
        print(f"{rule} violation: {text}")
    print(f"layout_rules: {len(findings)} violations")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
