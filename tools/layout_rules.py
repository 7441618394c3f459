# REBOS layout rules of the project's own
# Usage: $PYTHON_EXE tools/layout_rules.py CELL.gds [...]
# LU.b: every part of an N+ area outside an NWell within 20 um of a contacted substrate tie; the
# npn13G2's own uncontacted ring is no tie. Wide-metal spacing over a parallel run (see RULES).
# Prints each violation and a count per rule; exits 1 on any violation or an unreadable or empty layout.
import math
import sys

import klayout.db as db

ACTIV, ACTIV_MASK, NSD, PSD, CONT, NWELL, GATPOLY, TRANS = (1, 0), (1, 20), (7, 0), (14, 0), (6, 0), (31, 0), (5, 0), (26, 0)
LU_DIST = 20.0

# name, layer, width above which a line is wide, run above which the spacing holds, spacing
RULES = [("M1.wide", (8, 0), 0.30, 1.0, 0.22)]
RULES += [("M%d.wide" % m, layer, 0.39, 1.0, 0.24) for m, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))]
RULES += [("M%d.wide10" % m, layer, 10.0, 10.0, 0.6)
          for m, layer in ((1, (8, 0)), (2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))]
RULES += [("TM2.wide", (134, 0), 5.0, 50.0, 5.0)]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    reg = db.Region(cell.begin_shapes_rec(index))
    reg.merge()
    return reg


def disc(radius, dbu, points=64):
    r = radius / dbu
    return db.Polygon([db.Point(round(r * math.cos(2 * math.pi * k / points)),
                                round(r * math.sin(2 * math.pi * k / points))) for k in range(points)])


def latchup(layout, cell):
    """N+ parts farther than LU_DIST from every contacted ptap."""
    get = lambda layer: region(layout, cell, layer)  # noqa: E731
    activ, psd, nwell, trans = get(ACTIV), get(PSD), get(NWELL), get(TRANS)
    npn = ((activ + get(ACTIV_MASK)) & trans)                # emitter and collector N+ of npn13G2
    ndiff = ((activ - psd) + (activ & get(NSD))) - get(GATPOLY) - trans
    nplus = ((ndiff + npn) - nwell).merged()
    pdiff = ((activ & psd) - nwell - trans).merged()
    ties = pdiff.interacting(get(CONT))
    if ties.is_empty():
        reach = db.Region()
    else:
        reach = ties.minkowski_sum(disc(LU_DIST, layout.dbu)).merged()
    return [("LU.b", p) for p in (nplus - reach).each()]


def wide_spacing(layout, cell, name, layer, width, run, space):
    metal = region(layout, cell, layer)
    if metal.is_empty():
        return []
    half = int(round(width / 2 / layout.dbu)) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    pairs = metal.space_check(int(round(space / layout.dbu)), False, db.Region.Projection, None,
                              int(round(run / layout.dbu)) + 1, None)
    found = []
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            probe = db.Region(db.Box(edge.bbox()).enlarged(1, 1))
            if not (probe & wide).is_empty():
                found.append((name, pair))
                break
    return found


def check(path):
    """Violations of one GDS, as (rule, shape); raises on a file that can't be read or holds nothing."""
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].dbbox().empty():
        raise ValueError("no single top cell with shapes")
    cell = tops[0]
    found = latchup(layout, cell)
    for rule in RULES:
        found += wide_spacing(layout, cell, *rule)
    return layout, found


def main(paths):
    if not paths:
        print("usage: layout_rules.py CELL.gds [...]")
        return 2
    status = 0
    for path in paths:
        try:
            layout, found = check(path)
        except Exception as err:  # noqa: BLE001  a file that can't be read fails
            print("%s: cannot be checked: %s" % (path, err))
            status = 1
            continue
        counts = {}
        for rule, shape in found:
            counts[rule] = counts.get(rule, 0) + 1
            where = shape.bbox().to_dtype(layout.dbu)
            print("%s: %s at %s" % (path, rule, where))
        names = ["LU.b"] + [r[0] for r in RULES]
        print("%s: %s" % (path, ", ".join("%s %d" % (n, counts.get(n, 0)) for n in names)))
        if found:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
