#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-metal spacing of SG13G2 layouts, measured with klayout.db."""
import argparse
import math
import sys

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
TIE_DISTANCE_UM = 20.0

# name, layer, wider than (um), parallel run above (um), least space (um)
SPACING_RULES = [
    ("M1.e", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", (8, 0), 10.0, 10.0, 0.6),
]
for metal, layer in [(2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))]:
    SPACING_RULES += [
        (f"M{metal}.e", layer, 0.39, 1.0, 0.24),
        (f"M{metal}.f", layer, 10.0, 10.0, 0.6),
    ]
SPACING_RULES.append(("TM2.bR", (134, 0), 5.0, 50.0, 5.0))


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disc(radius):
    """A 64-gon with vertices on the circle, so clearances along the axes are exact."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / 64)), round(radius * math.sin(2 * math.pi * k / 64)))
              for k in range(64)]
    return db.Polygon(points)


def tie_violations(layout, cell):
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    n_active = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    reach = ties.minkowski_sum(disc(TIE_DISTANCE_UM / layout.dbu)) if not ties.is_empty() else db.Region()
    far = n_active - reach
    return [("LU.b", polygon.bbox(), "N+ Activ over 20 um from a substrate tie") for polygon in far.each()]


def spacing_violations(layout, cell):
    found = []
    for name, layer, width, run, space in SPACING_RULES:
        metal = region(layout, cell, layer)
        if metal.is_empty():
            continue
        half = round(width / 2 / layout.dbu)
        wide = metal.sized(-half).sized(half)
        pairs = metal.separation_check(wide, round(space / layout.dbu), min_projection=round(run / layout.dbu) + 1)
        for pair in pairs.each():
            gap = pair.distance() * layout.dbu
            found.append((name, pair.bbox(), f"space {gap:.3f} um, at least {space} um"))
    return found


def check(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if not tops:
        raise ValueError("no top cell")
    found = []
    for cell in tops:
        found += [(cell.name,) + item for item in tie_violations(layout, cell) + spacing_violations(layout, cell)]
    return layout.dbu, found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args()

    failed = False
    for path in args.gds:
        try:
            dbu, found = check(path)
        except Exception as error:
            print(f"{path}: error: cannot read ({error})")
            failed = True
            continue

        counts = {}
        for cell, rule, box, what in found:
            x, y = box.center().x * dbu, box.center().y * dbu
            print(f"{path}: {cell}: {rule} at ({x:.3f}, {y:.3f}): {what}")
            counts[rule] = counts.get(rule, 0) + 1
        rules = ["LU.b"] + [name for name, *_ in SPACING_RULES]
        print(f"{path}: " + ", ".join(f"{rule} {counts.get(rule, 0)}" for rule in rules))
        failed |= bool(found)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
