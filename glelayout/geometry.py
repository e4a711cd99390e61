# ==============================================================================
#  geometry.py    Layout checks read from the GDS itself
# ==============================================================================

import os
import sys

import klayout.db as kdb

from . import tech


class GeometryError(Exception):
    """The check could not run on its input."""


# ------------------------------------------------------------------------------
#  Input
# ------------------------------------------------------------------------------

def load(path, cell_name):
    if not os.path.isfile(path):
        raise GeometryError(f"{path}: no such GDS file")
    if os.path.getsize(path) == 0:
        raise GeometryError(f"{path}: the GDS file is empty")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise GeometryError(f"{path}: the GDS file cannot be read ({str(error).splitlines()[0]})")
    if layout.cells() == 0:
        raise GeometryError(f"{path}: the GDS file holds no cell")
    cell = layout.cell(cell_name)
    if cell is None:
        raise GeometryError(f"{path}: no cell named {cell_name!r}")
    return layout, cell


def region(layout, cell, name):
    number, datatype = tech.LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return kdb.Region()
    result = kdb.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def texts(layout, cell, name):
    number, datatype = tech.LABELS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return []
    found = []
    for item in cell.begin_shapes_rec(index).each():
        shape = item.shape()
        if shape.is_text():
            text = shape.text.transformed(item.trans())
            found.append((text.string, kdb.Point(text.x, text.y)))
    return found


# ------------------------------------------------------------------------------
#  Guard ring
# ------------------------------------------------------------------------------

def closed_rings(layer):
    """Merged polygons of a layer that enclose at least one hole."""
    return [polygon for polygon in layer.each() if polygon.holes() > 0]


def check_ring(path, cell_name, port="ring"):
    """Closed tap, li and met1 rings joined by cuts on all four sides, with
    the port label on the met1 ring. Returns the failures, empty when clean."""
    layout, cell = load(path, cell_name)
    failures = []
    tap = region(layout, cell, "tap")
    rings = closed_rings(tap)
    if len(rings) != 1 or tap.count() != 1:
        return [f"guard ring: tap is not one closed ring ({tap.count()} pieces, {len(rings)} closed)"]
    ring = kdb.Region(rings[0])
    hull = kdb.Region(kdb.Polygon(rings[0].bbox()))

    layers = {}
    for name in ("li", "met1"):
        closed = [p for p in closed_rings(region(layout, cell, name))
                  if not (kdb.Region(p) & ring).is_empty()]
        if not closed:
            failures.append(f"guard ring: {name} over the tap is not a closed ring")
        layers[name] = kdb.Region()
        for polygon in closed:
            layers[name].insert(polygon)

    box = rings[0].bbox()
    inner_box = (hull - ring).bbox()
    sides = {
        "bottom": kdb.Box(box.left, box.bottom, box.right, inner_box.bottom),
        "top":    kdb.Box(box.left, inner_box.top, box.right, box.top),
        "left":   kdb.Box(box.left, box.bottom, inner_box.left, box.top),
        "right":  kdb.Box(inner_box.right, box.bottom, box.right, box.top),
    }
    for cut, lower, upper in (("licon", ring, layers["li"]), ("mcon", layers["li"], layers["met1"])):
        cuts = region(layout, cell, cut) & hull
        joined = cuts.inside(lower).inside(upper)
        for side, area in sides.items():
            if joined.interacting(kdb.Region(area)).is_empty():
                failures.append(f"guard ring: no {cut} joins the ring on its {side} side")

    labels = [pos for text, pos in texts(layout, cell, "met1") if text == port]
    if not labels:
        failures.append(f"guard ring: no met1 label {port!r}")
    elif not any(layers["met1"].interacting(kdb.Region(kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))).count()
                 for p in labels):
        failures.append(f"guard ring: label {port!r} is not on the met1 ring")
    return failures


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3):
        print("usage: python -m glelayout.geometry GDS CELL [PORT]", file=sys.stderr)
        return 2
    try:
        failures = check_ring(*argv)
    except GeometryError as error:
        print(f"FAIL {error}")
        return 1
    for failure in failures:
        print(f"FAIL {failure}")
    if failures:
        return 1
    print(f"PASS guard ring of {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
