#!/usr/bin/env python3
#==============================================================================
# rules.py   latch-up tie distance and wide-metal spacing, measured
#==============================================================================
# python3 layout/rules.py build/layout/cavrix_array.gds [TOPCELL]
import math
import os
import sys

import klayout.db as db

#------------------------------------------------------------------------------
# Layers (GDS layer, datatype) and rules (um)
#------------------------------------------------------------------------------
ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
LU_B_UM = 20.0              # N+ Activ outside NWell to a substrate tie
CIRCLE_POINTS = 256         # inscribed: distances read short by under 2 nm

# (name, layer, wider than, run above, space), from the kit's rule table
WIDE_SPACING = [
    ("M1.e", "Metal1", (8, 0), 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.60),
] + [
    (f"M{n}.{r}", f"Metal{n}", layer, wide, run, space)
    for n, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))
    for r, wide, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.60))
] + [
    ("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    """A layout that cannot be measured."""


#------------------------------------------------------------------------------
# Reading
#------------------------------------------------------------------------------
def load(path, top=None):
    """(layout, top cell) of a GDS; raises LayoutError if it cannot be read or holds nothing."""
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    if os.path.getsize(path) == 0:
        raise LayoutError(f"{path}: empty file")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as e:                      # KLayout raises RuntimeError on a bad stream
        raise LayoutError(f"{path}: cannot be read ({e})") from e
    if top:
        cell = layout.cell(top)
        if cell is None:
            raise LayoutError(f"{path}: no cell {top}")
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise LayoutError(f"{path}: {len(tops)} top cells, name one")
        cell = layout.cell(tops[0])
    if cell.bbox().empty():
        raise LayoutError(f"{path}: cell {cell.name} draws nothing")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


#------------------------------------------------------------------------------
# LU.b: every part of N+ Activ outside NWell within 20 um of a substrate tie
#------------------------------------------------------------------------------
def circle(radius_dbu):
    pts = [db.Point(round(radius_dbu * math.cos(2 * math.pi * i / CIRCLE_POINTS)),
                    round(radius_dbu * math.sin(2 * math.pi * i / CIRCLE_POINTS)))
           for i in range(CIRCLE_POINTS)]
    return db.Polygon(pts)


def nplus_and_ties(layout, cell):
    """N+ Activ in the substrate, and the substrate ties (contacted P+ Activ outside NWell)."""
    activ, psd = region(layout, cell, ACTIV), region(layout, cell, PSD)
    nwell, cont = region(layout, cell, NWELL), region(layout, cell, CONT)
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    return nplus, ties


def uncovered(nplus, ties, radius_dbu):
    """The part of N+ farther than radius from every tie."""
    reach = ties.minkowski_sum(circle(radius_dbu)) if radius_dbu > 0 else ties
    return nplus - reach.merged()


def latchup(layout, cell):
    """(violations, N+ area um2, tie count, farthest N+ from a tie in um)."""
    nplus, ties = nplus_and_ties(layout, cell)
    um = 1.0 / layout.dbu
    if nplus.is_empty():
        return db.Region(), 0.0, ties.count(), 0.0
    if ties.is_empty():
        return nplus, nplus.area() / um**2, 0, math.inf
    limit = round(LU_B_UM * um)
    bad = uncovered(nplus, ties, limit)
    if not bad.is_empty():
        return bad, nplus.area() / um**2, ties.count(), math.inf
    lo, hi = 0, limit                           # farthest distance, to 10 nm
    while hi - lo > round(0.01 * um):
        mid = (lo + hi) // 2
        if uncovered(nplus, ties, mid).is_empty():
            hi = mid
        else:
            lo = mid
    return bad, nplus.area() / um**2, ties.count(), hi / um


#------------------------------------------------------------------------------
# Wide-metal spacing: space beside lines wider than a width, over a run
#------------------------------------------------------------------------------
def wider_than(metal, width_dbu):
    """The parts of metal wider than width (an opening by just over half of it)."""
    h = width_dbu // 2 + 1
    return metal.sized(-h).sized(h) & metal


def on_region(edge, area):
    """True where the metal just inside this edge (polygon interior on its right) belongs to area."""
    d = edge.d()
    length = math.hypot(d.x, d.y)
    mx, my = (edge.p1.x + edge.p2.x) / 2, (edge.p1.y + edge.p2.y) / 2
    px, py = round(mx + 2 * d.y / length), round(my - 2 * d.x / length)
    return not area.interacting(db.Region(db.Box(px - 1, py - 1, px + 1, py + 1))).is_empty()


def wide_spacing(layout, cell, layer, wide_um, run_um, space_um):
    """Edge pairs closer than space, projected over more than run, with one edge on a wide line."""
    um = 1.0 / layout.dbu
    metal = region(layout, cell, layer)
    wide = wider_than(metal, round(wide_um * um))
    if wide.is_empty():
        return []
    pairs = metal.space_check(round(space_um * um), False, db.Metrics.Projection, None,
                              round(run_um * um) + 1, None)
    return [p for p in pairs.each() if on_region(p.first, wide) or on_region(p.second, wide)]


#------------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------------
def where(box, dbu):
    c = box.center()
    return f"({c.x * dbu:.2f}, {c.y * dbu:.2f})"


def check(path, top=None):
    """Prints each rule's finding; returns the number of violations."""
    layout, cell = load(path, top)
    dbu = layout.dbu
    bad, area, ties, farthest = latchup(layout, cell)
    count = bad.count()
    if count:
        first = ", ".join(where(p.bbox(), dbu) for p in list(bad.each())[:3])
        print(f"LU.b    FAIL  {count} N+ parts beyond {LU_B_UM:g} um of a substrate tie, at {first}")
    else:
        print(f"LU.b    pass  {area:.1f} um2 of N+, {ties} ties, farthest {farthest:.2f} um "
              f"(limit {LU_B_UM:g})")
    violations = count
    for name, metal, layer, wide, run, space in WIDE_SPACING:
        pairs = wide_spacing(layout, cell, layer, wide, run, space)
        if pairs:
            first = ", ".join(where(p.bbox(), dbu) for p in pairs[:3])
            print(f"{name:<7} FAIL  {len(pairs)} spaces under {space:g} um beside {metal} wider than "
                  f"{wide:g} um, at {first}")
        else:
            print(f"{name:<7} pass  no {metal} space under {space:g} um beside lines wider than {wide:g} um "
                  f"over more than {run:g} um")
        violations += len(pairs)
    return violations


def main(argv):
    if len(argv) not in (1, 2):
        sys.exit("usage: rules.py GDS [TOPCELL]")
    try:
        violations = check(*argv)
    except LayoutError as e:
        print(f"rules.py: {e}", file=sys.stderr)
        return 2
    if violations:
        print(f"rules.py: {violations} violations in {argv[0]}")
        return 1
    print(f"rules.py: {argv[0]} clean")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
