#!/usr/bin/env python3
"""LU.b and the wide-line spacing rules of the specification, measured on a GDS file.

Exits 1 on any violation and 2 on a file that can't be read or holds no drawing.
"""

import math
import sys

import klayout.db as db

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
METAL1 = (8, 0)
METALS = {"Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}
TOPMETAL2 = (134, 0)

TIE_REACH = 20.0
# polygon inside the circle, so a point it reaches is truly within reach
CIRCLE_POINTS = 64

# (name, layer, wider than, run above, least space), in um; a run of None is any overlap
SPACING = [("M1 wide", METAL1, 0.3, None, 0.22)]
for metal, layer in METALS.items():
    SPACING.append((f"{metal} wide", layer, 0.39, 1.0, 0.24))
    SPACING.append((f"{metal} 10 um", layer, 10.0, 10.0, 0.6))
SPACING.append(("TopMetal2 wide", TOPMETAL2, 5.0, 50.0, 5.0))


class LayoutError(Exception):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise LayoutError(f"{path}: not a readable layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    flat = db.Region(top.begin_shapes_rec(index))
    flat.merge()
    return flat


def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def latch_up(layout, top):
    """Parts of N+ active outside an NWell farther than 20 um from a contacted substrate tie."""
    activ, psd, nwell = (region(layout, top, layer) for layer in (ACTIV, PSD, NWELL))
    contacts = region(layout, top, CONT)
    nplus = activ - psd - nwell
    ties = ((activ & psd) - nwell).interacting(contacts)
    if nplus.is_empty():
        return []
    if ties.is_empty():
        return [polygon.bbox() for polygon in nplus.each()]
    reach = db.Region()
    for tie in ties.each():
        reach.insert(db.Region(tie).minkowski_sum(circle(TIE_REACH / layout.dbu)))
    reach.merge()
    return [polygon.bbox() for polygon in (nplus - reach).each()]


def wide_spacing(layout, top, layer, wider, run, space):
    """Edge pairs closer than space between a line wider than wider and any other metal."""
    metal = region(layout, top, layer)
    half = round(wider / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    limit = None if run is None else round(run / layout.dbu) + 1
    # Unshielded, because a wide line's own copy in the metal would shield it from its
    # neighbour. Two wide lines then give each pair twice, once from either side.
    pairs = metal.separation_check(wide, round(space / layout.dbu), False, db.Metrics.Projection,
                                   None, limit, None, False)
    boxes = {}
    for pair in pairs.each():
        box = pair.bbox()
        boxes[(box.left, box.bottom, box.right, box.top)] = box
    return list(boxes.values())


def check(path):
    layout, top = load(path)
    if all(top.bbox_per_layer(index).empty() for index in layout.layer_indexes()):
        raise LayoutError(f"{path}: cell {top.name} holds no shapes")
    results = [("LU.b", latch_up(layout, top))]
    for name, layer, wider, run, space in SPACING:
        results.append((name, wide_spacing(layout, top, layer, wider, run, space)))
    return layout.dbu, results


def main(argv):
    if len(argv) != 2:
        print("usage: rules.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        dbu, results = check(argv[1])
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    failed = 0
    for name, boxes in results:
        print(f"{name.replace(' ', '_').replace('.', '_').lower()}_violations = {len(boxes)}")
        for box in boxes[:5]:
            centre = box.center()
            print(f"  at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um")
        failed += len(boxes)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
