# ==============================================================================
#  rings.py    Guard-ring layouts for the ring check, good and broken
# ==============================================================================

from glelayout.primitives import guard_ring, tech
from glelayout.primitives.draw import Shapes

WIDTH = 4.0
HEIGHT = 4.0


def lone(kind="ptap", width=WIDTH, height=HEIGHT):
    """A ring around an empty box, its met1 labelled `ring`; no signed-off cell."""
    shapes, outer = guard_ring.draw_ring(kind, (0.0, 0.0, width, height))
    shapes.label("ring", "met1", outer[0] + guard_ring.TAP_WIDTH / 2, height / 2)
    return shapes


def clean():
    return lone()


def without(shapes, keep):
    out = Shapes()
    out.rects = [r for r in shapes.rects if keep(r)]
    out.labels = list(shapes.labels)
    return out


def gap(layer, width):
    """The ring's right side cut across by a slot `width` um wide at mid height."""
    shapes = clean()
    out = Shapes()
    out.labels = list(shapes.labels)
    y = HEIGHT / 2
    for rect in shapes.rects:
        name, x0, y0, x1, y1 = rect
        right_side = name == layer and x0 >= WIDTH - 1e-9 and y0 <= y <= y1
        if right_side:
            out.rects.append((name, x0, y0, x1, tech.snap(y)))
            out.rects.append((name, x0, tech.snap(y + width), x1, y1))
        else:
            out.rects.append(rect)
    return out


def no_cuts_on_left(cut):
    return without(clean(), lambda r: not (r[0] == cut and r[3] <= 0))


def no_label():
    shapes = clean()
    shapes.labels = []
    return shapes


def label_off_ring():
    shapes = clean()
    shapes.labels = [("ring", "met1", WIDTH / 2, HEIGHT / 2)]
    return shapes


def two_taps():
    shapes = clean()
    shapes.rect("tap", 1.0, 1.0, 1.5, 1.5)
    return shapes


def corners_cut():
    """Each corner square of the ring cut out of tap, li and met1, leaving
    four straight pieces."""
    shapes = clean()
    t = guard_ring.TAP_WIDTH
    for x, y in ((-t, -t), (WIDTH, -t), (-t, HEIGHT), (WIDTH, HEIGHT)):
        window = (x, y, x + t, y + t)
        kept = []
        for rect in shapes.rects:
            name, x0, y0, x1, y1 = rect
            inside = name in ("tap", "li", "met1") and x0 < x + t and x1 > x and y0 < y + t and y1 > y
            kept += split(rect, window) if inside else [rect]
        shapes.rects = kept
    return shapes


def split(rect, window):
    name, x0, y0, x1, y1 = rect
    wx0, wy0, wx1, wy1 = window
    low, high = max(y0, wy0), min(y1, wy1)
    pieces = [(x0, y0, x1, wy0), (x0, wy1, x1, y1), (x0, low, wx0, high), (wx1, low, x1, high)]
    return [(name, *p) for p in pieces if p[2] > p[0] + 1e-9 and p[3] > p[1] + 1e-9]


CASES = {
    "clean":           (clean, True),
    "tap_gap_5nm":     (lambda: gap("tap", 0.005), False),
    "li_gap_5nm":      (lambda: gap("li", 0.005), False),
    "met1_gap_5nm":    (lambda: gap("met1", 0.005), False),
    "no_licon_left":   (lambda: no_cuts_on_left("licon"), False),
    "no_mcon_left":    (lambda: no_cuts_on_left("mcon"), False),
    "no_label":        (no_label, False),
    "label_off_ring":  (label_off_ring, False),
    "second_tap":      (two_taps, False),
    "corners_cut":     (corners_cut, False),
}
