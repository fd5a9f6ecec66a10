#!/usr/bin/env python3
"""IHP SG13G2 latch-up and wide-metal spacing rules, measured on a GDS."""

import argparse
import math
import sys

import klayout.db as kdb

# IHP SG13G2 layers (libs.tech/klayout/tech/drc/rule_decks/layers_def.drc)
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Latch-up: N+ outside an N-well within this distance of a substrate tie (um)
LU_B_DISTANCE = 20.0

# Wide-metal spacing: (rule, layers, line wider than, parallel run above, least space), um
WIDE_RULES = [
    ("M1.wide", ["Metal1"], 0.30, 1.0, 0.22),
    ("Mx.wide", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("Mx.wide10", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.60),
    ("TM2.wide", ["TopMetal2"], 5.0, 50.0, 5.0),
]

CIRCLE_POINTS = 64


def load(path, cell_name=None):
    layout = kdb.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise SystemExit(f"rules_check: cannot read {path}: {error}")
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise SystemExit(f"rules_check: no cell {cell_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(c.name for c in tops) or "none"
            raise SystemExit(f"rules_check: {path} has top cells {names}; name one with --cell")
        cell = tops[0]
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def circle(radius_dbu):
    # Inscribed polygon, so that whatever it covers is within the radius
    points = [kdb.Point(round(radius_dbu * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                        round(radius_dbu * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return kdb.Polygon(points)


def lu_b(layout, cell):
    """Parts of N+ active outside the N-well further than 20 um from a substrate tie."""
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    cont = region(layout, cell, CONT)

    # Split active into N+ (no pSD) and contacted P+ ties, both outside the well
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)

    # Grow the ties by the distance and keep what N+ is left outside
    reach = kdb.Region()
    disc = circle(LU_B_DISTANCE / dbu)
    for polygon in ties.each():
        reach.insert(polygon.minkowski_sum(disc, False))
    far = (nplus - reach.merged()).merged()
    return [p.bbox().transformed(kdb.CplxTrans(dbu)) for p in far.each()]


def inside(metal, point):
    probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    return (probe - metal).is_empty()


def wide_side(metal, edge, width_dbu):
    """True when the metal behind this edge is wider than width_dbu all along it."""
    dx, dy = edge.dx(), edge.dy()
    length = math.hypot(dx, dy)
    if length == 0:
        return False
    nx, ny = -dy / length, dx / length
    middle = kdb.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
    if not inside(metal, kdb.Point(round(middle.x + 2 * nx), round(middle.y + 2 * ny))):
        nx, ny = -nx, -ny
    # Sweep the edge inward by the width plus one grid step; all of it must be metal
    depth = width_dbu + 1
    body = kdb.Polygon([edge.p1, edge.p2,
                        kdb.Point(round(edge.p2.x + depth * nx), round(edge.p2.y + depth * ny)),
                        kdb.Point(round(edge.p1.x + depth * nx), round(edge.p1.y + depth * ny))])
    return (kdb.Region(body) - metal).is_empty()


def wide_spacing(layout, cell, layer, width, run, space):
    """Spaces under `space` beside a line wider than `width` over a run above `run`."""
    dbu = layout.dbu
    metal = region(layout, cell, METALS[layer])
    if metal.is_empty():
        return []
    pairs = metal.space_check(round(space / dbu), False, kdb.Metrics.Projection, None,
                              round(run / dbu) + 1, None)
    width_dbu = round(width / dbu)
    found = []
    for pair in pairs.each():
        if wide_side(metal, pair.first, width_dbu) or wide_side(metal, pair.second, width_dbu):
            found.append(pair.bbox().transformed(kdb.CplxTrans(dbu)))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    parser.add_argument("--show", type=int, default=3, help="places listed per rule")
    args = parser.parse_args(argv)

    layout, cell = load(args.gds, args.cell)
    print(f"rules_check: {args.gds}, cell {cell.name}")

    results = []
    print(f"rules_check: LU.b (N+ within {LU_B_DISTANCE:g} um of a substrate tie) ...")
    results.append(("LU.b", lu_b(layout, cell)))
    for rule, layers, width, run, space in WIDE_RULES:
        print(f"rules_check: {rule} (space {space:g} um beside wider than {width:g} um, "
              f"run above {run:g} um) ...")
        found = []
        for layer in layers:
            found += [(layer, box) for box in wide_spacing(layout, cell, layer, width, run, space)]
        results.append((rule, found))

    total = 0
    for rule, found in results:
        total += len(found)
        print(f"{rule}: {len(found)} violations")
        for item in found[: args.show]:
            print(f"    at {item}")
    print(f"rules_check: {total} violations in all")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
