"""Latch-up and wide-metal spacing"""

import argparse
import math
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
CONT = (6, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

TIE_REACH_UM = 20.0
CIRCLE_POINTS = 64

# layer, wider than (um), run above (um), space (um)
WIDE_RULES = [
    ("Metal1", (8, 0), 0.30, 1.0, 0.22),
    ("Metal1", (8, 0), 10.0, 10.0, 0.60),
    ("Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("Metal2", (10, 0), 10.0, 10.0, 0.60),
    ("Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("Metal3", (30, 0), 10.0, 10.0, 0.60),
    ("Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("Metal4", (50, 0), 10.0, 10.0, 0.60),
    ("Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("Metal5", (67, 0), 10.0, 10.0, 0.60),
    ("TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleError(f"cannot read {path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def disk(layout, radius_um):
    """A polygon inside a circle of the radius, so distances are never overstated."""
    radius = radius_um / layout.dbu
    points = [
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ]
    return db.Polygon(points)


def latchup(layout, top):
    """N+ areas outside a well with any part farther than 20 um from a contacted substrate tie."""
    activ = region(layout, top, ACTIV)
    well = region(layout, top, NWELL) + region(layout, top, PWELL_BLOCK)
    nplus = (activ - region(layout, top, PSD) - region(layout, top, NSD_BLOCK) - well).merged()
    ties = (activ & region(layout, top, PSD)) - well
    ties = ties.interacting(region(layout, top, CONT))
    reach = ties.minkowski_sum(disk(layout, TIE_REACH_UM)).merged() if not ties.is_empty() else db.Region()
    far = nplus - reach
    return nplus.interacting(far).count()


def wide_space(layout, top):
    """Edge pairs closer than the space beside a wide line over a long parallel run."""
    total = 0
    for name, pair, width, run, space in WIDE_RULES:
        metal = region(layout, top, pair)
        if metal.is_empty():
            continue
        half = int(round(width / 2 / layout.dbu))
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        errors = metal.separation_check(
            wide, int(round(space / layout.dbu)), False, db.Metrics.Projection, None,
            int(round(run / layout.dbu)) + 1, None)
        total += errors.count()
        if errors.count():
            print(f"{name}: {errors.count()} places under {space} um beside lines wider than {width} um", flush=True)
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    latch, wide = 0, 0
    try:
        for path in args.gds:
            layout, top = load(path)
            found = latchup(layout, top), wide_space(layout, top)
            print(f"{path}: {found[0]} latch-up, {found[1]} wide-space violations", flush=True)
            latch += found[0]
            wide += found[1]
    except RuleError as error:
        print(f"rules failed: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"latchup_violations = {latch}", flush=True)
    print(f"wide_space_violations = {wide}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
