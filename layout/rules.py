#!/usr/bin/env python3
"""Layout rule measurement."""

import argparse
import math
import os
import sys

import klayout.db as db
import numpy as np

# Kit layers and their GDS numbers
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "nSD.block": (7, 21),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")

LU_B_LIMIT_UM = 20.0

# Wide-line spacing: rule, layer, width above, parallel run above, space (um)
WIDE_RULES = [("M1.e", "Metal1", 0.30, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.60)]
for n in range(2, 6):
    WIDE_RULES += [(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24), (f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.60)]
WIDE_RULES += [("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0)]

# Distance search settings (um)
UNIT_UM = 1e-4
TOLERANCE_UM = 5e-4
STEP_UM = 1e-4
CHORD_UM = 5e-5
MAX_STEPS = 100
MAX_REACH_STEPS = 12


class RuleError(Exception):
    pass


def log(message):
    print(f"rules: {message}", file=sys.stderr, flush=True)


def load(path, top_name):
    if not os.path.isfile(path):
        raise RuleError(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}")

    # Pick the top cell
    if top_name:
        if not layout.has_cell(top_name):
            raise RuleError(f"no cell {top_name} in {path}")
        top = layout.cell(top_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise RuleError(f"{path} has {len(tops)} top cells ({names}); name one with --top")
        top = tops[0]

    # Flatten every layer that a rule reads
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        regions[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    return layout, top, regions


def edge_array(region):
    return np.array([[e.p1.x, e.p1.y, e.p2.x, e.p2.y] for e in region.edges().each()], dtype=float)


def vertex_array(region):
    return np.array([[e.p1.x, e.p1.y] for e in region.edges().each()], dtype=float)


def point_distances(points, edges):
    start = edges[:, :2]
    span = edges[:, 2:] - start
    length2 = np.maximum((span ** 2).sum(axis=1), 1e-30)
    nearest = np.empty(len(points))
    chunk = max(1, 2_000_000 // len(edges))
    for i in range(0, len(points), chunk):
        offset = points[i:i + chunk, None, :] - start[None, :, :]
        along = np.clip((offset * span[None]).sum(axis=2) / length2, 0.0, 1.0)
        gap = offset - along[:, :, None] * span[None]
        nearest[i:i + chunk] = np.sqrt((gap ** 2).sum(axis=2)).min(axis=1)
    return nearest


def disc(radius, sides):
    points = []
    for k in range(sides):
        angle = 2 * math.pi * k / sides
        points.append(db.Point(math.trunc(radius * math.cos(angle)), math.trunc(radius * math.sin(angle))))
    return db.Polygon(points)


def sides_for(radius, chord):
    return max(16, math.ceil(math.pi / math.acos(max(0.0, 1.0 - chord / radius))))


def farthest_point(area, ties, unit):
    tie_edges = edge_array(ties)
    vertices = vertex_array(area)
    distances = point_distances(vertices, tie_edges)
    best = int(distances.argmax())
    lower, where = distances[best] * unit, vertices[best] * unit
    box = (area + ties).bbox()
    upper = math.hypot(box.width(), box.height()) * unit

    # Grow the ties piece by piece, because a ring grown whole is many times slower
    pieces = list(ties.decompose_convex_to_region().each())

    # Bisect on the radius of the grown ties
    # The disc is drawn inside the true circle, so full cover proves the upper bound, and any area
    # left over lies beyond the disc's inner radius.
    radius = lower + STEP_UM
    chord = CHORD_UM
    for _ in range(MAX_STEPS):
        if upper - lower <= TOLERANCE_UM:
            return lower, upper, where
        sides = sides_for(max(radius, lower + STEP_UM), chord)
        cosine = math.cos(math.pi / sides)
        radius = max(radius, (lower + STEP_UM) / cosine + 2 * unit)
        shape = disc(radius / unit, sides)
        grown = db.Region()
        for piece in pieces:
            grown.insert(piece.minkowski_sum(shape, False))
        rest = area - grown
        if rest.is_empty():
            upper = min(upper, radius)
        else:
            inner = radius * cosine - 1.5 * unit
            points = vertex_array(rest)
            distances = point_distances(points, tie_edges)
            best = int(distances.argmax())
            if distances[best] * unit > lower:
                lower, where = distances[best] * unit, points[best] * unit
            lower = max(lower, inner)
        radius = (lower + upper) / 2
        chord = max(CHORD_UM, (upper - lower) / 8)
    raise RuleError(f"LU.b distance search did not settle in {MAX_STEPS} steps")


def lu_b(regions, top, layout):
    activ = regions["Activ"]
    if activ.is_empty():
        raise RuleError("LU.b: no Activ (1/0) in the top cell")

    # Derive the wells and diffusions like the kit's deck
    dbu = layout.dbu
    scale = max(1, round(dbu / UNIT_UM))
    unit = dbu / scale
    magnify = db.ICplxTrans(float(scale))
    box = top.bbox()
    reach = max(abs(box.left), abs(box.right), abs(box.bottom), abs(box.top)) + math.hypot(box.width(), box.height())
    if reach * scale > 2 ** 30:
        raise RuleError("LU.b: the layout is too large for the distance search")
    chip = db.Region(box)
    digisub = regions["DigiSub"]
    digisub_gap = digisub - digisub.sized(-max(1, round(0.001 / dbu)))
    pwell = chip - regions["PWell.block"] - regions["NWell"] - digisub_gap
    nplus = activ - (regions["pSD"] + regions["nSD.block"])
    ties = (activ & regions["pSD"] & pwell).transformed(magnify)
    area = (nplus & pwell).transformed(magnify)
    if area.is_empty():
        raise RuleError("LU.b: no N+ Activ outside NWell to measure")
    log(f"LU.b: {area.count()} N+ areas, {ties.count()} substrate ties")

    if ties.is_empty():
        log("LU.b: no substrate tie anywhere")
        return math.inf
    lower, upper, where = farthest_point(area, ties, unit)
    log(f"LU.b: worst {lower:.4f} um (at most {upper:.4f}) at x {where[0]:.3f}, y {where[1]:.3f}")
    return lower


def nearest_space(metal, wide, run, start, limit):
    reach = start
    for _ in range(MAX_REACH_STEPS):
        pairs = metal.separation_check(wide, reach, False, db.Metrics.Euclidian, None, run, None, False)
        if not pairs.is_empty():
            return min(pairs.each(), key=lambda pair: pair.distance())
        if reach > limit:
            return None
        reach *= 4
    raise RuleError(f"wide-space search found nothing within {reach} database units")


def wide_space(regions, top, layout):
    dbu = layout.dbu
    if all(regions[name].is_empty() for name in METALS):
        raise RuleError("wide space: no Metal1 to Metal5 or TopMetal2 in the top cell")
    extent = math.hypot(top.bbox().width(), top.bbox().height())

    margin, violations = math.inf, 0
    for rule, layer, width, run, space in WIDE_RULES:
        metal = regions[layer]
        if metal.is_empty():
            continue

        # Find wide parts as the kit does, by shrinking and growing by half the width
        body = metal - regions["IND"] if layer == "TopMetal2" else metal
        half = round(width / 2 / dbu)
        wide = body.sized(-half).sized(half)
        if wide.is_empty():
            log(f"{rule}: no {layer} wider than {width} um")
            continue
        min_run = round((run + 0.001) / dbu)
        required = round(space / dbu)

        # Count gaps under the required space, one marker each
        # Shielding is off because the edge of a wide neighbour shields itself, so with it on a
        # gap between two wide lines is never measured.
        markers = metal.separation_check(wide, required, False, db.Metrics.Euclidian, None, min_run, None, False)
        count = markers.polygons(1).merged().count()
        violations += count

        # Measure the smallest space beside a wide line
        pair = nearest_space(metal, wide, min_run, 2 * required, extent)
        if pair is None:
            log(f"{rule}: {wide.count()} wide lines, none with a neighbour over a run above {run} um")
            continue
        distance = pair.distance()
        rule_margin = distance * dbu - space
        margin = min(margin, rule_margin)
        centre = pair.bbox().center()
        log(f"{rule}: {wide.count()} wide lines, smallest space {distance * dbu:.3f} um against {space} um "
            f"at x {centre.x * dbu:.3f}, y {centre.y * dbu:.3f}, {count} violations")
    return margin, violations


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and wide-metal spacing on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the single top cell)")
    args = parser.parse_args()

    try:
        log(f"reading {args.gds}")
        layout, top, regions = load(args.gds, args.top)
        log(f"top cell {top.name}, database unit {layout.dbu} um")
        worst = lu_b(regions, top, layout)
        margin, violations = wide_space(regions, top, layout)
    except RuleError as error:
        log(f"error: {error}")
        print("RULES ERROR")
        return 2

    # Judge the figures as printed, to 1 nm
    print(f"lu_b_worst_um = {worst:.3f}")
    print(f"wide_space_margin_um = {margin:.3f}")
    print(f"wide_space_violations = {violations}")
    failed = round(worst, 3) > LU_B_LIMIT_UM or violations > 0 or round(margin, 3) < 0
    print("RULES FAIL" if failed else "RULES PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
