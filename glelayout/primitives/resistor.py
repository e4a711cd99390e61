# ==============================================================================
#  resistor.py    Unit res_high_po arrays with interleaved groups
# ==============================================================================

import math
import re
from dataclasses import dataclass

from . import cell, guard_ring, mos, spice, tech, units
from ..blocks import route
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
        # The second group runs right to left, so the two groups' a ports lie
        # near mirror places and a differential pair reaches them alike.
        chain = [k for k, g in enumerate(order) if g == group]
        if track == 1:
            chain.reverse()
        straps, pads = links(chain, connect, group)
        layer = STRAP_LAYERS[track]
        for end, left, right, net in straps:
            y = track_y(length, end, track)
            for k in (left, right):
                contact(s, centre[k], y, layer)
            x0, x1 = sorted((centre[left], centre[right]))
            s.rect(layer, x0 - STRAP_REACH, y - STRAP / 2, x1 + STRAP_REACH, y + STRAP / 2)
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

    runs = [("left" if x < centre[1] else "right", x, y) for x, y in ties]
    outer = ring_and_ties(s, poly, runs)

    # Each port leaves on a met3 stub past the ring at its own end. A port
    # sits at the end of its chain, where no strap of the other group runs
    # on the next track.
    edge = port_stubs(s, outer, [(net, end == "bottom", x, y) for net, end, x, y in port_pads])

    lines += [spice.device(f"XDUMMY_{k}", ["sub", "sub", "sub"], model, l=length) for k in range(2)]
    ports.append("sub")
    return cell.finish(name, s, spice.subckt(name, ports, lines), ports, "ptap", outer, "sub", edge)


def ring_and_ties(s, poly, runs):
    """A p-tap ring clear of the contents and of the poly by poly.9, psdm
    filling it, and each dummy tie (side, x, y) run into it on met1; returns
    the ring's outer box."""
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
    for side, x, y in runs:
        if side == "left":
            s.rect("met1", box[0] - middle, y - STRAP / 2, x + STRAP_REACH, y + STRAP / 2)
        else:
            s.rect("met1", x - STRAP_REACH, y - STRAP / 2, box[2] + middle, y + STRAP / 2)
    s.label("sub", "met1", outer[0] + guard_ring.TAP_WIDTH / 2, (outer[1] + outer[3]) / 2)
    return outer


def port_stubs(s, outer, pads):
    """A via2 on each port pad (net, down, x, y) and a met3 stub from it
    past the ring, down or up; returns the edge pins."""
    half = mos.TRACK_WIDTH / 2
    edge = {}
    for net, down, x, y in pads:
        via2_pad(s, x, y)
        if down:
            s.rect("met3", x - half, outer[1] - mos.TRACK_WIDTH, x + half, y)
            box = (x - half, outer[1] - mos.TRACK_WIDTH, x + half, outer[1])
        else:
            s.rect("met3", x - half, y, x + half, outer[3] + mos.TRACK_WIDTH)
            box = (x - half, outer[3], x + half, outer[3] + mos.TRACK_WIDTH)
        edge[net] = [Pin("met3", box, "edge")]
    return edge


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


# ------------------------------------------------------------------------------
#  Bank
# ------------------------------------------------------------------------------

# Every group of a bank is drawn twice, as sides p and n, interleaved p n n p
# so that the two sides of each group match. Side p runs on met1 on the first
# track of each head and side n on met2 on the second, as in the array above.
SIDES = ("p", "n")
SIDE_TRACK = {"p": 0, "n": 1}
ROW_GAP = rule("poly.9")
GROUP_NAME = re.compile(r"[a-z][a-z0-9]*(_[a-z0-9]+)*")
FLIP = {"bottom": "top", "top": "bottom"}


@dataclass(frozen=True)
class Slot:
    group: str
    side: str
    index: int              # place in its chain, counted from port a
    row: int
    column: int             # active column from the left; dummies are -1 and per_row
    entry: str              # end the chain comes in at
    exit: str               # end it leaves at


@dataclass(frozen=True)
class BankPort:
    name: str
    slot: Slot
    end: str
    leaves: str             # "down" or "up": edge of the bank its met3 stub runs to


@dataclass
class BankPlan:
    rows: int
    per_row: int
    slots: list
    chains: dict            # (group, side) -> slots from port a to port b
    ports: list
    dummies: list           # per row, the columns of its dummy units


def side_pattern(count):
    """Sides of one group's units in bank order. An odd count ends n p
    instead of p n, so no n strap runs past the last p unit's port."""
    return list("pnnp" * (count // 2)) + (["n", "p"] if count % 2 else [])


def row_length(total, rows):
    """Active units a row. Over several rows it is the least count of 2 mod 4
    that holds every unit, so each side has an odd count in a full row and a
    chain that enters a row at its bottom heads leaves it at the top, next to
    the row above."""
    if rows == 1:
        return total
    per_row = -(-total // rows)
    return per_row + (2 - per_row % 4) % 4


def check_bank(width, length, groups, rows):
    units.check_resistor(width, length)
    if not groups:
        raise ValueError("a bank needs at least one group")
    names = []
    for entry in groups:
        if not isinstance(entry, (tuple, list)) or len(entry) != 2:
            raise ValueError(f"group {entry!r} is not a (name, unit count) pair")
        name, count = entry
        if not isinstance(name, str) or not GROUP_NAME.fullmatch(name):
            raise ValueError(f"group name {name!r} is not lower-case letters and digits "
                             f"in words joined by single underscores")
        if not isinstance(count, int) or isinstance(count, bool):
            raise ValueError(f"unit count {count!r} of group {name} is not an integer")
        if count < 1:
            raise ValueError(f"unit count {count} of group {name} is below the limit of 1")
        names.append(name)
    if len(set(names)) != len(names):
        raise ValueError(f"group names {names} repeat")
    if not isinstance(rows, int) or isinstance(rows, bool):
        raise ValueError(f"row count {rows!r} is not an integer")
    if rows < 1:
        raise ValueError(f"row count {rows} is below the limit of 1")
    total = 2 * sum(count for _, count in groups)
    per_row = row_length(total, rows)
    filled = -(-total // per_row)
    if filled < rows:
        raise ValueError(f"row count {rows} leaves a row empty; {total} units fill at most "
                         f"{filled} rows of {per_row}")


def bank_plan(groups, rows):
    """Where every unit of a bank goes and how its chains are joined.

    Units follow one another in bank order along each row, left to right in
    even rows and right to left in odd ones, so a chain that runs off the end
    of a row carries on in the row above at the same end. Within a row a
    chain's units are joined by straps on the heads, and between rows by a
    wire from a top head up to a bottom head of the next row.
    """
    total = 2 * sum(count for _, count in groups)
    per_row = row_length(total, rows)

    # bank order, then rows and columns
    order = [(group, side) for group, count in groups for side in side_pattern(count)]
    places = []
    for k, (group, side) in enumerate(order):
        row, along = divmod(k, per_row)
        places.append((group, side, row, along if row % 2 == 0 else per_row - 1 - along))

    # each chain's ends: port a at the end that brings the chain out at the
    # top of its first row when it goes on to the next
    slots, chains = [], {}
    for group, _ in groups:
        for side in SIDES:
            mine = [(row, column) for g, s, row, column in places if g == group and s == side]
            first = [row for row, _ in mine].count(mine[0][0])
            spans = mine[-1][0] > mine[0][0]
            entry = ("top" if first % 2 == 0 else "bottom") if spans else "bottom"
            chain = []
            for index, (row, column) in enumerate(mine):
                if chain and row != chain[-1].row:
                    if row != chain[-1].row + 1 or chain[-1].exit != "top":
                        raise AssertionError(f"chain {group}_{side} cannot rise into row {row}")
                    entry = "bottom"
                elif chain:
                    entry = chain[-1].exit
                chain.append(Slot(group, side, index, row, column, entry, FLIP[entry]))
            chains[(group, side)] = chain
            slots += chain

    # dummies: one at each row end, and the unused end of the last row
    dummies = [[-1, per_row] for _ in range(rows)]
    spare = rows * per_row - total
    last = rows - 1
    if last % 2 == 0:
        dummies[last] += list(range(per_row - spare, per_row))
    else:
        dummies[last] += list(range(spare))
    dummies = [sorted(columns) for columns in dummies]

    ports = bank_ports(chains, rows)
    return BankPlan(rows, per_row, slots, chains, ports, dummies)


def bank_ports(chains, rows):
    """Each chain's two ports, with the edge each one's met3 stub runs to.
    Stubs run straight along their column over the other rows, so a column
    can carry two ports, the lower one leaving at the bottom and the upper one
    at the top."""
    found = []
    for (group, side), chain in chains.items():
        found.append((f"{group}_{side}_a", chain[0], chain[0].entry))
        found.append((f"{group}_{side}_b", chain[-1], chain[-1].exit))
    height = {port: 2 * slot.row + (end == "top") for port, slot, end in found}
    columns = {}
    for port, slot, end in found:
        columns.setdefault(slot.column, []).append(port)
    leaves = {}
    for column, names in columns.items():
        names.sort(key=lambda port: height[port])
        if len(names) > 2:
            raise ValueError(f"column {column} holds {len(names)} ports ({', '.join(names)}); "
                             f"the limit is 2, one leaving at each edge")
        if len(names) == 2:
            leaves[names[0]], leaves[names[1]] = "down", "up"
        else:
            leaves[names[0]] = "down" if height[names[0]] < rows else "up"
    return [BankPort(port, slot, end, leaves[port]) for port, slot, end in found]


def bank_port_names(groups):
    return [f"{group}_{side}_{end}" for group, _ in groups for side in SIDES for end in "ab"] + ["sub"]


# A bank drawn under a MIM array cannot bring its ports out on met3, which
# the array's plates fill. Its ports leave instead on met2 channels that run
# along the inner side of their heads to one end of the rows. The channels
# lie on the router's grid, counted from the bank's origin, so a block that
# places the bank at a multiple of the pitch reaches each one on its own track.
EXITS = ("left", "right")
CHANNEL_PITCH = route.PITCH
CHANNEL_HALF = route.HALF_WIRE["met2"]


def channel_heights(plan, length, row_pitch, exit):
    """Each port's channel height. On one head the port nearest the exit
    takes the channel nearest the head, so every hop inward from a pad to its
    channel passes only channels that end before its column."""
    heads = {}
    for port in plan.ports:
        heads.setdefault((port.slot.row, port.end), []).append(port)
    clear = STRAP / 2 + rule("m2.2") + CHANNEL_HALF
    found, taken = {}, {}
    for (row, end), ports in sorted(heads.items()):
        ports.sort(key=lambda port: port.slot.column if exit == "left" else -port.slot.column)
        head = row * row_pitch + track_y(length, end, 1)
        if end == "bottom":
            first = math.ceil((head + clear) / CHANNEL_PITCH - 1e-9)
            steps = [first + k for k in range(len(ports))]
        else:
            first = math.floor((head - clear) / CHANNEL_PITCH + 1e-9)
            steps = [first - k for k in range(len(ports))]
        for port, step in zip(ports, steps):
            found[port.name] = tech.snap(step * CHANNEL_PITCH)
        taken[(row, end)] = [tech.snap(step * CHANNEL_PITCH) for step in steps]
    for row in range(plan.rows):
        low, high = taken.get((row, "bottom")), taken.get((row, "top"))
        if low and high and max(low) + CHANNEL_PITCH > min(high) + 1e-9:
            raise ValueError(f"row {row} holds {len(low) + len(high)} ports; their channels "
                             f"on its two heads would meet")
    return found


def channel_stubs(s, outer, pads, channels, exit, reach):
    """A hop from each port pad (port, x, y) inward to its channel, met1 on
    side p past the n straps and met2 on side n, and the channel on met2 to
    `reach` past the ring at the exit end; returns the edge pins."""
    edge = {}
    end = tech.snap(outer[0] - reach if exit == "left" else outer[2] + reach)

    def stub(net, yc, x0, x1):
        s.rect("met2", min(x0, x1), yc - CHANNEL_HALF, max(x0, x1), yc + CHANNEL_HALF)
        box = (end, yc - CHANNEL_HALF, outer[0], yc + CHANNEL_HALF) if exit == "left" else \
            (outer[2], yc - CHANNEL_HALF, end, yc + CHANNEL_HALF)
        edge[net] = [Pin("met2", box, "edge")]

    for port, x, y in pads:
        yc = channels[port.name]
        lo, hi = min(y, yc - CHANNEL_HALF), max(y, yc + CHANNEL_HALF)
        if port.slot.side == "p":
            contact(s, x, y, "met1")
            s.rect("met1", x - STRAP / 2, lo, x + STRAP / 2, hi)
            via1_pad(s, x, yc)
        else:
            contact(s, x, y, "met2")
            s.rect("met2", x - STRAP / 2, lo, x + STRAP / 2, hi)
        stub(port.name, yc, end, x + (STRAP / 2 if exit == "left" else -STRAP / 2))
        s.label(port.name, "met2", x, yc)

    # sub: a via1 on the ring's side at the exit end, on the first channel
    # line clear of the ring's bottom side, and a met2 stub out
    yc = tech.snap(math.ceil((outer[1] + guard_ring.TAP_WIDTH + STRAP) / CHANNEL_PITCH - 1e-9)
                   * CHANNEL_PITCH)
    xr = tech.snap(outer[0] + guard_ring.TAP_WIDTH / 2 if exit == "left"
                   else outer[2] - guard_ring.TAP_WIDTH / 2)
    via1_pad(s, xr, yc)
    stub("sub", yc, end, xr)
    return edge


def resistor_bank(width=0.69, length=10.0, groups=(("a", 2),), rows=1, name="resistor_bank",
                  exit=None, reach=mos.TRACK_WIDTH):
    """Rows of res_high_po units holding named groups, each drawn as a series
    chain on side p and one on side n, interleaved p n n p. Every row ends in
    a dummy unit at each end, tied to the p-tap ring. Ports are
    <group>_<side>_a and <group>_<side>_b for each chain, and sub.

    With no exit, each port leaves on a met3 stub along its column past the
    ring. With exit "left" or "right", each port and sub leave on met2 at
    that end of the rows, `reach` past the ring, and the bank holds no via2
    and no met3, so it can be drawn under a MIM array."""
    check_bank(width, length, groups, rows)
    if exit is not None and exit not in EXITS:
        raise ValueError(f"exit {exit!r} is unknown; use left or right")
    if reach < mos.TRACK_WIDTH:
        raise ValueError(f"stub reach {reach} um is below the limit of {mos.TRACK_WIDTH} um")
    groups = tuple((group, count) for group, count in groups)
    plan = bank_plan(groups, rows)
    pitch, _ = units.resistor_unit_pitch(width, length)
    row_pitch = tech.snap(length + 2 * HEAD + ROW_GAP)

    def x_of(column):
        return tech.snap((column + 1) * pitch + width / 2)

    def y_of(row, end, track):
        return tech.snap(row * row_pitch + track_y(length, end, track))

    # units: one row drawn, then placed once a row
    s = Shapes()
    row_units = Shapes()
    for k in range(plan.per_row + 2):
        draw_unit(row_units, k * pitch, width, length)
    for row in range(rows):
        s.extend(row_units.moved(dy=row * row_pitch))

    # implant, rpm and npc over the whole bank
    poly = s.bbox(["poly"])
    for layer, grow in (("rpm", rule("rpm.3")), ("npc", max(rule("rpm.5"), rule("licon.15")))):
        s.rect(layer, poly[0] - grow, poly[1] - grow, poly[2] + grow, poly[3] + grow)

    # straps within a row, and rises from a top head into the next row
    for chain in plan.chains.values():
        for first, second in zip(chain, chain[1:]):
            track = SIDE_TRACK[first.side]
            layer = STRAP_LAYERS[track]
            x0, x1 = x_of(first.column), x_of(second.column)
            if first.row == second.row:
                y = y_of(first.row, first.exit, track)
                contact(s, x0, y, layer)
                contact(s, x1, y, layer)
                s.rect(layer, min(x0, x1) - STRAP_REACH, y - STRAP / 2,
                       max(x0, x1) + STRAP_REACH, y + STRAP / 2)
                continue
            y0 = y_of(first.row, "top", track)
            y1 = y_of(second.row, "bottom", track)
            gap = tech.snap(first.row * row_pitch + length + HEAD + ROW_GAP / 2)
            contact(s, x0, y0, layer)
            contact(s, x1, y1, layer)
            s.rect(layer, x0 - STRAP / 2, y0, x0 + STRAP / 2, gap + STRAP / 2)
            s.rect(layer, x1 - STRAP / 2, gap - STRAP / 2, x1 + STRAP / 2, y1)
            if x0 != x1:
                s.rect(layer, min(x0, x1) - STRAP / 2, gap - STRAP / 2,
                       max(x0, x1) + STRAP / 2, gap + STRAP / 2)

    # port pads
    pads = []
    for port in plan.ports:
        x = x_of(port.slot.column)
        y = y_of(port.slot.row, port.end, SIDE_TRACK[port.slot.side])
        if exit is None:
            contact(s, x, y, "met2")
            s.label(port.name, "met2", x, y)
        pads.append((port, x, y))

    # dummies: both heads on met1, joined along each run at a row end
    runs = []
    for row, columns in enumerate(plan.dummies):
        left, right = -1, plan.per_row
        while left + 1 in columns:
            left += 1
        while right - 1 in columns:
            right -= 1
        for end in ("bottom", "top"):
            y = y_of(row, end, 0)
            for column in columns:
                mcon_pad(s, x_of(column), y)
            runs.append(("left", x_of(left), y))
            runs.append(("right", x_of(right), y))

    outer = ring_and_ties(s, poly, runs)

    if exit is None:
        # met3 stubs from the pads, straight over the rows and past the ring
        edge = port_stubs(s, outer, [(port.name, port.leaves == "down", x, y) for port, x, y in pads])
    else:
        channels = channel_heights(plan, length, row_pitch, exit)
        edge = channel_stubs(s, outer, pads, channels, exit, reach)

    # schematic: one line a unit
    model = units.model_name(width)
    lines = []
    for (group, side), chain in plan.chains.items():
        label = f"{group}_{side}"
        nets = [f"{label}_a"] + [f"{label}_{k}" for k in range(1, len(chain))] + [f"{label}_b"]
        lines += [spice.device(f"XR{label}_{k}", [nets[k], nets[k + 1], "sub"], model, l=length)
                  for k in range(len(chain))]
    count = sum(len(columns) for columns in plan.dummies)
    lines += [spice.device(f"XDUMMY_{k}", ["sub", "sub", "sub"], model, l=length) for k in range(count)]
    ports = bank_port_names(groups)
    return cell.finish(name, s, spice.subckt(name, ports, lines), ports, "ptap", outer, "sub", edge)
