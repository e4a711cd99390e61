# ==============================================================================
#  draw.py    Shape collection, contact stacks and cell output
# ==============================================================================

import math
import os

import gdstk

from . import tech
from .tech import rule


class Shapes:
    """Rectangles by layer, in um, with labels; flat, so cells stay flat."""

    def __init__(self):
        self.rects = []
        self.labels = []

    def rect(self, layer, x0, y0, x1, y1):
        if layer not in tech.LAYERS:
            raise ValueError(f"unknown layer {layer!r}")
        x0, x1 = sorted((tech.snap(x0), tech.snap(x1)))
        y0, y1 = sorted((tech.snap(y0), tech.snap(y1)))
        if x1 - x0 < tech.GRID / 2 or y1 - y0 < tech.GRID / 2:
            raise ValueError(f"empty {layer} rectangle at ({x0}, {y0})")
        self.rects.append((layer, x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def label(self, text, layer, x, y):
        self.labels.append((text, layer, tech.snap(x), tech.snap(y)))

    def extend(self, other):
        self.rects.extend(other.rects)
        self.labels.extend(other.labels)

    def moved(self, dx=0.0, dy=0.0, mirror_y=False, mirror_x=False):
        sy = -1 if mirror_y else 1
        sx = -1 if mirror_x else 1
        out = Shapes()
        for layer, x0, y0, x1, y1 in self.rects:
            nx0, nx1 = sorted((sx * x0 + dx, sx * x1 + dx))
            ny0, ny1 = sorted((sy * y0 + dy, sy * y1 + dy))
            out.rects.append((layer, tech.snap(nx0), tech.snap(ny0),
                              tech.snap(nx1), tech.snap(ny1)))
        for text, layer, x, y in self.labels:
            out.labels.append((text, layer, sx * x + dx, sy * y + dy))
        return out

    def bbox(self, layers=None):
        boxes = [r[1:] for r in self.rects if layers is None or r[0] in layers]
        if not boxes:
            return None
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))


# ------------------------------------------------------------------------------
#  Contact arrays
# ------------------------------------------------------------------------------

def cut_positions(lo, hi, size, space):
    """Centres of as many cuts of `size` as fit in [lo, hi], centred."""
    count = int(math.floor((hi - lo - size) / (size + space) + 1e-6)) + 1
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    start = tech.snap_down(lo + (hi - lo - span) / 2)
    return [start + size / 2 + k * (size + space) for k in range(count)]


def cuts(shapes, layer, x0, y0, x1, y1, size, space):
    """Fill a box with square cuts; the box is the cut area, not the metal."""
    placed = 0
    for cx in cut_positions(x0, x1, size, space):
        for cy in cut_positions(y0, y1, size, space):
            shapes.rect(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
            placed += 1
    return placed


def via1_pad(shapes, cx, cy):
    """met1 to met2 via with both pads, long side along x."""
    half = rule("via.1a") / 2
    shapes.rect("via", cx - half, cy - half, cx + half, cy + half)
    ex, ey = half + rule("via1.5a"), half + rule("via.4a")
    shapes.rect("met1", cx - ex, cy - ey, cx + ex, cy + ey)
    ex, ey = half + rule("m2.5"), half + rule("m2.4")
    shapes.rect("met2", cx - ex, cy - ey, cx + ex, cy + ey)


def via2_landing(shapes, cx, cy):
    """The met2 that a via2 from above needs, long side along x."""
    half = rule("via2.1a") / 2
    ex, ey = half + rule("via2.5"), half + rule("via2.4")
    shapes.rect("met2", cx - ex, cy - ey, cx + ex, cy + ey)


def via2_pad(shapes, cx, cy):
    """met2 to met3 via with both pads."""
    half = rule("via2.1a") / 2
    shapes.rect("via2", cx - half, cy - half, cx + half, cy + half)
    via2_landing(shapes, cx, cy)
    e = max(half + rule("m3.4"), rule("m3.1") / 2)
    shapes.rect("met3", cx - e, cy - e, cx + e, cy + e)


def mcon_pad(shapes, cx, cy):
    """li to met1 contact; li is assumed present underneath."""
    half = rule("ct.1") / 2
    shapes.rect("mcon", cx - half, cy - half, cx + half, cy + half)
    ex, ey = half + rule("m1.5"), half + rule("m1.4")
    shapes.rect("met1", cx - ex, cy - ey, cx + ex, cy + ey)


# ------------------------------------------------------------------------------
#  Output
# ------------------------------------------------------------------------------

def to_cell(name, shapes):
    cell = gdstk.Cell(name)
    for layer, x0, y0, x1, y1 in shapes.rects:
        gl, gd = tech.LAYERS[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=gl, datatype=gd))
    for text, layer, x, y in shapes.labels:
        gl, gd = tech.LABELS[layer]
        cell.add(gdstk.Label(text, (x, y), layer=gl, texttype=gd))
    return cell


def write_gds(path, cell):
    """A cell and every cell it references."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    library.write_gds(path)
