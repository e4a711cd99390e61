# ==============================================================================
#  resistor.py    Unit res_high_po arrays with interleaved groups
# ==============================================================================

import re

from . import cell, guard_ring, mos, spice, tech, units
from .cell import Pin
from .draw import Shapes, cut_positions, mcon_pad, via1_pad, via2_pad
from .tech import rule

CONNECTIONS = ("series", "parallel")
MAX_GROUPS = 2

# ------------------------------------------------------------------------------
#  Pitches
# ------------------------------------------------------------------------------

HEAD = units.HEAD_LENGTH

# Straps run along tracks across the heads, one track per group: met1 for the
# first group, met2 for the second. A strap passes over the other group's
# heads on a layer that has no contact there.
STRAP = tech.snap(rule("via.1a") + 2 * rule("via.4a"))
STRAP_REACH = tech.snap(rule("via.1a") / 2 + rule("via1.5a"))
TRACK_PITCH = tech.snap_up(max(STRAP + rule("m1.2"), STRAP + rule("m2.2"),
                               rule("ct.1") + rule("ct.2")))
TRACK_START = tech.snap(rule("licon.8a") + rule("li.5") + STRAP / 2)
STRAP_LAYERS = ("met1", "met2")


def track_y(length, end, track):
    """Centre of a strap track on the bottom or top head."""
    offset = TRACK_START + track * TRACK_PITCH
    if end == "bottom":
        return tech.snap(-HEAD + offset)
    return tech.snap(length + HEAD - offset)


# ------------------------------------------------------------------------------
#  Parameters
# ------------------------------------------------------------------------------

def check(width, length, count, groups, connect):
    units.check_resistor(width, length)
    if not isinstance(count, int) or isinstance(count, bool):
        raise ValueError(f"unit count {count!r} is not an integer")
    if count < 1:
        raise ValueError(f"unit count {count} per group is below the limit of 1")
    if connect not in CONNECTIONS:
        raise ValueError(f"connection {connect!r} is unknown; use series or parallel")
    if not 1 <= len(groups) <= MAX_GROUPS:
        raise ValueError(f"{len(groups)} groups are outside the limit of 1 to {MAX_GROUPS}")
    for group in groups:
        if not re.fullmatch(r"[a-z0-9]+", str(group)):
            raise ValueError(f"group name {group!r} is not lower-case letters and digits")
    if len(set(groups)) != len(groups):
        raise ValueError(f"group names {list(groups)} repeat")
    if len(groups) == 2 and count % 2:
        raise ValueError(f"unit count {count} per group is odd; two interleaved groups "
                         f"need an even count for a common centroid")


def pattern(count, groups):
    """Group of each active unit, left to right: ABBA... for two groups."""
    if len(groups) == 1:
        return [groups[0]] * count
    return [groups[0] if "ABBA"[k % 4] == "A" else groups[1] for k in range(2 * count)]


def group_ohms(width, length, count, connect="series", corner="tt", temp=27.0):
    """Stated value of one group: its units from the kit's model, straps left out."""
    unit = units.res_high_po_ohms(width, length, corner, temp)
    return unit * count if connect == "series" else unit / count


def links(chain, connect, group):
    """Straps as (end, left unit, right unit, net) and ports as (name, end, unit)."""
    a, b = f"a{group}", f"b{group}"
    pairs = list(zip(chain, chain[1:]))
    if connect == "parallel":
        straps = [("bottom", left, right, a) for left, right in pairs]
        straps += [("top", left, right, b) for left, right in pairs]
        return straps, [(a, "bottom", chain[0]), (b, "top", chain[0])]
    # series: the k-th strap joins the top ends when k is even
    straps = [("top" if k % 2 == 0 else "bottom", left, right, f"n{group}_{k + 1}")
              for k, (left, right) in enumerate(pairs)]
    last = "bottom" if len(chain) % 2 == 0 else "top"
    return straps, [(a, "bottom", chain[0]), (b, last, chain[-1])]


# ------------------------------------------------------------------------------
#  Array
# ------------------------------------------------------------------------------

def draw_unit(s, x0, width, length):
    """Poly stripe with its POLYRES body and contacted heads."""
    x1 = x0 + width
    s.rect("poly", x0, -HEAD, x1, length + HEAD)
    s.rect("polyres", x0, 0, x1, length)
    edge = rule("licon.8a")
    columns = cut_positions(x0 + edge, x1 - edge, rule("licon.1b"), rule("licon.2c"))
    half = rule("licon.1b") / 2
    for y0, y1 in ((-rule("licon.1c"), 0.0), (length, length + rule("licon.1c"))):
        for cx in columns:
            s.rect("licon", cx - half, y0, cx + half, y1)
        s.rect("li", columns[0] - half - rule("li.5"), y0 - rule("li.5"),
               columns[-1] + half + rule("li.5"), y1 + rule("li.5"))


def resistor_array(width=0.69, length=10.0, count=2, groups=("1", "2"),
                   connect="series", name="resistor_array"):
    """One row of res_high_po units: groups interleaved ABBA, a dummy unit at
    each end tied to the p-tap ring, ports a<group> b<group> per group and sub."""
    groups = tuple(str(g) for g in groups)
    check(width, length, count, groups, connect)
    pitch, _ = units.resistor_unit_pitch(width, length)
    order = ["dummy"] + pattern(count, groups) + ["dummy"]
    centre = [tech.snap(k * pitch + width / 2) for k in range(len(order))]

    s = Shapes()
    for k in range(len(order)):
        draw_unit(s, k * pitch, width, length)

    # implant, rpm and npc over the whole row
    poly = s.bbox(["poly"])
    for layer, grow in (("rpm", rule("rpm.3")), ("npc", max(rule("rpm.5"), rule("licon.15")))):
        s.rect(layer, poly[0] - grow, poly[1] - grow, poly[2] + grow, poly[3] + grow)

    # straps, port pads and each group's schematic
    ports, lines, port_pads = [], [], []
    model = units.model_name(width)
    for track, group in enumerate(groups):
        chain = [k for k, g in enumerate(order) if g == group]
        straps, pads = links(chain, connect, group)
        layer = STRAP_LAYERS[track]
        for end, left, right, net in straps:
            y = track_y(length, end, track)
            for k in (left, right):
                contact(s, centre[k], y, layer)
            s.rect(layer, centre[left] - STRAP_REACH, y - STRAP / 2,
                   centre[right] + STRAP_REACH, y + STRAP / 2)
        for net, end, k in pads:
            y = track_y(length, end, track)
            contact(s, centre[k], y, "met2")
            s.label(net, "met2", centre[k], y)
            port_pads.append((net, end, centre[k], y))
        ports += [f"a{group}", f"b{group}"]
        lines += schematic_group(group, count, connect, model, length)

    # dummies: both heads to the ring on met1
    ties = []
    for k in (0, len(order) - 1):
        for end in ("bottom", "top"):
            y = track_y(length, end, 0)
            mcon_pad(s, centre[k], y)
            ties.append((centre[k], y))

    # ring with its clearances, then the dummy ties into it
    box = guard_ring.around("ptap", s)
    space = rule("poly.9")
    box = (min(box[0], tech.snap_down(poly[0] - space)), min(box[1], tech.snap_down(poly[1] - space)),
           max(box[2], tech.snap_up(poly[2] + space)), max(box[3], tech.snap_up(poly[3] + space)))
    ring, outer = guard_ring.draw_ring("ptap", box)

    # psdm fills the ring, so it merges with the ring's own instead of
    # leaving a gap under n/psdm.1
    s.rect("psdm", *box)
    s.extend(ring)
    middle = guard_ring.TAP_WIDTH / 2
    for x, y in ties:
        if x < centre[1]:
            s.rect("met1", box[0] - middle, y - STRAP / 2, x + STRAP_REACH, y + STRAP / 2)
        else:
            s.rect("met1", x - STRAP_REACH, y - STRAP / 2, box[2] + middle, y + STRAP / 2)
    s.label("sub", "met1", outer[0] + guard_ring.TAP_WIDTH / 2, (outer[1] + outer[3]) / 2)

    # Each port leaves on a met3 stub past the ring at its own end. A port
    # sits at the end of its chain, where no strap of the other group runs
    # on the next track.
    half = mos.TRACK_WIDTH / 2
    edge = {}
    for net, end, x, y in port_pads:
        via2_pad(s, x, y)
        if end == "bottom":
            s.rect("met3", x - half, outer[1] - mos.TRACK_WIDTH, x + half, y)
            box = (x - half, outer[1] - mos.TRACK_WIDTH, x + half, outer[1])
        else:
            s.rect("met3", x - half, y, x + half, outer[3] + mos.TRACK_WIDTH)
            box = (x - half, outer[3], x + half, outer[3] + mos.TRACK_WIDTH)
        edge[net] = [Pin("met3", box, "edge")]

    lines += [spice.device(f"XDUMMY_{k}", ["sub", "sub", "sub"], model, l=length) for k in range(2)]
    ports.append("sub")
    return cell.finish(name, s, spice.subckt(name, ports, lines), ports, "ptap", outer, "sub", edge)


def contact(s, x, y, layer):
    """li to met1 at a head, and on to met2 where the strap or port is met2."""
    mcon_pad(s, x, y)
    if layer == "met2":
        via1_pad(s, x, y)


def schematic_group(group, count, connect, model, length):
    # One line a unit, never m: ngspice ignores m on the kit's res_high_po
    # subcircuits, so a parallel pair written with m=2 simulates as one unit.
    if connect == "parallel":
        return [spice.device(f"XR{group}_{k}", [f"a{group}", f"b{group}", "sub"], model, l=length)
                for k in range(count)]
    nets = [f"a{group}"] + [f"n{group}_{k}" for k in range(1, count)] + [f"b{group}"]
    return [spice.device(f"XR{group}_{k}", [nets[k], nets[k + 1], "sub"], model, l=length)
            for k in range(count)]
