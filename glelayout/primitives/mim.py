# ==============================================================================
#  mim.py    Common-centroid cap_mim_m3_1 array of two capacitors
# ==============================================================================

from . import cell, guard_ring, mos, spice, tech, units
from .cell import Pin
from .draw import Shapes, cut_positions, via1_pad, via2_pad
from .tech import rule

MODEL = "sky130_fd_pr__cap_mim_m3_1"
PORTS = ["ta", "ba", "tb", "bb", "sub"]

# ------------------------------------------------------------------------------
#  Pitches
# ------------------------------------------------------------------------------

PLATE = rule("capm.3")                            # met3 past capm
GAP = rule("capm.2b")                             # between separate plates
SPINE = 1.0                                       # met3 and met4 spine width
STRAP = 1.0                                       # met4 down a top plate
BRIDGE = 1.0                                      # met4 across a row
VIA3_SPACE = rule("via3.2")

# Plate exits: a met3 stub as wide as a block track, kept capm.2b from every
# other plate's met3 and so capm.2b plus capm.3 from every capm. It ends far
# enough past the frame for a met3 wire across its end to clear the frame.
STUB = mos.TRACK_WIDTH
STUB_OUT = tech.snap(rule("m3.3ab") + STUB)

# Magic counts met4 over capm as met4 to met3 overlap (0.084 fF/um2) between
# the plates of one capacitor, although capm lies in between. Each top plate
# is therefore contacted by a strap down its middle and a bridge across it
# instead of being covered, which cut that wiring of the Miller pair from
# 4.9 % to 2.4 % of its capacitance in the signoff pex run.

# Band outside the dummy ring: a via3 row that shorts each dummy's plates,
# then the tap ring, whose met1 takes the dummy plates down through a via
# stack.
VIA3_BAND = tech.snap(rule("capm.5") + rule("via3.1a"))
RING_START = tech.snap_up(VIA3_BAND + max(rule("via3.5"), rule("m4.3")))


def spine_offset():
    """From a row's first capm edge out to the far edge of its spine."""
    return tech.snap(PLATE + GAP + SPINE)


# ------------------------------------------------------------------------------
#  Parameters
# ------------------------------------------------------------------------------

def check(width, height, columns, rows):
    units.check_mim(width, height)
    for name, value in (("column count", columns), ("row count", rows)):
        if not isinstance(value, int) or isinstance(value, bool):
            raise ValueError(f"{name} {value!r} is not an integer")
        if value < 1:
            raise ValueError(f"{name} {value} is below the limit of 1")
    if rows % 2:
        raise ValueError(f"row count {rows} per capacitor is odd; the centroid needs an even count")


def row_pattern(rows):
    """Capacitor of each active row, bottom to top: ABBA repeated."""
    return ["ABBA"[k % 4] for k in range(2 * rows)]


def capacitor_farads(width, height, columns, rows, corner="tt"):
    """Stated value of each of A and B: its units from the kit's model,
    wiring left out."""
    return columns * rows * units.mim_farads(width, height, corner)


# ------------------------------------------------------------------------------
#  Pieces
# ------------------------------------------------------------------------------

def top_contacts(s, x0, y0, x1, y1):
    """via3 in a strip of a capm rectangle, kept capm.4 inside its edge and
    m4.3 inside the strap."""
    inset = rule("capm.4")
    edge = rule("m4.3")
    size = rule("via3.1a")
    for cx in cut_positions(x0 + edge, x1 - edge, size, VIA3_SPACE):
        for cy in cut_positions(y0 + inset, y1 - inset, size, VIA3_SPACE):
            s.rect("via3", cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def unit(s, x, y, width, height):
    """capm with via3 down the middle, under the met4 strap."""
    s.rect("capm", x, y, x + width, y + height)
    cx = x + width / 2
    half = min(STRAP, width - 2 * rule("capm.4")) / 2
    top_contacts(s, cx - half, y, cx + half, y + height)


# ------------------------------------------------------------------------------
#  Array
# ------------------------------------------------------------------------------

def mim_array(width=9.53, height=9.53, columns=4, rows=2, name="mim_array"):
    """Rows ABBA... of `columns` units each, `rows` rows per capacitor.

    Every row has its own met3 bottom plate, and the rows of one capacitor
    are joined by a met3 spine at one side: A on the left, B on the right.
    The two plates are two combs that never meet, kept capm.2b apart, which
    a checkerboard could not give on one metal layer. A grid of rows is still
    a common centroid in both axes, because every row spans all columns.
    Top plates are joined the same way on met4, above their own spines,
    by a strap down each unit and a bridge along each row.

    A ring of dummy units shares one met3 frame. A via3 band outside it
    shorts each dummy's top plate to that frame, and via stacks take the
    frame down to the p-tap ring, whose met1 carries the port sub.

    Each plate leaves on a met3 stub down the channel between the dummy
    units that its spine faces. The bottom plates leave at the top, the top
    plates at the bottom, where a met4 stub drops to met3 by a via3 clear of
    every capm. Each stub passes a slot in the met3 frame and runs under the
    met4 frame, and its part past the ring is the port's edge pin.
    """
    check(width, height, columns, rows)
    pitch_x, pitch_y = units.mim_unit_pitch(width, height)
    pattern = row_pattern(rows)
    s = Shapes()

    # active rows, first capm at the origin
    right = tech.snap((columns - 1) * pitch_x + width)
    row_y = [tech.snap(r * pitch_y) for r in range(len(pattern))]
    for y in row_y:
        for c in range(columns):
            unit(s, c * pitch_x, y, width, height)

    # plates and spines: A reaches a spine on the left, B on the right
    reach = spine_offset()
    spine = {"A": (-reach, -reach + SPINE), "B": (right + reach - SPINE, right + reach)}
    for cap in "AB":
        ys = [y for y, p in zip(row_y, pattern) if p == cap]
        sx0, sx1 = spine[cap]
        for y in ys:
            x0 = sx0 if cap == "A" else -PLATE
            x1 = right + PLATE if cap == "A" else sx1
            s.rect("met3", x0, y - PLATE, x1, y + height + PLATE)
            for c in range(columns):
                cx = c * pitch_x + width / 2
                s.rect("met4", cx - STRAP / 2, y, cx + STRAP / 2, y + height)
            bx0, bx1 = (sx0, right) if cap == "A" else (0.0, sx1)
            mid = y + height / 2
            s.rect("met4", bx0, mid - BRIDGE / 2, bx1, mid + BRIDGE / 2)
        bottom, top = min(ys), max(ys) + height
        s.rect("met3", sx0, bottom - PLATE, sx1, top + PLATE)
        s.rect("met4", sx0, bottom, sx1, top)

    # dummy ring, one pitch out in y and past the spines in x
    dummy_left = tech.snap(-reach - GAP - PLATE - width)
    dummy_right = tech.snap(right + reach + GAP + PLATE)
    dummy_bottom = tech.snap(-pitch_y)
    dummy_top = tech.snap(row_y[-1] + pitch_y)
    dummies = [(x, y) for y in (dummy_bottom, dummy_top)
               for x in [dummy_left] + [c * pitch_x for c in range(columns)] + [dummy_right]]
    dummies += [(x, y) for x in (dummy_left, dummy_right) for y in row_y]
    for x, y in dummies:
        unit(s, x, y, width, height)

    # tap ring just outside the via3 band
    outer = (dummy_left, dummy_bottom, dummy_right + width, dummy_top + height)
    ring_box = (outer[0] - RING_START, outer[1] - RING_START,
                outer[2] + RING_START, outer[3] + RING_START)
    ring, ring_outer = guard_ring.draw_ring("ptap", ring_box)
    s.extend(ring)
    inner = (dummy_left + width + PLATE, dummy_bottom + height + PLATE,
             dummy_right - PLATE, dummy_top - PLATE)
    inner_met4 = (inner[0] - PLATE, inner[1] - PLATE, inner[2] + PLATE, inner[3] + PLATE)

    # plate exits
    slots, notches, edge = [], [], {}
    out_top = tech.snap(ring_outer[3] + STUB_OUT)
    out_bottom = tech.snap(ring_outer[1] - STUB_OUT)
    via = rule("via3.1a")
    via_y = tech.snap(inner[1] - rule("via3.5") - via / 2)
    drop = tech.snap(via_y - via / 2 - rule("m4.3"))
    space = rule("m4.5ab")
    for cap, top, bottom in (("A", "ta", "ba"), ("B", "tb", "bb")):
        ys = [y for y, p in zip(row_y, pattern) if p == cap]
        x = tech.snap(sum(spine[cap]) / 2)
        x0, x1 = tech.snap(x - STUB / 2), tech.snap(x + STUB / 2)

        # bottom plate, up from its spine
        s.rect("met3", x0, max(ys) + height, x1, out_top)
        slots.append((x0 - GAP, inner[3], x1 + GAP, ring_outer[3]))
        edge[bottom] = [Pin("met3", (x0, ring_outer[3], x1, out_top), "edge")]

        # top plate, down from its spine to a via3 just clear of the capm
        s.rect("met4", x0, min(ys) + PLATE, x1, drop)
        s.rect("via3", x - via / 2, via_y - via / 2, x + via / 2, via_y + via / 2)
        s.rect("met3", x0, inner[1], x1, out_bottom)
        slots.append((x0 - GAP, ring_outer[1], x1 + GAP, inner[1]))
        notches.append((x0 - space, drop - space, x1 + space, inner_met4[1]))
        edge[top] = [Pin("met3", (x0, out_bottom, x1, ring_outer[1]), "edge")]

    # frame: met3 under every dummy out over the ring, met4 over every dummy
    # out to the via3 band
    frame(s, "met3", ring_outer, inner, slots)
    frame(s, "met4", ring_box, inner_met4, notches)
    via3_band(s, outer, slots + notches)

    # a via stack to the ring at the middle of each side, one on each piece
    # of the met3 frame
    ring_width = guard_ring.TAP_WIDTH
    mid_x = tech.snap((ring_box[0] + ring_box[2]) / 2)
    mid_y = tech.snap((ring_box[1] + ring_box[3]) / 2)
    centre = ring_width / 2
    for x, y in ((mid_x, ring_box[1] - centre), (mid_x, ring_box[3] + centre),
                 (ring_box[0] - centre, mid_y), (ring_box[2] + centre, mid_y)):
        via1_pad(s, x, y)
        via2_pad(s, x, y)

    # ports
    for cap, top, bottom in (("A", "ta", "ba"), ("B", "tb", "bb")):
        sx = tech.snap(sum(spine[cap]) / 2)
        sy = tech.snap(row_y[pattern.index(cap)] + height / 2)
        s.label(top, "met4", sx, sy)
        s.label(bottom, "met3", sx, sy)
    s.label("sub", "met1", ring_outer[0] + ring_width / 2, tech.snap((ring_box[1] + mid_y) / 2))

    count = columns * rows
    lines = [
        spice.device("XA", ["ta", "ba"], MODEL, w=width, l=height, m=count),
        spice.device("XB", ["tb", "bb"], MODEL, w=width, l=height, m=count),
        spice.device("XDUMMY", ["sub", "sub"], MODEL, w=width, l=height, m=len(dummies)),
    ]
    netlist = spice.subckt(name, PORTS, lines)
    return cell.finish(name, s, netlist, PORTS, "ptap", ring_outer, "sub", edge)


def frame(s, layer, outside, inside, cuts=()):
    """Rectangles covering `outside` less `inside` and less every box of `cuts`."""
    x0, y0, x1, y1 = outside
    i0, j0, i1, j1 = inside
    for bar in ((x0, y0, x1, j0), (x0, j1, x1, y1), (x0, j0, i0, j1), (i1, j0, x1, j1)):
        for piece in less(bar, cuts):
            s.rect(layer, *piece)


def less(box, cuts):
    """Rectangles covering `box` less the boxes of `cuts`: columns split at
    the cut edges, each column's free spans, equal neighbours merged."""
    x0, y0, x1, y1 = box
    edges = sorted({x0, x1} | {x for c in cuts for x in (c[0], c[2]) if x0 < x < x1})
    columns = []
    for a, b in zip(edges, edges[1:]):
        blocked = [(c[1], c[3]) for c in cuts if c[0] < b and c[2] > a]
        spans = [(lo, hi) for lo, hi in cell.free_spans(y0, y1, blocked) if hi - lo > tech.GRID / 2]
        if columns and columns[-1][2] == spans:
            columns[-1][1] = b
        else:
            columns.append([a, b, spans])
    return [(a, lo, b, hi) for a, b, spans in columns for lo, hi in spans]


def overlaps(one, other):
    return one[0] < other[2] and other[0] < one[2] and one[1] < other[3] and other[1] < one[3]


def via3_band(s, outer, keep_out=()):
    """One row of via3 just outside the dummy capm, all the way round, with
    none within its metal enclosure of a box of `keep_out`."""
    size = rule("via3.1a")
    lo = rule("capm.5")
    grow = size / 2 + max(rule("via3.5"), rule("m4.3"))
    x0, y0, x1, y1 = outer
    centres = [(cx, cy) for cx in cut_positions(x0 - lo - size, x1 + lo + size, size, 3 * VIA3_SPACE)
               for cy in (y0 - lo - size / 2, y1 + lo + size / 2)]
    centres += [(cx, cy) for cy in cut_positions(y0 + VIA3_SPACE, y1 - VIA3_SPACE, size, 3 * VIA3_SPACE)
                for cx in (x0 - lo - size / 2, x1 + lo + size / 2)]
    for cx, cy in centres:
        if any(overlaps((cx - grow, cy - grow, cx + grow, cy + grow), box) for box in keep_out):
            continue
        s.rect("via3", cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
