#!/usr/bin/env python3
# =============================================================================
# layout_rules.py    LU.b and wide-metal spacing on a GDS
# =============================================================================
"""layout_rules.py GDS [--cell NAME]

Exit status 0 when every rule is met, 1 on a violation, 2 when the GDS can't
be read or holds no such cell.
"""
import argparse
import sys
from pathlib import Path

import gdstk

# ---------------------------------------------------------------- layers
ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
         "Metal5": (67, 0), "TopMetal2": (134, 0)}

# ---------------------------------------------------------------- rules
TIE_REACH = 20.0
# name, metals, line wider than, facing run above, least space (um)
SPACING = [
    ("M1.e", ["Metal1"], 0.30, 1.0, 0.22),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("Mn.f", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.60),
    ("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]
WINDOW = 1.0     # how far past each rule's space the closest neighbour is still measured
EPS = 1e-4


class CannotRun(Exception):
    pass


def read(path, name):
    if not Path(path).is_file():
        raise CannotRun(f"{path}: no such file")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:  # gdstk raises several kinds on a damaged stream
        raise CannotRun(f"{path}: not a readable GDS ({error})") from error
    cells = {cell.name: cell for cell in library.cells}
    if name:
        if name not in cells:
            raise CannotRun(f"{path}: no cell {name}")
        return cells[name]
    tops = library.top_level()
    if len(tops) != 1:
        raise CannotRun(f"{path}: {len(tops)} top cells; name one with --cell")
    return tops[0]


def shapes(cell, layer):
    return gdstk.boolean(cell.get_polygons(layer=layer[0], datatype=layer[1]), [], "or", precision=1e-4)


def box(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return x0, y0, x1, y1


def area(polygons):
    return sum(polygon.area() for polygon in polygons)


# ---------------------------------------------------------------- LU.b
def latch_up(cell):
    """N+ active outside NWell that lies more than 20 um from every substrate tie."""
    activ, psd, nwell = shapes(cell, ACTIV), shapes(cell, PSD), shapes(cell, NWELL)
    nplus = gdstk.boolean(gdstk.boolean(activ, psd, "not"), nwell, "not")
    pplus = gdstk.boolean(gdstk.boolean(activ, psd, "and"), nwell, "not")
    contacts = shapes(cell, CONT)
    ties = [tie for tie in pplus if gdstk.boolean([tie], contacts, "and")]
    reach = gdstk.offset(ties, TIE_REACH, join="round", tolerance=1e-3) if ties else []
    uncovered = [piece for piece in gdstk.boolean(nplus, reach, "not") if piece.area() > 1e-6]
    line = f"LU.b: {len(nplus)} N+ areas ({area(nplus):.1f} um2) outside NWell, {len(ties)} substrate ties"
    if uncovered:
        x0, y0, _, _ = box(uncovered[0])
        print(f"{line}; {area(uncovered):.3f} um2 farther than {TIE_REACH:g} um, first at ({x0:.3f}, {y0:.3f}): violation")
        return False
    print(f"{line}; every part within {TIE_REACH:g} um: met")
    return True


# ---------------------------------------------------------------- wide-metal spacing
def rectangles(polygon, axis):
    """Manhattan polygon cut into rectangles along the axis ('y' gives horizontal slabs)."""
    points = polygon.points
    cuts = sorted({round(float(p[1 if axis == "y" else 0]), 4) for p in points})
    slabs = gdstk.slice(polygon, cuts[1:-1], axis) if len(cuts) > 2 else [[polygon]]
    return [box(piece) for slab in slabs for piece in slab]


def closest(pieces, run):
    """Least facing distance at which the facing pieces add up to more than run.

    pieces are (distance, start, end) along one side of one wide line.
    """
    for distance in sorted({d for d, _, _ in pieces}):
        spans = sorted((start, end) for d, start, end in pieces if d <= distance + EPS)
        start, end = spans[0]
        for s, e in spans[1:]:
            if s > end + EPS:
                if end - start > run + EPS:
                    return distance
                start, end = s, e
            else:
                end = max(end, e)
        if end - start > run + EPS:
            return distance
    return None


def spacing(cell, name, metals, wider, run, space):
    worst, where, lines = None, None, 0
    for metal in metals:
        merged = shapes(cell, METAL[metal])
        boxes = [box(polygon) for polygon in merged]
        half = wider / 2 + EPS
        for index, polygon in enumerate(merged):
            wide = gdstk.offset(gdstk.offset([polygon], -half, join="miter"), half, join="miter")
            if not wide:
                continue
            lines += len(wide)
            reach = space + WINDOW
            for axis in ("x", "y"):
                sides = {"low": [], "high": []}
                for part in wide:
                    for x0, y0, x1, y1 in rectangles(part, "y" if axis == "x" else "x"):
                        if axis == "x":
                            zones = {"high": (x1, y0, x1 + reach, y1), "low": (x0 - reach, y0, x0, y1)}
                        else:
                            zones = {"high": (x0, y1, x1, y1 + reach), "low": (x0, y0 - reach, x1, y0)}
                        for side, (zx0, zy0, zx1, zy1) in zones.items():
                            near = [merged[j] for j, (bx0, by0, bx1, by1) in enumerate(boxes)
                                    if j != index and bx0 < zx1 and bx1 > zx0 and by0 < zy1 and by1 > zy0]
                            if not near:
                                continue
                            zone = gdstk.rectangle((zx0, zy0), (zx1, zy1))
                            for piece in gdstk.boolean([zone], near, "and", precision=1e-4):
                                px0, py0, px1, py1 = box(piece)
                                if axis == "x":
                                    gap = px0 - x1 if side == "high" else x0 - px1
                                    sides[side].append((gap, py0, py1))
                                else:
                                    gap = py0 - y1 if side == "high" else y0 - py1
                                    sides[side].append((gap, px0, px1))
                for side, pieces in sides.items():
                    found = closest(pieces, run) if pieces else None
                    if found is not None and (worst is None or found < worst - EPS):
                        worst, where = found, (metal, box(polygon))
    line = f"{name}: {lines} {'/'.join(metals)} lines wider than {wider:g} um"
    if worst is None:
        print(f"{line}; no neighbour within {space + WINDOW:g} um over a run above {run:g} um: met")
        return True
    metal, (x0, y0, _, _) = where
    verdict = "met" if worst >= space - EPS else "violation"
    print(f"{line}; closest over a run above {run:g} um: {worst:.3f} um on {metal} near ({x0:.3f}, {y0:.3f}), "
          f"least {space:g} um: {verdict}")
    return verdict == "met"


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="")
    args = parser.parse_args(argv)
    try:
        cell = read(args.gds, args.cell)
    except CannotRun as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2
    if not cell.get_polygons():
        print(f"layout_rules: {args.gds}: cell {cell.name} is empty", file=sys.stderr)
        return 2
    print(f"layout_rules: {args.gds}, cell {cell.name}")
    results = [latch_up(cell)] + [spacing(cell, *rule) for rule in SPACING]
    failed = results.count(False)
    print(f"layout_rules: {len(results) - failed} rules met, {failed} violated")
    return 0 if not failed else 1


if __name__ == "__main__":
    sys.exit(main())
