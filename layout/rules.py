"""Latch-up and wide-metal measurements"""

import argparse
import math
import os
import re
import sys
from collections import namedtuple

import numpy as np

import klayout.db as db

# kit layers (layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
INDUCTOR = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
DIGISUB = (60, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

LAYER_NAMES = {
    METAL1: "Metal1", METAL2: "Metal2", METAL3: "Metal3", METAL4: "Metal4",
    METAL5: "Metal5", TOPMETAL2: "TopMetal2",
}

LU_LIMIT_UM = 20.0
# Worst points are found to within this, below the true worst
LU_TOLERANCE_UM = 0.002
GDS_HEADER = b"\x00\x06\x00\x02"

WideRule = namedtuple(
    "WideRule", "name rule layers width_um run_um space_um exclude")

WIDE_RULES = (
    WideRule("m1_wide", "M1.e", (METAL1,), 0.3, 1.0, 0.22, None),
    WideRule("mx_wide", "Mn.e", (METAL2, METAL3, METAL4, METAL5),
             0.39, 1.0, 0.24, None),
    WideRule("mx_huge", "M1.f and Mn.f",
             (METAL1, METAL2, METAL3, METAL4, METAL5), 10.0, 10.0, 0.6, None),
    WideRule("tm2_wide", "TM2.bR", (TOPMETAL2,), 5.0, 50.0, 5.0, INDUCTOR),
)
# Spaces are measured up to this multiple of the rule, and a class with
# no closer neighbour prints that horizon
HORIZON = 2.0

HELP = f"""\
Every figure is printed as 'name = value' on standard output, in um or as a
count. Progress goes to standard error.

lu_max_um is the largest distance from any point of an N+ area outside an
NWell to the nearest substrate tie. The layers are derived as in the kit's
deck: N+ is Activ without pSD or nSD:block, a tie is Activ under pSD, and
both lie outside NWell, PWell:block and the DigiSub border. Every point of
every area counts, interior points included, and the worst is found to
within {LU_TOLERANCE_UM} um. lu_violations counts the areas whose worst point
lies beyond {LU_LIMIT_UM:g} um (LU.b). A layout with no N+ area outside a well
prints lu_max_um = 0 beside lu_nplus_areas = 0. A layout with such an area
and no tie at all has no finite distance, so it fails with exit status 1
and prints no figure.

For each wide-metal class, CLASS_lines counts the wide parts (the metal
opened by half the width limit, as in the kit's deck), CLASS_space_um is
the least space from a wide part to any metal of its layer over a parallel
run above the run limit, and CLASS_violations counts the spaces under the
rule. Two wide lines that face each other count, although the kit's deck
misses them. Spaces are measured up to the horizon, twice the rule. A
space figure equal to the horizon means that no neighbour is closer, or
that the class has no wide line, which CLASS_lines = 0 tells.

  class     rule           layers            width  run   space  horizon
  m1_wide   M1.e           Metal1            >0.3   >1    0.22   0.44
  mx_wide   Mn.e           Metal2 to Metal5  >0.39  >1    0.24   0.48
  mx_huge   M1.f and Mn.f  Metal1 to Metal5  >10    >10   0.6    1.2
  tm2_wide  TM2.bR         TopMetal2         >5     >50   5      10

A missing or unreadable GDS, a missing or empty top cell, and a netlist
that does not define the top cell fail with exit status 1.
"""


def progress(message):
    print(f"rules: {message}", file=sys.stderr, flush=True)


# Reading

def read_layout(path, top):
    """Return the layout of a GDS file and its top cell."""
    if not os.path.isfile(path):
        raise ValueError(f"{path} not found")
    with open(path, "rb") as stream:
        start = stream.read(4)
    if start != GDS_HEADER:
        raise ValueError(f"{path} is not a GDS file (no HEADER record)")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ValueError(f"{path} can't be read: {error}") from None
    cell = layout.cell(top)
    if cell is None:
        names = sorted(one.name for one in layout.top_cells())
        raise ValueError(
            f"{path} has no cell {top} (top cells: {', '.join(names) or 'none'})")
    if cell.bbox().empty():
        raise ValueError(f"cell {top} of {path} holds no shapes")
    return layout, cell


def check_netlist(path, top):
    """Fail unless a SPICE netlist defines the top cell as a subcircuit."""
    if not os.path.isfile(path):
        raise ValueError(f"netlist {path} not found")
    with open(path, encoding="utf-8", errors="replace") as stream:
        text = stream.read()
    pattern = rf"(?im)^\s*\.subckt\s+{re.escape(top)}(\s|$)"
    if not re.search(pattern, text):
        raise ValueError(f"netlist {path} defines no subcircuit {top}")


def region(layout, cell, layer):
    """Return the merged shapes of one layer, flattened."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# Geometry in um

def segments(polygons, dbu):
    """Return every edge, holes included, as rows of x1 y1 x2 y2 in um."""
    rows = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y)
            for polygon in polygons for edge in polygon.each_edge()]
    return np.array(rows, dtype=float).reshape(-1, 4) * dbu


def nearest(points, edges, chunk=500_000):
    """Return the distance from each point to the nearest edge, and that
    nearest point on the edges."""
    distance = np.empty(len(points))
    closest = np.empty_like(points)
    step = max(1, chunk // max(1, len(edges)))
    start, delta = edges[:, :2], edges[:, 2:] - edges[:, :2]
    length = np.maximum(np.sum(delta ** 2, axis=1), 1e-30)
    for first in range(0, len(points), step):
        block = points[first:first + step]
        offset = block[:, None, :] - start[None, :, :]
        fraction = np.clip(
            np.sum(offset * delta[None, :, :], axis=2) / length, 0.0, 1.0)
        foot = start[None, :, :] + fraction[:, :, None] * delta[None, :, :]
        squared = np.sum((block[:, None, :] - foot) ** 2, axis=2)
        best = np.argmin(squared, axis=1)
        rows = np.arange(len(block))
        distance[first:first + step] = np.sqrt(squared[rows, best])
        closest[first:first + step] = foot[rows, best]
    return distance, closest


def inside(points, edges):
    """Return whether each point lies inside the edges (even-odd rule)."""
    x1, y1, x2, y2 = (edges[:, index][None, :] for index in range(4))
    x, y = points[:, 0:1], points[:, 1:2]
    spans = (y1 > y) != (y2 > y)
    with np.errstate(divide="ignore", invalid="ignore"):
        crossing = x1 + (y - y1) * (x2 - x1) / (y2 - y1)
    return np.sum(spans & (x < crossing), axis=1) % 2 == 1


def farthest_point(area, ties, tolerance=LU_TOLERANCE_UM):
    """Return the largest distance from a point of an area to the ties,
    and that point.

    The distance to the tie edges is 1-Lipschitz, so squares of half-diagonal
    r whose centre lies at d from the ties can hold nothing beyond d + r.
    Squares are split until no square can beat the best point by more than
    the tolerance. Points of an area never lie inside a tie, so the distance
    to the tie edges equals the distance to the ties there."""
    vertices = area[:, :2]
    distance, _ = nearest(vertices, ties)
    best = int(np.argmax(distance))
    worst, where = distance[best], vertices[best]

    low, high = vertices.min(axis=0), vertices.max(axis=0)
    # Drop tie edges that can't be nearest to any point of the area
    reach = worst + np.hypot(*(high - low)) + tolerance
    near = ((np.minimum(ties[:, 0], ties[:, 2]) <= high[0] + reach)
            & (np.maximum(ties[:, 0], ties[:, 2]) >= low[0] - reach)
            & (np.minimum(ties[:, 1], ties[:, 3]) <= high[1] + reach)
            & (np.maximum(ties[:, 1], ties[:, 3]) >= low[1] - reach))
    ties = ties[near]

    half = max(high - low) / 2
    centres = ((low + high) / 2)[None, :]
    while len(centres):
        radius = half * math.sqrt(2)
        from_ties, _ = nearest(centres, ties)
        within = inside(centres, area)
        from_edge, foot = nearest(centres, area)
        border = ~within & (from_edge <= radius)

        # best real point so far
        candidates = [(centres[within], from_ties[within])]
        if np.any(border):
            feet = foot[border]
            candidates.append((feet, nearest(feet, ties)[0]))
        for points, values in candidates:
            if len(values) and values.max() > worst:
                best = int(np.argmax(values))
                worst, where = values[best], points[best]

        keep = (within | border) & (from_ties + radius > worst + tolerance)
        centres = centres[keep]
        half /= 2
        shifts = np.array([[-1, -1], [-1, 1], [1, -1], [1, 1]]) * half
        centres = (centres[:, None, :] + shifts[None, :, :]).reshape(-1, 2)
    return worst, where


# Latch-up (LU.b)

def substrate_layers(layout, cell):
    """Return the N+ areas and the ties outside every well."""
    nanometre = round(0.001 / layout.dbu)
    digisub = region(layout, cell, DIGISUB)
    pwell = (db.Region(cell.bbox().enlarged(1, 1))
             - region(layout, cell, PWELL_BLOCK)
             - region(layout, cell, NWELL)
             - (digisub - digisub.sized(-nanometre)))
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nplus = (activ - (psd + region(layout, cell, NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell
    return nplus.merged(), ties.merged()


def latchup(layout, cell):
    """Return the latch-up figures of a cell."""
    nplus, ties = substrate_layers(layout, cell)
    areas = list(nplus.each())
    progress(f"{len(areas)} N+ areas outside a well, "
             f"{ties.count()} substrate ties")
    figures = {"lu_nplus_areas": len(areas), "lu_ties": ties.count()}
    if not areas:
        progress("no N+ area outside a well, so LU.b has nothing to judge")
        return figures | {"lu_max_um": 0.0, "lu_violations": 0}
    if ties.is_empty():
        raise ValueError(
            f"{len(areas)} N+ areas lie outside a well and there is no "
            f"substrate tie at all, so LU.b fails everywhere")

    tie_edges = segments(ties.each(), layout.dbu)
    worst, where, violations = 0.0, None, 0
    for area in areas:
        distance, point = farthest_point(
            segments([area], layout.dbu), tie_edges)
        violations += int(distance > LU_LIMIT_UM)
        if where is None or distance > worst:
            worst, where = distance, point
    progress(f"worst N+ point at ({where[0]:.3f}, {where[1]:.3f}) um, "
             f"{worst:.3f} um from a tie, {violations} areas beyond "
             f"{LU_LIMIT_UM:g} um")
    return figures | {"lu_max_um": round(worst, 3),
                      "lu_violations": violations}


# Wide metal (M1.e, Mn.e, M1.f, Mn.f, TM2.bR)

def separation(metal, wide, distance, run):
    """Return the edge pairs closer than distance between the metal and its
    wide parts over a parallel run of at least run (all in dbu).

    Shielding is off. The wide parts' own edges lie on the metal edges, and
    with shielding they hide every pair of two wide lines."""
    pairs = metal.separation_check(
        wide, distance, False, db.Metrics.Euclidian, None, run, None, False)

    # count a space between two wide lines once, not once from each side
    unique = {}
    for pair in pairs.each():
        ends = [tuple(sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y))))
                for edge in (pair.first, pair.second)]
        unique.setdefault(frozenset(ends), pair)
    return list(unique.values())


def wide_spaces(layout, cell, rule):
    """Return the figures of one wide-metal class."""
    dbu = layout.dbu
    half = round(rule.width_um / 2 / dbu)
    # The run must pass the limit by one grid step, as in the kit's deck
    run = round(rule.run_um / dbu) + 1
    horizon = round(HORIZON * rule.space_um / dbu)
    space = round(rule.space_um / dbu)
    exclude = region(layout, cell, rule.exclude) if rule.exclude else None

    lines, least, violations = 0, horizon, 0
    for layer in rule.layers:
        metal = region(layout, cell, layer)
        if metal.is_empty():
            continue
        source = metal - exclude if exclude else metal
        wide = source.sized(-half).sized(half)
        if wide.is_empty():
            continue
        spaces = [pair.distance() for pair in separation(metal, wide, horizon, run)]
        found = min(spaces, default=horizon)
        close = len(separation(metal, wide, space, run))
        progress(f"{rule.rule} {LAYER_NAMES[layer]}: wide lines "
                 f"{wide.count()}, least space {found * dbu:.3f} um, {close} under "
                 f"{rule.space_um:g} um")
        lines += wide.count()
        least = min(least, found)
        violations += close

    if not lines:
        progress(f"{rule.rule}: no wide line, space printed as the horizon "
                 f"{horizon * dbu:g} um")
    return {f"{rule.name}_lines": lines,
            f"{rule.name}_space_um": round(least * dbu, 4),
            f"{rule.name}_violations": violations}


def measure(path, top, netlist=None):
    """Return every figure of the top cell of a GDS file."""
    progress(f"reading {path}, top cell {top}")
    layout, cell = read_layout(path, top)
    if netlist:
        check_netlist(netlist, top)
        progress(f"netlist {netlist} defines {top}")
    box = cell.dbbox()
    progress(f"{top} is {box.width():.3f} x {box.height():.3f} um")

    figures = latchup(layout, cell)
    for rule in WIDE_RULES:
        figures |= wide_spaces(layout, cell, rule)
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 layout/rules.py",
        description="Measure the latch-up tie distance (LU.b) and the space "
                    "beside wide metal lines of a GDS top cell.",
        epilog=HELP, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("top", help="top cell")
    parser.add_argument(
        "--netlist",
        help="extracted SPICE netlist of the same cell, which must define "
             "the top cell as a subcircuit")
    options = parser.parse_args(arguments)

    try:
        figures = measure(options.gds, options.top, options.netlist)
    except (OSError, ValueError) as error:
        progress(f"error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float)
              else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
