#!/usr/bin/env python3
"""Latch-up and wide-metal spacing rules of the IHP SG13G2 layout rules, measured on a GDS."""

import argparse
import math
import sys

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}
IND = (27, 0)

# RULES
# name, layer, spacing, width the wider line passes, parallel run the pair passes (um)
SPACING_RULES = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
] + [
    (f"M{n}.e", f"Metal{n}", 0.24, 0.39, 1.0) for n in range(2, 6)
] + [
    (f"M{n}.f", f"Metal{n}", 0.6, 10.0, 10.0) for n in range(2, 6)
] + [
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]
LATCHUP_DISTANCE = 20.0
CIRCLE_POINTS = 64


class RuleError(Exception):
    pass


def load(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from error
    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleError(f"no cell {cell_name} in {path}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    found = db.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


def disc(layout, radius_um):
    # Inscribed polygon, so the grown tie area is a little smaller than the true circle and a
    # distance just over the limit is never passed.
    radius = radius_um / layout.dbu
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS))) for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def latchup(layout, cell):
    activ = region(layout, cell, ACTIV)
    nwell = region(layout, cell, NWELL)
    chip = db.Region(cell.bbox())
    pwell = chip - region(layout, cell, PWELL_BLOCK) - nwell
    n_active = (activ - (region(layout, cell, PSD) + region(layout, cell, NSD_BLOCK))) & pwell
    ties = activ & region(layout, cell, PSD) & pwell
    reach = ties.minkowski_sum(disc(layout, LATCHUP_DISTANCE)) if not ties.is_empty() else db.Region()
    far = n_active - reach
    return [("LU.b", box) for box in far.each()], n_active.count(), ties.count()


def wide_spacing(layout, cell, rule):
    name, layer, spacing, width, run = rule
    metal = region(layout, cell, METALS[layer])
    if layer == "TopMetal2":
        metal = metal - region(layout, cell, IND)
    step = layout.dbu
    half = round(width / 2 / step) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    pairs = metal.separation_check(wide, round(spacing / step), False, db.Region.Euclidian, None,
                                   round(run / step) + 1, None)
    return [(name, pair) for pair in pairs.each()]


def check(path, cell_name):
    layout, cell = load(path, cell_name)
    found, n_count, tie_count = latchup(layout, cell)
    lines = [f"LU.b: {n_count} N+ active areas in p-well, {tie_count} substrate ties, {len(found)} beyond "
             f"{LATCHUP_DISTANCE:g} um"]
    for rule in SPACING_RULES:
        violations = wide_spacing(layout, cell, rule)
        found += violations
        name, layer, spacing, width, run = rule
        lines.append(f"{name}: {layer} {spacing:g} um beside lines wider than {width:g} um over a run above "
                     f"{run:g} um, {len(violations)} violations")
    for name, shape in found:
        box = shape.bbox()
        lines.append(f"  {name} at ({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f}) to "
                     f"({box.right * layout.dbu:.3f}, {box.top * layout.dbu:.3f}) um")
    return found, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        found, lines = check(args.gds, args.cell)
    except RuleError as error:
        print(f"kitrules: {error}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    print(f"kitrules: {len(found)} violations in {args.cell}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
