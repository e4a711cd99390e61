# ==============================================================================
#  mos.py    Multi-finger nfet_01v8 and pfet_01v8 rows
# ==============================================================================

from dataclasses import dataclass, field

from . import cell, guard_ring, spice, tech
from .draw import Shapes, cut_positions, mcon_pad, via1_pad, via2_landing, via2_pad
from .tech import rule

# ------------------------------------------------------------------------------
#  Pitches
# ------------------------------------------------------------------------------

# met1 strip wide enough for a via1 landing
SD_STRIP = tech.snap(rule("via.1a") + 2 * rule("via.4a"))

# met2 buses take a via2 landing, and strips of two rows facing each other
# across neighbouring buses keep their met1 ends apart
BUS_HEIGHT = tech.snap(rule("via2.1a") + 2 * rule("via2.4"))
BUS_PITCH = tech.snap_up(max(BUS_HEIGHT + rule("m2.2"),
                             rule("via.1a") + 2 * rule("via1.5a") + rule("m1.2")))

# met3 tracks are as wide as a via2 landing
TRACK_WIDTH = tech.snap(max(rule("via2.1a") + 2 * rule("m3.4"), rule("m3.1")))
TRACK_PITCH = tech.snap(TRACK_WIDTH + rule("m3.2"))


# ------------------------------------------------------------------------------
#  Parameters
# ------------------------------------------------------------------------------

def check_device(kind, w, l, fingers=1):
    """Refuse a device the kit's rules do not allow, before anything is drawn."""
    if kind not in tech.MOS:
        raise ValueError(f"device type {kind!r} is unknown; use one of {sorted(tech.MOS)}")
    if not isinstance(fingers, int) or isinstance(fingers, bool):
        raise ValueError(f"finger count {fingers!r} is not an integer")
    if fingers < 1:
        raise ValueError(f"finger count {fingers} is below the limit of 1")
    for label, value in (("finger width", w), ("gate length", l)):
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise ValueError(f"{label} {value!r} is not a number of um")
    if w < rule("difftap.2") - 1e-9:
        raise ValueError(f"finger width {w} um is below {rule('difftap.2')} um (rule difftap.2)")
    if l < rule("poly.1a") - 1e-9:
        raise ValueError(f"gate length {l} um is below {rule('poly.1a')} um (rule poly.1a)")
    tech.require_grid("finger width", w)
    tech.require_grid("gate length", l)


def pad_width(l):
    return max(l, rule("licon.1") + 2 * rule("licon.8"))


def sd_length(l):
    """Diffusion between gates: one licon column, and room for the gate pads."""
    # one grid step over licon.11 on each side of the contact
    contact = rule("licon.1") + 2 * (rule("licon.11") + tech.GRID)
    pads = rule("poly.2") + pad_width(l) - l
    return tech.snap_up(max(contact, pads, rule("poly.7")))


def pitch(l):
    return tech.snap(l + sd_length(l))


def level_y(level):
    """Centre of the gate licon row of a contact level, below the diffusion."""
    top = -tech.snap_up(rule("licon.9") + rule("n/psdm.5a"))
    pad_height = rule("licon.1") + 2 * rule("licon.8a")
    return tech.snap(top - rule("licon.1") / 2 - level * (pad_height + rule("poly.2")))


def bus_y(w, level):
    """Centre of a met2 bus above the diffusion."""
    return tech.snap(w + rule("poly.8") + BUS_HEIGHT / 2 + level * BUS_PITCH)


# ------------------------------------------------------------------------------
#  Row
# ------------------------------------------------------------------------------

@dataclass
class Island:
    gates: list
    sd: list
    dummy: bool = False


@dataclass
class Row:
    shapes: Shapes = field(default_factory=Shapes)
    gate_left: list = field(default_factory=list)  # (left edge, net, dummy)
    sd_x: list = field(default_factory=list)       # (contact centre, net, dummy)
    pads: dict = field(default_factory=dict)       # net -> (x, y) of its met2 pad
    ties: list = field(default_factory=list)       # met1 boxes to join to the body
    width: float = 0.0


def island_width(l, count):
    return sd_length(l) * (count + 1) + l * count


@dataclass(frozen=True)
class Frame:
    """Offsets from the left edge of a gate or a source/drain region."""
    sd_contact: float      # centre of the licon column
    pad_left: float        # gate pad
    pad_width: float
    licon_x: tuple         # centres of the gate pad's licons


def frame(l):
    # An odd count of grid steps has no centre on the grid. Each offset is
    # rounded down once here and shared by every finger, so fingers never
    # differ by the way one centre rounds.
    sd = sd_length(l)
    pad_w = pad_width(l)
    pad_left = tech.snap_down((l - pad_w) / 2)
    licon_x = cut_positions(pad_left + rule("licon.8"), pad_left + pad_w - rule("licon.8"),
                            rule("licon.1"), rule("licon.2"))
    return Frame(tech.snap_down(sd / 2), pad_left, pad_w, tuple(licon_x))


def draw_row(kind, w, l, islands, gate_level, bus_level, pad_at, met3_pads=False):
    """One row of islands, diffusion from y = 0 to w, gate contacts below.

    gate_level maps a gate net to its contact level, bus_level an SD net to its
    met2 bus, and pad_at a gate net to 'first' or 'last' SD of the row for its
    met1-met2 pad. Dummy islands join all their terminals on li and give
    met1 strips in `ties`, which the caller runs into the body ring.

    A met3 gate pad alone is under the met3 area of rule m3.6, so met3_pads
    is only for a caller that runs a met3 track from each pad.
    """
    row = Row()
    s = row.shapes
    sd = sd_length(l)
    offsets = frame(l)
    gap = rule("difftap.3")
    half_licon = rule("licon.1") / 2

    # fingers placed by their left edges
    x = 0.0
    for island in islands:
        if len(island.sd) != len(island.gates) + 1:
            raise ValueError("an island needs one more source/drain than gates")
        x1 = tech.snap(x + island_width(l, len(island.gates)))
        s.rect("diff", x, 0, x1, w)
        for k, net in enumerate(island.sd):
            left = tech.snap(x + k * (l + sd))
            row.sd_x.append((left + offsets.sd_contact, net, island.dummy))
        for k, net in enumerate(island.gates):
            row.gate_left.append((tech.snap(x + sd + k * (l + sd)), net, island.dummy))
        x = tech.snap(x1 + gap)
    row.width = tech.snap(x - gap)
    grow = rule("n/psdm.5a")
    s.rect(tech.MOS[kind]["diff_implant"], -grow, -grow, row.width + grow, w + grow)

    # poly gates and their contact pads
    licon_lo = offsets.licon_x[0] - half_licon
    licon_hi = offsets.licon_x[-1] + half_licon
    pad_half_h = half_licon + rule("licon.8a")
    endcap = rule("poly.8")
    used_levels = set()
    for gx, net, dummy in row.gate_left:
        level = 0 if dummy else gate_level[net]
        cy = level_y(level)
        pad_x = gx + offsets.pad_left
        s.rect("poly", gx, cy - pad_half_h, gx + l, w + endcap)
        s.rect("poly", pad_x, cy - pad_half_h, pad_x + offsets.pad_width, cy + pad_half_h)
        for cx in offsets.licon_x:
            s.rect("licon", gx + cx - half_licon, cy - half_licon,
                   gx + cx + half_licon, cy + half_licon)
        used_levels.add(level)

    if row.gate_left:
        xs = [g[0] for g in row.gate_left]
        npc_x0 = min(xs) + licon_lo - rule("licon.15")
        npc_x1 = max(xs) + licon_hi + rule("licon.15")
        npc_y0 = level_y(max(used_levels)) - half_licon - rule("licon.15")
        npc_y1 = level_y(0) + half_licon + rule("licon.15")
        s.rect("npc", npc_x0, npc_y0, npc_x1, npc_y1)

    # source and drain strips
    edge = rule("licon.5c")
    licon_rows = cut_positions(edge, w - edge, rule("licon.1"), rule("licon.2"))
    li_y0 = licon_rows[0] - half_licon - rule("li.5")
    li_y1 = licon_rows[-1] + half_licon + rule("li.5")
    # start the strips one met1 space above the gate pads
    pad_top = level_y(0) + rule("via.1a") / 2 + rule("via.4a")
    lowest = pad_top + rule("m1.2") + rule("m1.5")
    mcon_rows = cut_positions(max(li_y0, lowest), li_y1, rule("ct.1"), rule("ct.2"))
    strip_bottom = mcon_rows[0] - rule("ct.1") / 2 - rule("m1.5")
    strip_top = mcon_rows[-1] + rule("ct.1") / 2 + rule("m1.5")
    for cx, net, dummy in row.sd_x:
        for cy in licon_rows:
            s.rect("licon", cx - half_licon, cy - half_licon, cx + half_licon, cy + half_licon)
        bottom = level_y(0) - half_licon if dummy else li_y0
        s.rect("li", cx - half_licon, bottom, cx + half_licon, li_y1)
        if dummy:
            continue
        for cy in mcon_rows:
            s.rect("mcon", cx - rule("ct.1") / 2, cy - rule("ct.1") / 2,
                   cx + rule("ct.1") / 2, cy + rule("ct.1") / 2)
        by = bus_y(w, bus_level[net])
        top = by + rule("via.1a") / 2 + rule("via1.5a")
        s.rect("met1", cx - SD_STRIP / 2, strip_bottom, cx + SD_STRIP / 2, top)
        via1_pad(s, cx, by)

    # gate buses on li, one contact level per net
    real_sd = [x for x, _, dummy in row.sd_x if not dummy]
    for net, level in gate_level.items():
        xs = [gx for gx, n, dummy in row.gate_left if n == net and not dummy]
        if not xs:
            continue
        px = real_sd[0] if pad_at[net] == "first" else real_sd[-1]
        cy = level_y(level)
        x0 = min(min(xs) + licon_lo - rule("li.5"), px - rule("ct.1") / 2)
        x1 = max(max(xs) + licon_hi + rule("li.5"), px + rule("ct.1") / 2)
        s.rect("li", x0, cy - half_licon, x1, cy + half_licon)
        mcon_pad(s, px, cy)
        via1_pad(s, px, cy)
        via2_landing(s, px, cy)
        if met3_pads:
            via2_pad(s, px, cy)
        row.pads[net] = (px, cy)

    # dummy islands: one li comb on contact level 0, met1 on the outer strips
    index_sd = 0
    for island in islands:
        count = len(island.sd)
        strips = row.sd_x[index_sd:index_sd + count]
        index_sd += count
        if island.dummy:
            cy = level_y(0)
            s.rect("li", strips[0][0] - half_licon, cy - half_licon,
                   strips[-1][0] + half_licon, cy + half_licon)
            for cx in (strips[0][0], strips[-1][0]):
                for cy in mcon_rows:
                    s.rect("mcon", cx - half_licon, cy - half_licon, cx + half_licon, cy + half_licon)
                box = s.rect("met1", cx - SD_STRIP / 2, strip_bottom, cx + SD_STRIP / 2, strip_top)
                row.ties.append(box)
    return row


def draw_buses(shapes, row, w, levels):
    """met2 buses over the real source/drain strips, labelled with their net."""
    strips = [(x, net) for x, net, dummy in row.sd_x if not dummy]
    half = BUS_HEIGHT / 2
    # long enough for a via2 from above even where a bus has one strip
    reach = max(rule("via.1a") / 2 + rule("m2.5"), rule("via2.1a") / 2 + rule("via2.5"))
    for net, level in levels.items():
        xs = [x for x, n in strips if n == net]
        y = bus_y(w, level)
        shapes.rect("met2", min(xs) - reach, y - half, max(xs) + reach, y + half)
        shapes.label(net, "met2", xs[0], y)


# ------------------------------------------------------------------------------
#  Single device
# ------------------------------------------------------------------------------

def transistor(kind="nfet_01v8", w=1.0, l=0.15, fingers=2, name=None):
    """One device of `fingers` fingers, source first, a dummy at each end and
    a guard ring; ports d g s b."""
    check_device(kind, w, l, fingers)
    name = name or kind
    sd = ["s" if k % 2 == 0 else "d" for k in range(fingers + 1)]
    dummy = Island(gates=["b"], sd=["b", "b"], dummy=True)
    islands = [dummy, Island(gates=["g"] * fingers, sd=sd), dummy]
    row = draw_row(kind, w, l, islands, gate_level={"g": 0},
                   bus_level={"s": 0, "d": 1}, pad_at={"g": "first"})
    s = row.shapes
    draw_buses(s, row, w, {"s": 0, "d": 1})
    s.label("g", "met2", *row.pads["g"])

    outer = guard_ring.enclose(kind, s, row.ties)

    model = tech.MOS[kind]["model"]
    lines = [
        spice.device("XM", ["d", "g", "s", "b"], model, w=w, l=l, m=fingers),
        spice.device("XDUMMY", ["b", "b", "b", "b"], model, w=w, l=l, m=2),
    ]
    ports = ["d", "g", "s", "b"]
    return cell.finish(name, s, spice.subckt(name, ports, lines), ports,
                       guard_ring.ring_kind(kind), outer, "b")
