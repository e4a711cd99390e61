# ==============================================================================
#  diffpair.py    Interdigitated and common-centroid differential pairs
# ==============================================================================

from . import cell, guard_ring, mos, spice, tech
from .cell import Pin
from .draw import Shapes, via2_pad
from .mos import Island
from .tech import rule

PORTS = ["da", "db", "ga", "gb", "s", "b"]

# The source bus runs between the two drain buses of an interdigitated pair,
# so the drains couple to each other little and to the source alike.
LEVELS = {"da": 0, "s": 1, "db": 2}
NETS = {"A": ("da", "ga"), "B": ("db", "gb")}


# ------------------------------------------------------------------------------
#  Finger patterns
# ------------------------------------------------------------------------------

def abba(count):
    """ABBA repeated and cut to `count` fingers; never three alike in a row."""
    return ["ABBA"[k % 4] for k in range(count)]


def swapped(pattern):
    return ["B" if p == "A" else "A" for p in pattern]


def source_drain(pattern):
    """Net of every source/drain region: a drain between two fingers of one
    device, the shared source between fingers of A and B."""
    nets = []
    for k in range(len(pattern) + 1):
        left = pattern[k - 1] if k > 0 else None
        right = pattern[k] if k < len(pattern) else None
        if left and right:
            nets.append(NETS[left][0] if left == right else "s")
        else:
            end = left or right
            inner = pattern[1] if k == 0 else pattern[-2]
            nets.append("s" if inner == end else NETS[end][0])
    for k, device in enumerate(pattern):
        sides = {nets[k], nets[k + 1]}
        if sides != {"s", NETS[device][0]}:
            raise ValueError(f"finger {k} of pattern {''.join(pattern)} has no source and drain")
    return nets


def dummy_island(count=1):
    return Island(gates=["b"] * count, sd=["b"] * (count + 1), dummy=True)


def pair_island(pattern):
    return Island(gates=[NETS[p][1] for p in pattern], sd=source_drain(pattern))


# ------------------------------------------------------------------------------
#  Cell pieces
# ------------------------------------------------------------------------------

def schematic(name, kind, w, l, fingers, dummies):
    model = tech.MOS[kind]["model"]
    lines = [
        spice.device("XA", ["da", "ga", "s", "b"], model, w=w, l=l, m=fingers),
        spice.device("XB", ["db", "gb", "s", "b"], model, w=w, l=l, m=fingers),
        spice.device("XDUMMY", ["b", "b", "b", "b"], model, w=w, l=l, m=dummies),
    ]
    return spice.subckt(name, PORTS, lines)


# ------------------------------------------------------------------------------
#  Interdigitated pair
# ------------------------------------------------------------------------------

def diffpair_interdigitated(kind="nfet_01v8", w=2.0, l=0.5, fingers=4,
                            name="diffpair_interdigitated"):
    """One row A B B A ... of `fingers` per side, a dummy at each end."""
    mos.check_device(kind, w, l, fingers)
    if fingers % 2:
        raise ValueError(f"finger count {fingers} per side is odd; one row has a common "
                         f"centroid only with an even count")
    pattern = abba(2 * fingers)
    islands = [dummy_island(), pair_island(pattern), dummy_island()]
    row = mos.draw_row(kind, w, l, islands,
                       gate_level={"ga": 0, "gb": 1},
                       bus_level=LEVELS,
                       pad_at={"ga": "first", "gb": "last"})
    s = row.shapes
    mos.draw_buses(s, row, w, LEVELS)
    outer = guard_ring.enclose(kind, s, row.ties)
    for net in ("ga", "gb"):
        s.label(net, "met2", *row.pads[net])
    return cell.finish(name, s, schematic(name, kind, w, l, fingers, 2), PORTS,
                       guard_ring.ring_kind(kind), outer, "b")


# ------------------------------------------------------------------------------
#  Common-centroid pair
# ------------------------------------------------------------------------------

def diffpair_centroid(kind="nfet_01v8", w=2.0, l=0.5, fingers=8,
                      name="diffpair_centroid"):
    """Two rows, ABBA... and its swap, dummies at row ends and a dummy row
    above and below; source/drain buses shared in the middle."""
    mos.check_device(kind, w, l, fingers)
    if fingers % 2:
        raise ValueError(f"finger count {fingers} per side is odd; a centroid pair needs an even count")
    first = abba(fingers)
    second = swapped(first)

    # row one: gates below, buses s, da, db above
    row1 = mos.draw_row(kind, w, l, [dummy_island(), pair_island(first), dummy_island()],
                        gate_level={"ga": 0, "gb": 1},
                        bus_level={"s": 0, "da": 1, "db": 2},
                        pad_at={"ga": "first", "gb": "last"}, met3_pads=True)
    # row two, drawn the same way and mirrored in y: buses s, db, da
    row2 = mos.draw_row(kind, w, l, [dummy_island(), pair_island(second), dummy_island()],
                        gate_level={"ga": 0, "gb": 1},
                        bus_level={"s": 0, "db": 1, "da": 2},
                        pad_at={"ga": "first", "gb": "last"}, met3_pads=True)
    top_bus_1 = mos.bus_y(w, 2)
    top_bus_2 = top_bus_1 + mos.BUS_PITCH
    dy2 = tech.snap(top_bus_1 + top_bus_2)
    s = Shapes()
    s.extend(row1.shapes)
    s.extend(row2.shapes.moved(dy=dy2, mirror_y=True))

    # middle buses: row one's at its own levels, row two's mirrored
    bus_of = {}
    for net, level in {"s": 0, "da": 1, "db": 2}.items():
        bus_of[net + "1"] = mos.bus_y(w, level)
    for net, level in {"s": 0, "db": 1, "da": 2}.items():
        bus_of[net + "2"] = tech.snap(dy2 - mos.bus_y(w, level))
    strips = [x for x, _, dummy in row1.sd_x if not dummy]
    x_first, x_last = strips[0], strips[-1]
    x_mid = tech.snap((x_first + x_last) / 2)
    x_left = tech.snap(x_first - mos.TRACK_PITCH)
    x_right = tech.snap(x_last + mos.TRACK_PITCH)
    if x_mid - x_first < mos.TRACK_PITCH - 1e-9:
        raise ValueError(f"{fingers} fingers per side of L {l} um leave no room for the source track")
    half = mos.BUS_HEIGHT / 2
    reach = rule("via2.1a") / 2 + rule("via2.5")
    for key, y in bus_of.items():
        s.rect("met2", x_left - reach, y - half, x_right + reach, y + half)

    # met3 tracks: gates at the row ends, bus joiners beside and in the middle
    joins = {"da": x_left, "db": x_right, "s": x_mid}
    for net, x in joins.items():
        y0, y1 = sorted((bus_of[net + "1"], bus_of[net + "2"]))
        for y in (y0, y1):
            via2_pad(s, x, y)
        s.rect("met3", x - mos.TRACK_WIDTH / 2, y0, x + mos.TRACK_WIDTH / 2, y1)
    for net in ("ga", "gb"):
        x, y_low = row1.pads[net]
        y_high = tech.snap(dy2 - row2.pads[net][1])
        if abs(row2.pads[net][0] - x) > 1e-9:
            raise ValueError(f"gate pads of {net} are not aligned between rows")
        s.rect("met3", x - mos.TRACK_WIDTH / 2, y_low, x + mos.TRACK_WIDTH / 2, y_high)

    # dummy rows below row one and above row two
    count = len(row1.gate_left)
    dummy_row = mos.draw_row(kind, w, l, [dummy_island(count)], {}, {}, {})
    shift = tech.snap(row1.gate_left[0][0] - dummy_row.gate_left[0][0])
    low = stack_below(dummy_row.shapes.moved(dx=shift), s)
    s.extend(low[0])
    high = stack_below(dummy_row.shapes.moved(dx=shift), s.moved(mirror_y=True))
    s.extend(high[0].moved(mirror_y=True))
    ties = list(row1.ties)
    ties += [moved_box(b, 0, dy2, True) for b in row2.ties]
    ties += [moved_box(b, shift, low[1], False) for b in dummy_row.ties]
    ties += [moved_box(b, shift, -high[1], True) for b in dummy_row.ties]

    outer = guard_ring.enclose(kind, s, ties)
    for net in ("da", "db", "s"):
        s.label(net, "met2", x_mid if net != "s" else x_first, bus_of[net + "1"])
    for net in ("ga", "gb"):
        s.label(net, "met2", *row1.pads[net])

    # Pins at the ring's edge, so no block wire runs over the pair: the gate
    # tracks leave at the bottom, the drain joiners at the top and the source
    # bus at both sides.
    x0, y0, x1, y1 = outer
    reach_out = mos.TRACK_WIDTH
    half_track = mos.TRACK_WIDTH / 2
    edge = {}
    for net in ("ga", "gb"):
        x, y_low = row1.pads[net]
        s.rect("met3", x - half_track, y0 - reach_out, x + half_track, y_low)
        edge[net] = [Pin("met3", (x - half_track, y0 - reach_out, x + half_track, y0), "edge")]
    for net in ("da", "db"):
        x = joins[net]
        y_top = max(bus_of[net + "1"], bus_of[net + "2"])
        s.rect("met3", x - half_track, y_top, x + half_track, y1 + reach_out)
        edge[net] = [Pin("met3", (x - half_track, y1, x + half_track, y1 + reach_out), "edge")]
    y = bus_of["s1"]
    s.rect("met2", x0 - reach_out, y - half, x_left - reach, y + half)
    s.rect("met2", x_right + reach, y - half, x1 + reach_out, y + half)
    edge["s"] = [Pin("met2", (x0 - reach_out, y - half, x0, y + half), "edge"),
                 Pin("met2", (x1, y - half, x1 + reach_out, y + half), "edge")]

    dummies = 2 * 2 + 2 * count
    netlist = schematic(name, kind, w, l, fingers, dummies)
    return cell.finish(name, s, netlist, PORTS, guard_ring.ring_kind(kind), outer, "b", edge)


def moved_box(box, dx, dy, mirror_y):
    x0, y0, x1, y1 = box
    if mirror_y:
        y0, y1 = -y1, -y0
    return (x0 + dx, y0 + dy, x1 + dx, y1 + dy)


SPACING = {
    ("poly", "poly"): rule("poly.2"),
    ("diff", "diff"): rule("difftap.3"),
    ("poly", "diff"): rule("poly.4"),
    ("diff", "poly"): rule("poly.4"),
    ("li", "li"): rule("li.3"),
    ("met1", "met1"): rule("m1.2"),
    ("npc", "npc"): rule("npc.2"),
    ("npc", "diff"): rule("npc.4"),
    ("diff", "npc"): rule("npc.4"),
    ("licon", "diff"): rule("licon.14"),
    ("diff", "licon"): rule("licon.14"),
    ("licon", "licon"): rule("licon.2"),
    ("mcon", "mcon"): rule("ct.2"),
}


def stack_below(piece, above):
    """Move `piece` straight down until it clears everything in `above`."""
    offset = None
    for (lower, upper), space in SPACING.items():
        a = piece.bbox([lower])
        b = above.bbox([upper])
        if a and b:
            need = b[1] - space - a[3]
            offset = need if offset is None else min(offset, need)
    offset = tech.snap_down(offset)
    return piece.moved(dy=offset), offset
