# ==============================================================================
#  guard_ring.py    Closed p-tap and n-tap rings, contacted to met1
# ==============================================================================

from . import tech
from .draw import Shapes, cut_positions
from .tech import rule

TAP_WIDTH = tech.snap(rule("licon.1") + 2 * rule("licon.7"))
MIN_INNER = 1.0

# Clearance from a ring's inner tap edge to the drawn contents, by layer. An
# n+ diffusion keeps its nsdm 0.38 um clear of the ring's psdm.
CLEARANCE = {
    "diff":  tech.snap(2 * rule("n/psdm.5a") + rule("n/psdm.1")),
    "poly":  rule("poly.6"),
    "npc":   rule("licon.13"),
    "li":    rule("li.3"),
    "met1":  rule("m1.2"),
    "licon": rule("licon.14"),
}


def ring_kind(device):
    return "ntap" if tech.MOS[device]["well"] else "ptap"


def check_box(box):
    x0, y0, x1, y1 = box
    for name, value in (("x0", x0), ("y0", y0), ("x1", x1), ("y1", y1)):
        tech.require_grid(f"ring box {name}", value)
    if x1 - x0 < MIN_INNER or y1 - y0 < MIN_INNER:
        raise ValueError(f"ring box {x1 - x0:.3f} x {y1 - y0:.3f} um is below {MIN_INNER} um a side")


def draw_ring(kind, box):
    """A closed tap ring whose inner tap edge is `box`; returns shapes and its met1 ring."""
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"ring kind {kind!r} is unknown; use ptap or ntap")
    check_box(box)
    s = Shapes()
    x0, y0, x1, y1 = box
    t = TAP_WIDTH
    ox0, oy0, ox1, oy1 = x0 - t, y0 - t, x1 + t, y1 + t

    def frame(layer, grow):
        a0, b0, a1, b1 = ox0 - grow, oy0 - grow, ox1 + grow, oy1 + grow
        i0, j0, i1, j1 = x0 + grow, y0 + grow, x1 - grow, y1 - grow
        s.rect(layer, a0, b0, a1, j0)
        s.rect(layer, a0, j1, a1, b1)
        s.rect(layer, a0, j0, i0, j1)
        s.rect(layer, i1, j0, a1, j1)

    frame("tap", 0)
    frame("li", 0)
    frame("met1", 0)
    implant = "psdm" if kind == "ptap" else "nsdm"
    frame(implant, rule("n/psdm.5b"))
    if kind == "ntap":
        grow = rule("difftap.10")
        s.rect("nwell", ox0 - grow, oy0 - grow, ox1 + grow, oy1 + grow)

    # cuts along each side, clear of the corner squares
    size, space = rule("licon.1"), rule("licon.2")
    msize, mspace = rule("ct.1"), rule("ct.2")
    mid = t / 2
    sides = [
        ("h", y0 - mid, x0, x1), ("h", y1 + mid, x0, x1),
        ("v", x0 - mid, y0, y1), ("v", x1 + mid, y0, y1),
    ]
    for orient, c, lo, hi in sides:
        for layer, cut, gap in (("licon", size, space), ("mcon", msize, mspace)):
            for p in cut_positions(lo + 0.02, hi - 0.02, cut, gap):
                if orient == "h":
                    s.rect(layer, p - cut / 2, c - cut / 2, p + cut / 2, c + cut / 2)
                else:
                    s.rect(layer, c - cut / 2, p - cut / 2, c + cut / 2, p + cut / 2)
    return s, (ox0, oy0, ox1, oy1)


def around(kind, contents, margin=0.0):
    """Inner ring box that clears `contents` by the kit's spacings."""
    edges = []
    for layer, clear in CLEARANCE.items():
        box = contents.bbox([layer])
        if box:
            c = clear + margin
            edges.append((box[0] - c, box[1] - c, box[2] + c, box[3] + c))
    box = contents.bbox(["met2", "met3"])
    if box:
        edges.append(box)
    return (tech.snap_down(min(e[0] for e in edges)), tech.snap_down(min(e[1] for e in edges)),
            tech.snap_up(max(e[2] for e in edges)), tech.snap_up(max(e[3] for e in edges)))


# dummy ties run this far into the ring's met1
TIE_REACH = 0.05


def enclose(device, shapes, ties, body="b"):
    """Ring a device's contents, run each dummy's met1 into it, label the body."""
    kind = ring_kind(device)
    box = around(kind, shapes)
    ring, outer = draw_ring(kind, box)
    shapes.extend(ring)
    centre = (box[0] + box[2]) / 2
    for x0, y0, x1, y1 in ties:
        if (x0 + x1) / 2 < centre:
            shapes.rect("met1", box[0] - TIE_REACH, y0, x1, y1)
        else:
            shapes.rect("met1", x0, y0, box[2] + TIE_REACH, y1)
    shapes.label(body, "met1", outer[0] + TAP_WIDTH / 2, (outer[1] + outer[3]) / 2)
    return outer
