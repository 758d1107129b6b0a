#!/usr/bin/env python3
# Latch-up and wide-metal spacing measurements

import math
import sys

import klayout.db as db

# GDS layers of the kit
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
EXPECTED = [ACTIV, PSD, NWELL] + list(METALS.values())

# Largest distance from N+ active to a substrate tie, um
TIE_REACH = 20.0

# Wide-metal spacing rules: name, layers, space, width above, run above (um)
SPACING_RULES = [
    ("M1.e", ["Metal1"], 0.22, 0.3, 1.0),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.24, 0.39, 1.0),
    ("M1.f", ["Metal1"], 0.6, 10.0, 10.0),
    ("Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.6, 10.0, 10.0),
    ("TM2.bR", ["TopMetal2"], 5.0, 5.0, 50.0),
]

# Vertices of the disc used to grow the ties
# The polygon is drawn one database unit inside the disc, so that after
# rounding it still lies within it. Its flats fall short of the disc by
# r (1 - cos(pi/256)), 1.5 nm at 20 um, so it never passes a real violation.
# A finer disc made one growth of the CMFB's ties take 48 s against 4 s.
DISC_POINTS = 256

# Resolution of the worst distance, um
RESOLUTION = 0.005


class LayoutError(Exception):
    pass


def read(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise LayoutError(f"cannot read {path}: {error}")
    tops = list(layout.top_cells())
    if not tops:
        raise LayoutError(f"{path} holds no cell")
    return layout, tops


def region(layout, tops, layer):
    index = layout.find_layer(*layer)
    result = db.Region()
    if index is None:
        return result
    for top in tops:
        result.insert(db.Region(top.begin_shapes_rec(index)))
    return result.merged()


def grow(ties, distance, dbu):
    radius = distance / dbu - 1
    disc = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / DISC_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / DISC_POINTS)))
        for k in range(DISC_POINTS)
    ])
    return ties.minkowski_sum(disc).merged()


def worst_tie_distance(active, ties, within_reach, dbu):
    # Bisect for the smallest growth of the ties that covers every N+ area,
    # within the rule's reach where it holds
    if within_reach:
        low, high = 0.0, TIE_REACH
    else:
        box = active.bbox() + ties.bbox()
        low, high = TIE_REACH, math.hypot(box.width(), box.height()) * dbu
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        if (active - grow(ties, middle, dbu)).is_empty():
            high = middle
        else:
            low = middle
    return high


def latch_up(layout, tops):
    dbu = layout.dbu
    activ = region(layout, tops, ACTIV)
    psd = region(layout, tops, PSD)
    nwell = region(layout, tops, NWELL)
    implant_block = region(layout, tops, NSD_BLOCK)

    # Find N+ active and substrate ties outside the n-wells
    active = activ - psd - implant_block - nwell
    ties = (activ & psd) - nwell
    if active.is_empty():
        return None, 0
    if ties.is_empty():
        return math.inf, active.count()

    # Grow the ties by the rule's reach once, for the count and the bracket
    far = active - grow(ties, TIE_REACH, dbu)
    worst = worst_tie_distance(active, ties, far.is_empty(), dbu)
    return worst, active.interacting(far).count()


def spacing(layout, tops, layers, space, width, run):
    dbu = layout.dbu
    total = 0
    for name in layers:
        metal = region(layout, tops, METALS[name])
        if metal.is_empty():
            continue

        # Keep the parts wider than the rule's width, then check the space
        # beside them over a run longer than the rule's run
        # Leave shielding off, because with it KLayout 0.30 reported no gap at
        # all between two lines that were both wide.
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        pairs = metal.separation_check(
            wide, round(space / dbu), False, db.Metrics.Projection, None,
            round(run / dbu) + 1, None, False)

        # Count each gap once, although it is found from both of its sides
        total += pairs.polygons().merged().count()
    return total


def check(path):
    print(f"layout_rules: reading {path}", flush=True)
    layout, tops = read(path)

    present = [layer for layer in EXPECTED
               if not region(layout, tops, layer).is_empty()]
    if not present:
        raise LayoutError(f"{path} has none of the layers it is checked on")

    failures = 0
    worst, count = latch_up(layout, tops)
    if worst is None:
        print("  LU.b    no N+ active outside an n-well, 0 violations")
    elif math.isinf(worst):
        print(f"  LU.b    no substrate tie, {count} violations")
    else:
        print(f"  LU.b    worst distance {worst:.2f} um (limit {TIE_REACH:g} um), "
              f"{count} violations")
    failures += count

    for name, layers, space, width, run in SPACING_RULES:
        count = spacing(layout, tops, layers, space, width, run)
        print(f"  {name:7} space {space:g} um beside width above {width:g} um, "
              f"run above {run:g} um: {count} violations", flush=True)
        failures += count
    return failures


def main(paths):
    if not paths:
        print("usage: layout_rules.py FILE.gds ...", file=sys.stderr)
        return 2

    status = 0
    for path in paths:
        try:
            failures = check(path)
        except LayoutError as error:
            print(f"layout_rules: {error}", flush=True)
            print(f"layout_rules: {path} FAILED, not checked", flush=True)
            status = 2
            continue
        if failures:
            print(f"layout_rules: {path} FAILED, {failures} violations", flush=True)
            status = max(status, 1)
        else:
            print(f"layout_rules: {path} passes", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
