# ==============================================================================
#  mirror.py    Cascoded current mirrors with integer output ratios
# ==============================================================================

import numbers

from . import cell, guard_ring, mos, spice, tech
from .diffpair import dummy_island, moved_box
from .draw import Shapes, via2_pad
from .mos import Island
from .tech import rule

# ------------------------------------------------------------------------------
#  Parameters
# ------------------------------------------------------------------------------

def branch_names(count):
    return ["ref"] + [f"out{k}" for k in range(count - 1)]


def check_ratios(ratios):
    if not isinstance(ratios, (list, tuple)):
        raise ValueError(f"ratios {ratios!r} are not a list of integers")
    if len(ratios) < 2:
        raise ValueError(f"ratios {tuple(ratios)} give {max(len(ratios) - 1, 0)} outputs; "
                         f"the limit is at least 1 output after the reference")
    for branch, ratio in zip(branch_names(len(ratios)), ratios):
        if not isinstance(ratio, numbers.Integral) or isinstance(ratio, bool):
            raise ValueError(f"ratio {ratio!r} of {branch} is not an integer")
        if ratio < 1:
            raise ValueError(f"ratio {ratio} of {branch} is below the limit of 1")


def check_unit(unit_fingers):
    if not isinstance(unit_fingers, numbers.Integral) or isinstance(unit_fingers, bool):
        raise ValueError(f"unit finger count {unit_fingers!r} is not an integer")
    if unit_fingers < 2:
        raise ValueError(f"unit finger count {unit_fingers} is below the limit of 2")
    if unit_fingers % 2:
        raise ValueError(f"unit finger count {unit_fingers} is odd; a unit is drawn as "
                         f"pairs of fingers around one drain, so it must be even")


# ------------------------------------------------------------------------------
#  Finger pattern
# ------------------------------------------------------------------------------

def spread(counts):
    """Device of every finger pair along the row, for `counts` pairs a device.

    Slots are taken in mirrored pairs from the centre outwards. Each device
    with an odd count first gets one lone slot, smallest count first: the
    centre slot of an odd row, then the two halves of the innermost free
    mirrored pair, the lower-numbered device on the left. The mirrored pairs
    left over go round-robin, in device order, to the devices with pairs
    still to place.
    """
    total = sum(counts)
    centre = (total - 1) / 2
    mirrored = [(total // 2 - 1 - k, total - total // 2 + k) for k in range(total // 2)]
    slots = [None] * total

    # lone slots
    odd = sorted((k for k, c in enumerate(counts) if c % 2), key=lambda k: (counts[k], k))
    if total % 2:
        slots[int(centre)] = odd.pop(0)
    while odd:
        left, right = mirrored.pop(0)
        slots[left], slots[right] = odd.pop(0), odd.pop(0)

    # mirrored pairs
    halves = [c // 2 for c in counts]
    while mirrored:
        for device in range(len(counts)):
            if halves[device] and mirrored:
                left, right = mirrored.pop(0)
                slots[left] = slots[right] = device
                halves[device] -= 1
    return slots


def offsets(slots, count):
    """Centroid of each device from the row centre, in pair pitches."""
    centre = (len(slots) - 1) / 2
    result = []
    for device in range(count):
        own = [k for k, d in enumerate(slots) if d == device]
        result.append(sum(own) / len(own) - centre)
    return result


def finger_pattern(ratios, unit_fingers=2):
    """Branch index of every bottom finger, left to right."""
    check_ratios(ratios)
    check_unit(unit_fingers)
    slots = spread([r * unit_fingers // 2 for r in ratios])
    return [d for d in slots for _ in range(2)]


# ------------------------------------------------------------------------------
#  Cell pieces
# ------------------------------------------------------------------------------

def bottom_island(slots, drains):
    """Pairs of fingers with their drain in the middle and shared sources."""
    sd = ["s"]
    for device in slots:
        sd += [drains[device], "s"]
    return Island(gates=["gate"] * (2 * len(slots)), sd=sd)


def cascode_islands(slots, sources, drains):
    """The bottom row's slots again, each run of one branch on its own island
    with its source at both ends."""
    runs = []
    for device in slots:
        if runs and runs[-1][0] == device:
            runs[-1][1] += 1
        else:
            runs.append([device, 1])
    islands = []
    for device, pairs in runs:
        sd = [sources[device]]
        for _ in range(pairs):
            sd += [drains[device], sources[device]]
        islands.append(Island(gates=["casc"] * (2 * pairs), sd=sd))
    return islands


def track(shapes, x, y0, y1, pad_low=True):
    """Vertical met3 track with a via2 at each end."""
    y0, y1 = sorted((y0, y1))
    if pad_low:
        via2_pad(shapes, x, y0)
    via2_pad(shapes, x, y1)
    shapes.rect("met3", x - mos.TRACK_WIDTH / 2, y0, x + mos.TRACK_WIDTH / 2, y1)


def schematic(name, kind, ports, branches, mids, fingers, size, casc_size=None):
    model = tech.MOS[kind]["model"]
    lines = []
    for branch, mid, count in zip(branches, mids, fingers):
        lines.append(spice.device(f"XM{branch.upper()}", [mid, "ref", "s", "b"], model,
                                  w=size[0], l=size[1], m=count))
    if casc_size:
        for branch, mid, count in zip(branches, mids, fingers):
            lines.append(spice.device(f"XC{branch.upper()}", [branch, "casc", mid, "b"], model,
                                      w=casc_size[0], l=casc_size[1], m=count))
    if casc_size and casc_size != size:
        lines.append(spice.device("XDUMMY", ["b"] * 4, model, w=size[0], l=size[1], m=2))
        lines.append(spice.device("XDUMMYC", ["b"] * 4, model, w=casc_size[0], l=casc_size[1], m=2))
    else:
        lines.append(spice.device("XDUMMY", ["b"] * 4, model, w=size[0], l=size[1],
                                  m=4 if casc_size else 2))
    return spice.subckt(name, ports, lines)


def bus_levels(mids, cascode):
    """Level of each bottom-row bus. Without cascodes the first two outputs,
    which a differential stage loads, lie either side of the source bus, so
    they couple to each other little."""
    if cascode or len(mids) < 3:
        return {"s": 0, **{mid: 1 + k for k, mid in enumerate(mids)}}
    order = [mids[1], "s", mids[2], mids[0]] + list(mids[3:])
    return {net: level for level, net in enumerate(order)}


# ------------------------------------------------------------------------------
#  Mirror
# ------------------------------------------------------------------------------

def mirror_cascode(kind="nfet_01v8", w=2.0, l=1.0, ratios=(1, 1, 4), cascode=True,
                   w_casc=None, l_casc=None, unit_fingers=2, name="mirror_cascode"):
    """A reference branch and len(ratios) - 1 outputs in a tap ring. Branch k
    is ratios[k] units of `unit_fingers` fingers of W `w` and L `l`.

    Ports are ref, out0, out1, ..., casc (with cascodes only), s and b. The
    bottom devices share their gate and their source `s`. Without cascodes
    `ref` is the drain of the diode-connected reference. With cascodes
    (wide-swing form) each bottom drain feeds the source of its branch's
    cascode of W `w_casc` and L `l_casc` (by default `w` and `l`), the
    cascode gates are `casc`, and `ref` is the drain of the reference cascode
    and the common bottom gate. The ring
    is a p-tap for nfet_01v8 and an n-tap in an n-well for pfet_01v8, labelled
    `b`, and every dummy is tied to it.

    The bottom devices lie in one row of finger pairs, each pair with its
    drain in the middle and its sources shared with its neighbours, in the
    slots that `spread` gives. A device with an even number of pairs, and the
    one given the centre slot of an odd row, has its centroid on the row
    centre. Any other device with an odd number n of pairs is off by d / n
    pair pitches, where d is the distance of its lone slot from the centre.
    For ratios (1, 1, 4) with two fingers a unit the pairs are
    out1 out1 ref out0 out1 out1, so ref lies one finger pitch (1.29 um at
    L 1 um) left of the centre, out0 one finger pitch right, and out1 on it.
    With four fingers a unit all three lie on it.

    The cascodes lie in a second row above, mirrored, in the same slots, each
    run of pairs of one branch on its own island with its source at both
    ends. The gaps between islands can move a cascode's centroid off the
    place of its bottom device by part of a gap. For ratios (1, 1, 4) with
    two fingers a unit and L 0.5 um, the cascodes of ref and out0 lie 1.07 um
    either side of the centre and that of out1 on it. The bottom drains
    reach the cascode sources, and the bottom gates the reference drain, by
    met3 tracks over the met2 buses between the rows. Each row has a dummy
    finger at both ends.
    """
    mos.check_device(kind, w, l)
    if not isinstance(cascode, bool):
        raise ValueError(f"cascode {cascode!r} is not True or False")
    if cascode:
        try:
            mos.check_device(kind, w if w_casc is None else w_casc, l if l_casc is None else l_casc)
        except ValueError as error:
            raise ValueError(f"cascode {error}") from None
    else:
        for key, value in (("w_casc", w_casc), ("l_casc", l_casc)):
            if value is not None:
                raise ValueError(f"{key} = {value} um is given without cascodes")
    check_ratios(ratios)
    check_unit(unit_fingers)
    ratios = [int(r) for r in ratios]
    w_casc = w if w_casc is None else w_casc
    l_casc = l if l_casc is None else l_casc

    branches = branch_names(len(ratios))
    mids = [f"{b}_mid" for b in branches] if cascode else list(branches)
    counts = [r * unit_fingers // 2 for r in ratios]
    slots = spread(counts)

    # bottom row
    bottom_levels = bus_levels(mids, cascode)
    bottom = mos.draw_row(kind, w, l, [dummy_island(), bottom_island(slots, mids), dummy_island()],
                          gate_level={"gate": 0}, bus_level=bottom_levels,
                          pad_at={"gate": "first"}, met3_pads=True)
    s = Shapes()
    s.extend(bottom.shapes)
    ties = list(bottom.ties)
    bus_at = {net: mos.bus_y(w, level) for net, level in bottom_levels.items()}
    strips = [x for x, _, dummy in bottom.sd_x if not dummy]

    # cascode row, mirrored above the buses
    gate_x, gate_y = bottom.pads["gate"]
    joiners = {}
    if cascode:
        casc_levels = {}
        for k, branch in enumerate(branches):
            casc_levels[branch] = k
            casc_levels[mids[k]] = len(branches) + k
        islands = [dummy_island()] + cascode_islands(slots, mids, branches) + [dummy_island()]
        upper = mos.draw_row(kind, w_casc, l_casc, islands,
                             gate_level={"casc": 0}, bus_level=casc_levels,
                             pad_at={"casc": "first"})
        dx = tech.snap_down((bottom.width - upper.width) / 2)
        dy = tech.snap(mos.bus_y(w, len(bottom_levels) - 1) + mos.BUS_PITCH
                       + mos.bus_y(w_casc, len(casc_levels) - 1))
        s.extend(upper.shapes.moved(dx=dx, dy=dy, mirror_y=True))
        ties += [moved_box(box, dx, dy, True) for box in upper.ties]
        strips += [x + dx for x, _, dummy in upper.sd_x if not dummy]
        upper_at = {net: tech.snap(dy - mos.bus_y(w_casc, level))
                    for net, level in casc_levels.items()}
        for k, mid in enumerate(mids):
            joiners[mid] = (tech.snap(gate_x + (k + 1) * mos.TRACK_PITCH),
                            bus_at.pop(mid), upper_at.pop(mid))
        bus_at.update(upper_at)
        casc_pad = (upper.pads["casc"][0] + dx, tech.snap(dy - upper.pads["casc"][1]))

    # met2 buses across both rows and every track
    reach = rule("via2.1a") / 2 + rule("via2.5")
    xs = strips + [gate_x] + [x for x, _, _ in joiners.values()]
    x0, x1 = min(xs) - reach, max(xs) + reach
    half = mos.BUS_HEIGHT / 2
    for y in bus_at.values():
        s.rect("met2", x0, y - half, x1, y + half)
    for x, y_low, y_high in joiners.values():
        s.rect("met2", x0, y_low - half, x1, y_low + half)
        s.rect("met2", x0, y_high - half, x1, y_high + half)
        track(s, x, y_low, y_high)

    # bottom gates up to the reference drain
    track(s, gate_x, gate_y, bus_at["ref"], pad_low=False)

    outer = guard_ring.enclose(kind, s, ties)
    for net in branches + ["s"]:
        s.label(net, "met2", strips[0], bus_at[net])
    ports = list(branches)
    if cascode:
        s.label("casc", "met2", *casc_pad)
        ports.append("casc")
    ports += ["s", "b"]
    fingers = [r * unit_fingers for r in ratios]
    casc_size = (w_casc, l_casc) if cascode else None
    netlist = schematic(name, kind, ports, branches, mids, fingers, (w, l), casc_size)
    return cell.finish(name, s, netlist, ports, guard_ring.ring_kind(kind), outer, "b")
