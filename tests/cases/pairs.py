# ==============================================================================
#  pairs.py    Hand-built input pairs for the geometry check
# ==============================================================================

from glelayout.primitives import cells, guard_ring, resistor, tech
from glelayout.primitives.draw import Shapes

# finger islands, one gate each, on a coarse pitch that leaves room for a
# simple route of every net; DRC is not a concern of these cases
PITCH = 1.2
ISLAND = 0.8
W = 1.0
L = 0.2
ROW_PITCH = 8.0
CUT = 0.17
BUS = 0.3
LEVEL = 0.6

SD_LEVEL = {"s": 0, "da": 1, "db": 2, "b": 3}
GATE_LEVEL = {"ga": 0, "gb": 1, "b": 2}
NETS = ["ga", "gb", "da", "db", "s", "b", "x"]
TERMINALS = {"A": ("ga", "s", "da"), "B": ("gb", "s", "db"),
             "D": ("b", "b", "b"), "X": ("x", "s", "x")}
JOIN_X = -1.0


def square(shapes, layer, x, y, size=CUT):
    shapes.rect(layer, tech.snap(x - size / 2), tech.snap(y - size / 2),
                tech.snap(x + size / 2), tech.snap(y + size / 2))


def sd_bus_y(y0, net):
    return y0 + W + 0.5 + SD_LEVEL.get(net, 4) * LEVEL


def gate_bus_y(y0, net):
    return y0 - 0.5 - GATE_LEVEL.get(net, 3) * LEVEL


def finger(shapes, x, y0, kind):
    """One island: diffusion, gate, source on the left, drain on the right,
    each run on li down or up to its net's met1 bus."""
    gate, source, drain = TERMINALS[kind]
    shapes.rect("diff", x, y0, tech.snap(x + ISLAND), y0 + W)
    gx = x + ISLAND / 2
    gy = gate_bus_y(y0, gate)
    shapes.rect("poly", tech.snap(gx - L / 2), tech.snap(gy - 0.15), tech.snap(gx + L / 2), y0 + W + 0.15)
    for layer in ("licon", "mcon"):
        square(shapes, layer, gx, gy)
    square(shapes, "li", gx, gy, 0.25)
    for sx, net in ((x + 0.15, source), (x + ISLAND - 0.15, drain)):
        top = sd_bus_y(y0, net)
        square(shapes, "licon", sx, y0 + W / 2)
        shapes.rect("li", tech.snap(sx - CUT / 2), y0 + W / 2 - CUT, tech.snap(sx + CUT / 2), tech.snap(top + CUT))
        square(shapes, "mcon", sx, top)


def pair(rows, shift=None):
    """Rows of finger letters (A, B, D for a dummy, X for another device),
    row k at y = k ROW_PITCH; `shift` moves the islands of a letter by
    (dx, dy) um."""
    shift = shift or {}
    shapes = Shapes()
    ends = {}
    for k, row in enumerate(rows):
        y0 = k * ROW_PITCH
        for index, kind in enumerate(row):
            dx, dy = shift.get(kind, (0.0, 0.0))
            piece = Shapes()
            finger(piece, index * PITCH, y0, kind)
            shapes.extend(piece.moved(dx=dx, dy=dy))
        right = len(row) * PITCH

        # met1 buses of the row, each with a via1 to its joiner
        for net in NETS:
            used = [TERMINALS[kind] for kind in row]
            for y, present in ((sd_bus_y(y0, net), any(net in t[1:] for t in used)),
                               (gate_bus_y(y0, net), any(net == t[0] for t in used))):
                if not present:
                    continue
                jx = JOIN_X - NETS.index(net) * LEVEL
                shapes.rect("met1", tech.snap(jx - 0.2), tech.snap(y - BUS / 2), right, tech.snap(y + BUS / 2))
                square(shapes, "via", jx, y, 0.15)
                ends.setdefault(net, []).append(y)

    # met2 joiners, one per net, labelled
    for net, ys in ends.items():
        jx = JOIN_X - NETS.index(net) * LEVEL
        shapes.rect("met2", tech.snap(jx - 0.15), tech.snap(min(ys) - 0.15),
                    tech.snap(jx + 0.15), tech.snap(max(ys) + 0.15))
        shapes.label(net, "met2", jx, min(ys))
    return shapes


def ring(shapes, kind="ptap", margin=0.0):
    """A guard ring around everything drawn so far, `margin` um farther out
    than guard_ring draws it; returns its outer box."""
    box = guard_ring.around(kind, shapes)
    box = (tech.snap(box[0] - margin), tech.snap(box[1] - margin),
           tech.snap(box[2] + margin), tech.snap(box[3] + margin))
    drawn, outer = guard_ring.draw_ring(kind, box)
    shapes.extend(drawn)
    shapes.label("sub", "met1", outer[0] + guard_ring.TAP_WIDTH / 2, (outer[1] + outer[3]) / 2)
    return outer


def cut(shapes, window, layers=("tap", "li", "met1")):
    """Remove a window from every rectangle of the given layers."""
    wx0, wy0, wx1, wy1 = window
    kept = []
    for rect in shapes.rects:
        name, x0, y0, x1, y1 = rect
        if name not in layers or x1 <= wx0 or x0 >= wx1 or y1 <= wy0 or y0 >= wy1:
            kept.append(rect)
            continue
        low, high = max(y0, wy0), min(y1, wy1)
        pieces = [(x0, y0, x1, wy0), (x0, wy1, x1, y1), (x0, low, wx0, high), (wx1, low, x1, high)]
        kept += [(name, *p) for p in pieces if p[2] > p[0] and p[3] > p[1]]
    shapes.rects = kept
    return shapes


def open_side(shapes, outer, side="right", width=0.5):
    """A gap `width` um tall through the left or right side of the ring `outer`."""
    y = tech.snap((outer[1] + outer[3]) / 2)
    t = guard_ring.TAP_WIDTH
    x0 = outer[2] - t if side == "right" else outer[0]
    return cut(shapes, (x0 - 0.01, y, x0 + t + 0.01, tech.snap(y + width)))


# ------------------------------------------------------------------------------
#  Cases
# ------------------------------------------------------------------------------

FOUR = ["DABBAD", "DBAABD"]
SIX = ["DABBAABD", "DBAABBAD"]


def clean(rows=FOUR, **kwargs):
    shapes = pair(rows, **kwargs)
    ring(shapes)
    return shapes


def open_inner_in_closed_outer():
    shapes = pair(FOUR)
    inner = ring(shapes)
    ring(shapes, margin=1.0)
    return open_side(shapes, inner)


def split_inner_in_closed_outer():
    """The pair's ring cut on both sides into two halves, a closed ring
    0.3 um outside it."""
    shapes = pair(FOUR)
    inner = ring(shapes)
    drawn, _ = guard_ring.draw_ring("ptap", (inner[0] - 0.3, inner[1] - 0.3, inner[2] + 0.3, inner[3] + 0.3))
    shapes.extend(drawn)
    open_side(shapes, inner, "left")
    return open_side(shapes, inner, "right")


def open_ring_away():
    shapes = clean()
    far = Shapes()
    drawn, outer = guard_ring.draw_ring("ptap", (40.0, 0.0, 44.0, 4.0))
    far.extend(drawn)
    far.label("sub", "met1", outer[0] + guard_ring.TAP_WIDTH / 2, 2.0)
    open_side(far, outer)
    shapes.extend(far)
    return shapes


def resistor_ring_cut(gap=3.0, dx=30.0):
    """A clean pair and, `dx` um to the right, the resistor array with its
    ring cut at the four corners into four straight pieces, `gap` um apart
    in x and in y."""
    shapes = clean()
    array = resistor.resistor_array(**cells.RESISTOR_ARRAY).shapes
    x0, y0, x1, y1 = array.bbox(["tap"])
    reach = guard_ring.TAP_WIDTH + gap
    windows = [(x0 - 0.01, y0 - 0.01, x0 + reach, y0 + reach),
               (x1 - reach, y0 - 0.01, x1 + 0.01, y0 + reach),
               (x0 - 0.01, y1 - reach, x0 + reach, y1 + 0.01),
               (x1 - reach, y1 - reach, x1 + 0.01, y1 + 0.01)]
    for window in windows:
        wx0, wy0, wx1, wy1 = window
        array.rects = [r for r in array.rects if not (
            r[0] in ("licon", "mcon") and r[1] < wx1 and r[3] > wx0 and r[2] < wy1 and r[4] > wy0)]
        cut(array, window)
    shapes.extend(array.moved(dx=dx))
    return shapes


def pad_wired_from_outside():
    """A met3 pad that sets the ring's right edge, reached by a met3 wire
    from outside the ring, as a block reaches a pair's gate pad."""
    shapes = pair(FOUR)
    shapes.rect("met3", 7.4, 4.0, 7.9, 4.5)
    outer = ring(shapes)
    shapes.rect("met3", 7.6, 4.1, outer[2] + 2.0, 4.4)
    return shapes


def no_ring():
    return pair(FOUR)


def far_ring(margin):
    shapes = pair(FOUR)
    ring(shapes, margin=margin)
    return shapes


def other_device():
    return clean(["DABBAD", "DBAABD", "DXD"])


# name -> (maker, the rule that must fail or None)
CASES = {
    "four_a_row":              (lambda: clean(FOUR), None),
    "six_a_row":               (lambda: clean(SIX), None),
    "one_row":                 (lambda: clean(["DABBAABBAD"]), None),
    "off_one_step_x":          (lambda: clean(shift={"A": (0.005, 0.0)}), None),
    "off_one_step_y":          (lambda: clean(shift={"A": (0.0, 0.005)}), None),
    "off_two_steps_x":         (lambda: clean(shift={"A": (0.010, 0.0)}), "centroid"),
    "off_two_steps_y":         (lambda: clean(shift={"A": (0.0, 0.010)}), "centroid"),
    "end_fingers_exchanged":   (lambda: clean(["DBBBAD", "DAAABD"]), "centroid"),
    "centroids_meet_no_symmetry": (lambda: clean(["DABBABAABD"]), "centroid"),
    "no_left_dummy":           (lambda: clean(["ABBAD", "DBAABD"]), "dummies"),
    "no_right_dummy":          (lambda: clean(["DABBA", "DBAABD"]), "dummies"),
    "open_inner_closed_outer": (open_inner_in_closed_outer, "guard ring"),
    "open_ring_away":          (open_ring_away, "tap ring"),
    "resistor_ring_cut_3um":   (resistor_ring_cut, "tap ring"),
    "split_inner_closed_outer": (split_inner_in_closed_outer, "guard ring"),
    "no_ring":                 (no_ring, "guard ring"),
    "ring_one_step_out":       (lambda: far_ring(0.005), None),
    "pad_wired_from_outside":  (pad_wired_from_outside, None),
    "ring_two_steps_out":      (lambda: far_ring(0.010), "guard ring"),
    "other_device_in_ring":    (other_device, "guard ring"),
}
