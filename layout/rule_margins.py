#!/usr/bin/env python3
# ==============================================================================
# rule_margins.py  latch-up and wide-line spacing margins of a GDS
# ==============================================================================
# Usage: build/venv/bin/python layout/rule_margins.py GDS

import math
import os
import sys

import klayout.db as db

# layers of the kit's DRC deck (layers_def.drc)
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

LU_B_LIMIT_UM = 20.0

# 128 corners on the circle read the distance at most 0.03 % high.
CIRCLE_CORNERS = 128

# layer, GDS layer, wider than, parallel run above, required space, reach (um)
WIDE_RULES = [
    ("metal1",    (8, 0),   0.30,  1.0, 0.22,  5.0),
    ("metal1",    (8, 0),  10.0,  10.0, 0.60,  5.0),
    ("metal2",    (10, 0),  0.39,  1.0, 0.24,  5.0),
    ("metal2",    (10, 0), 10.0,  10.0, 0.60,  5.0),
    ("metal3",    (30, 0),  0.39,  1.0, 0.24,  5.0),
    ("metal3",    (30, 0), 10.0,  10.0, 0.60,  5.0),
    ("metal4",    (50, 0),  0.39,  1.0, 0.24,  5.0),
    ("metal4",    (50, 0), 10.0,  10.0, 0.60,  5.0),
    ("metal5",    (67, 0),  0.39,  1.0, 0.24,  5.0),
    ("metal5",    (67, 0), 10.0,  10.0, 0.60,  5.0),
    ("topmetal2", (134, 0), 5.0,  50.0, 5.00, 20.0),
]


class MarginError(Exception):
    pass


# ==============================================================================
# Reading the GDS
# ==============================================================================

def read_top(path):
    if not os.path.isfile(path):
        raise MarginError(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MarginError(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if not tops:
        raise MarginError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise MarginError(f"{path} has {len(tops)} top cells ({names})")
    return layout, tops[0]


def flat(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# ==============================================================================
# LU.b, N+ active to the nearest substrate tie
# ==============================================================================
# The deck's derivations are used. N+ active is Activ outside pSD and
# nSD.block, a tie is Activ inside pSD, and both count only in the p-well,
# which is the area outside NWell and PWell.block. The figure is the distance
# from the farthest point of any N+ area, as the rule text reads. The deck
# itself flags only an N+ area that lies wholly beyond 20 um of every tie, so
# this figure can be the stricter of the two.

def circle(radius):
    corners = []
    for k in range(CIRCLE_CORNERS):
        angle = 2 * math.pi * k / CIRCLE_CORNERS
        corners.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(corners)


def disk_dilated(region, radius):
    """Region grown by a circle, as the union of the region, a strip along
    each edge and a circle on each corner."""
    grown = region.dup()
    grown += region.edges().extended(0, 0, radius, radius, False)
    disk = circle(radius)
    for polygon in region.each():
        corners = list(polygon.each_point_hull())
        for hole in range(polygon.holes()):
            corners.extend(polygon.each_point_hole(hole))
        for corner in corners:
            grown.insert(disk.moved(corner.x, corner.y))
    return grown.merged()


def smallest_cover(covers, low, high):
    """Smallest radius in (low, high] for which covers(radius) holds, given
    that it fails at low and holds at high."""
    while high - low > 1:
        middle = (low + high) // 2
        if covers(middle):
            high = middle
        else:
            low = middle
    return high


def farthest_distance(targets, ties):
    """Largest distance in dbu from a point of targets to the nearest tie."""
    bounds = targets.bbox() + ties.bbox()
    reach  = math.ceil(math.hypot(bounds.width(), bounds.height()))

    # bounds from square and diamond growth, which are fast
    square  = smallest_cover(lambda r: (targets - ties.sized(r, r, 2)).is_empty(), 0, reach)
    diamond = smallest_cover(lambda r: (targets - ties.sized(r, r, 0)).is_empty(), 0, reach)

    # Only targets beyond the diamond of the lower radius can hold the
    # farthest point, and only ties within the upper radius of them count.
    low, high = square - 1, diamond
    while high - low > 1:
        middle = (low + high) // 2
        far  = targets - ties.sized(low, low, 0)
        near = ties & db.Region(far.bbox().enlarged(middle, middle))
        if (far - disk_dilated(near, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def lu_b_figures(layout, cell):
    activ = flat(layout, cell, ACTIV)
    psd   = flat(layout, cell, PSD)
    well  = flat(layout, cell, NWELL) + flat(layout, cell, PWELL_BLOCK)

    n_plus = (activ - psd - flat(layout, cell, NSD_BLOCK) - well).merged()
    ties   = ((activ & psd) - well).merged()

    figures = {"lu_b_n_plus_areas": n_plus.count(), "lu_b_ties": ties.count()}
    if n_plus.is_empty() or ties.is_empty():
        return figures

    distance = farthest_distance(n_plus, ties) * layout.dbu
    figures["lu_b_distance"] = distance
    figures["lu_b_margin"]   = LU_B_LIMIT_UM - distance
    return figures


# ==============================================================================
# Spaces beside wide lines
# ==============================================================================
# The wide part is the layer opened by half the width, as in the deck, and
# its edges are checked against every edge of the layer. The check runs on
# edges because the Region separation check with shielding, which the deck
# uses, takes the wide part's own edges as shields and misses two wide lines
# facing each other.

def wide_spaces(metal, width, run, reach, exclude=None):
    """Wide lines with a neighbour in reach, and the distances in dbu of the
    facing edge pairs beside lines wider than width with a parallel run
    above run."""
    half = width // 2
    core = metal - exclude if exclude is not None else metal
    wide = core.sized(-half).sized(half).merged()
    pairs = metal.edges().separation_check(wide.edges(), reach, False, db.Metrics.Euclidian,
                                           None, run + 1, None)
    lines = wide.interacting(pairs.second_edges()).count()
    return lines, [pair.distance() for pair in pairs]


def wide_space_figures(layout, cell):
    dbu = layout.dbu
    exclude = {"topmetal2": flat(layout, cell, IND)}

    # worst margin of each layer over its rules
    counts, worst = {}, {}
    for name, pair, width, run, required, reach in WIDE_RULES:
        counts.setdefault(name, 0)
        metal = flat(layout, cell, pair)
        if metal.is_empty():
            continue
        lines, spaces = wide_spaces(metal, round(width / dbu), round(run / dbu), round(reach / dbu),
                                    exclude.get(name))
        if not spaces:
            continue
        counts[name] = max(counts[name], lines)
        space = min(spaces) * dbu
        case = (space - required, space, required)
        if name not in worst or case[0] < worst[name][0]:
            worst[name] = case

    figures = {}
    for name, count in counts.items():
        figures[f"{name}_wide_lines"] = count
        if count == 0:
            continue
        margin, space, required = worst[name]
        figures[f"{name}_wide_space"]    = space
        figures[f"{name}_wide_required"] = required
        figures[f"{name}_wide_margin"]   = margin
    return figures


# ==============================================================================
# Main
# ==============================================================================

def figures_of(path):
    layout, cell = read_top(path)
    figures = lu_b_figures(layout, cell)
    figures.update(wide_space_figures(layout, cell))
    return figures


def violations(figures):
    """Why the figures fail the rules: a negative margin, or N+ with no tie."""
    reasons = []
    if figures.get("lu_b_n_plus_areas", 0) > 0 and figures.get("lu_b_ties", 0) == 0:
        reasons.append(f"{figures['lu_b_n_plus_areas']} N+ areas outside a well and no substrate tie")
    for name, value in figures.items():
        if name.endswith("_margin") and value < 0:
            reasons.append(f"{name} is {value:.4f} um")
    return reasons


def main(arguments):
    if len(arguments) != 1:
        print("usage: rule_margins.py GDS", file=sys.stderr)
        return 2
    try:
        figures = figures_of(arguments[0])
    except MarginError as error:
        print(f"rule_margins.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")

    reasons = violations(figures)
    for reason in reasons:
        print(f"rule_margins.py: {arguments[0]}: {reason}", file=sys.stderr)
    return 1 if reasons else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
