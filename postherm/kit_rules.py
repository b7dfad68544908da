"""Latch-up tie distance and wide-line spacing of drawn blocks"""

import math
import sys
from pathlib import Path

import klayout.db as db

USAGE = "usage: python3 -m postherm.kit_rules LAYOUT.gds [LAYOUT.gds ...]"

# GDS layers of the kit
ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0)}

# latch-up: N+ area outside a well to its nearest substrate tie (LU.b)
TIE_DISTANCE_UM = 20.0

# wide-line spacing: (name, layers, wider than um, run above um, space um)
WIDE_RULES = [
    ("M1.e", ["Metal1"], 0.3, 1.0, 0.22),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("M1.f", ["Metal1"], 10.0, 10.0, 0.6),
    ("Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("TM2.c", ["TopMetal2"], 5.0, 50.0, 5.0),
]

# A neighbour farther than this beyond the rule's space is not looked for.
SEARCH_UM = 5.0

# Points on a circle of growth. The polygon lies inside the circle, so a distance found is never
# short of the true one, and long by at most 1 - cos(pi / 256), under 0.01 %.
CIRCLE_POINTS = 256


class RuleError(ValueError):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    merged = db.Region(top.begin_shapes_rec(index))
    merged.merge()
    return merged


def _circle(radius):
    """A polygon inscribed in a circle of the given radius, in database units."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def tie_distance(layout, top):
    """Largest distance in um from any part of an N+ area outside a well to its nearest
    substrate tie, or None where the layout has no N+ area outside a well."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    pwell = db.Region(top.bbox().enlarged(1, 1)) - region(layout, top, NWELL) \
        - region(layout, top, PWELL_BLOCK)
    nplus = (activ - psd - region(layout, top, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell
    if nplus.is_empty():
        return None
    if ties.is_empty():
        raise RuleError("N+ areas outside a well but no substrate tie")

    # bisect on the growth of the ties that covers every N+ area
    both = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(both.width(), both.height()))
    while high - low > 1:
        middle = (low + high) // 2
        grown = ties.minkowski_sum(_circle(middle)) if middle > 0 else ties
        if (nplus - grown).is_empty():
            high = middle
        else:
            low = middle
    return high * layout.dbu


def wide_spacing(layout, top, layers, wider, run, space):
    """Smallest space in um between a line wider than `wider` and any shape on the same
    layer over a parallel run above `run`; None where no such pair lies within reach."""
    dbu = layout.dbu
    reach = round((space + SEARCH_UM) / dbu)
    smallest = None
    for name in layers:
        metal = region(layout, top, METALS[name])
        half = round(wider / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # Every space on the layer, kept where one side is an edge of a wide part. A check of
        # the layer against its own wide part misses two wide lines facing each other.
        pairs = metal.space_check(reach, False, db.Region.Projection, None,
                                  round(run / dbu) + 1, None)
        border = wide.sized(1)
        for pair in pairs.each():
            sides = db.Edges([pair.first, pair.second])
            if sides.inside_part(border).length() <= 2:
                continue
            distance = pair.distance() * dbu
            if smallest is None or distance < smallest:
                smallest = distance
    return smallest


def measure(paths):
    """One line a figure: the worst over all layouts, with its margin to the rule."""
    layouts = [load(path) for path in paths]
    lines = []

    # latch-up ties
    worst, where = None, None
    for path, (layout, top) in zip(paths, layouts):
        distance = tie_distance(layout, top)
        print(f"{Path(path).name}: LU.b tie distance "
              f"{'no N+ outside a well' if distance is None else f'{distance:.3f} um'}", flush=True)
        if distance is not None and (worst is None or distance > worst):
            worst, where = distance, Path(path).name
    if worst is None:
        lines.append("lu_b: no N+ area outside a well")
    else:
        lines.append(f"lu_b_tie_distance_um = {worst:.3f} (limit {TIE_DISTANCE_UM}, "
                     f"margin {TIE_DISTANCE_UM - worst:.3f}, in {where})")

    # wide lines
    for rule, layers, wider, run, space in WIDE_RULES:
        worst, where = None, None
        for path, (layout, top) in zip(paths, layouts):
            found = wide_spacing(layout, top, layers, wider, run, space)
            if found is not None and (worst is None or found < worst):
                worst, where = found, Path(path).name
        label = rule.lower().replace(".", "_")
        if worst is None:
            lines.append(f"{label}: no line wider than {wider} um with a neighbour within "
                         f"{space + SEARCH_UM:.2f} um over a run above {run} um")
        else:
            lines.append(f"{label}_space_um = {worst:.3f} (limit {space}, "
                         f"margin {worst - space:.3f}, in {where})")
    return lines


def main(argv):
    if len(argv) < 2:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        for path in argv[1:]:
            if not Path(path).is_file():
                raise RuleError(f"no layout {path}")
        for line in measure(argv[1:]):
            print(line)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
