# ==============================================================================
#  cell.py    A drawn cell with its subcircuit, ports and pins
# ==============================================================================

from dataclasses import dataclass, field
from functools import cached_property

from . import tech
from .draw import to_cell
from .tech import rule

# metal above each pin layer
ABOVE = {"met1": "met2", "met2": "met3", "met3": "met4"}

# The via from a pin layer up: its cut, the pin layer's enclosure of it on all
# sides and on two opposite sides, half the landing on the layer above and
# that layer's spacing.
VIA_UP = {
    "met1": (rule("via.1a"), rule("via.4a"), rule("via1.5a"),
             tech.snap(rule("via.1a") / 2 + rule("m2.5")), rule("m2.2")),
    "met2": (rule("via2.1a"), rule("via2.4"), rule("via2.5"),
             tech.snap(max(rule("via2.1a") / 2 + rule("m3.4"), rule("m3.1") / 2)), rule("m3.2")),
    "met3": (rule("via3.1a"), rule("via3.4"), rule("via3.5"),
             tech.snap(max(rule("via3.1a") / 2 + rule("m4.3"), rule("m4.1") / 2)), rule("m4.2")),
}


@dataclass(frozen=True)
class Pin:
    """A metal box of one port that a wire from outside the cell reaches:
    at the edge outside the ring, or from the layer above, which the cell
    leaves free over the whole box."""
    layer: str
    box: tuple
    access: str             # "edge" or "above"


@dataclass
class Cell:
    name: str
    shapes: object          # draw.Shapes
    netlist: str
    ports: list
    ring: str               # "ptap" or "ntap"
    ring_box: tuple         # outer edge of the cell's own ring
    pins: dict = field(default_factory=dict)

    @property
    def bbox(self):
        return self.shapes.bbox()

    @cached_property
    def gds(self):
        return to_cell(self.name, self.shapes)


# ------------------------------------------------------------------------------
#  Pins
# ------------------------------------------------------------------------------

def free_spans(lo, hi, blocked):
    """Parts of [lo, hi] outside every (a, b) of `blocked`."""
    spans, start = [], lo
    for a, b in sorted(blocked):
        if b <= start or a >= hi:
            continue
        if a > start:
            spans.append((start, a))
        start = max(start, b)
    if start <= hi:
        spans.append((start, hi))
    return spans


def above_pins(shapes, layer, box):
    """Stretches of a wire `box` on `layer` that take a via up, enclosed by
    the wire on two opposite sides along its length, with no shape of the
    cell on the layer above within spacing of the via's landing there."""
    cut, enclose, enclose_long, half, space = VIA_UP[layer]
    x0, y0, x1, y1 = box
    horizontal = x1 - x0 >= y1 - y0
    across = (y0, y1) if horizontal else (x0, x1)
    if across[1] - across[0] < cut + 2 * enclose - 1e-9:
        return []
    middle = (across[0] + across[1]) / 2
    blocked = []
    for name, a0, b0, a1, b1 in shapes.rects:
        if name != ABOVE[layer]:
            continue
        along, side = ((a0, a1), (b0, b1)) if horizontal else ((b0, b1), (a0, a1))
        if side[1] <= middle - half - space or side[0] >= middle + half + space:
            continue
        blocked.append((along[0] - space - half, along[1] + space + half))
    lo, hi = (x0, x1) if horizontal else (y0, y1)
    reach = cut / 2 + enclose_long
    pins = []
    margin = max(reach, half)
    for a, b in free_spans(tech.snap(lo + margin), tech.snap(hi - margin), blocked):
        a, b = tech.snap_up(a - reach), tech.snap_down(b + reach)
        if b - a < 2 * reach - 1e-9:
            continue
        pins.append(Pin(layer, (a, y0, b, y1) if horizontal else (x0, a, x1, b), "above"))
    return pins


def largest_under(shapes, layer, x, y):
    """The largest rectangle of `layer` under a point."""
    found = [r[1:] for r in shapes.rects
             if r[0] == layer and r[1] <= x <= r[3] and r[2] <= y <= r[4]]
    if not found:
        return None
    return max(found, key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))


def outward(box, ring):
    """The side of the ring that a box lies wholly beyond, or None."""
    for side, beyond in (("top", box[1] >= ring[3] - 1e-9), ("bottom", box[3] <= ring[1] + 1e-9),
                         ("right", box[0] >= ring[2] - 1e-9), ("left", box[2] <= ring[0] + 1e-9)):
        if beyond:
            return side
    return None


def ring_pins(shapes, outer):
    """The four sides of a tap ring's met1, each reached from met2 above."""
    from .guard_ring import TAP_WIDTH
    x0, y0, x1, y1 = outer
    t = TAP_WIDTH
    sides = [(x0, y0, x1, y0 + t), (x0, y1 - t, x1, y1), (x0, y0 + t, x0 + t, y1 - t),
             (x1 - t, y0 + t, x1, y1 - t)]
    pins = []
    for side in sides:
        pins += above_pins(shapes, "met1", side)
    return pins


def finish(name, shapes, netlist, ports, ring, ring_box, body, edge=None):
    """A Cell whose pins are the pins given in `edge` for the ports named
    there, the ring's met1 as well for the body port, and for every other
    port the free stretches of its labelled met2 wire."""
    edge = edge or {}
    pins = {port: list(edge.get(port, [])) for port in ports}
    pins[body] += ring_pins(shapes, ring_box)
    for text, layer, x, y in shapes.labels:
        if text == body or text in edge or text not in pins or layer != "met2":
            continue
        box = largest_under(shapes, layer, x, y)
        if box is None:
            raise ValueError(f"label {text} of {name} is on no {layer}")
        pins[text] += above_pins(shapes, layer, box)
    return Cell(name, shapes, netlist, list(ports), ring, ring_box, pins)


def unreachable(cell):
    """Ports of a cell that no pin reaches."""
    return [port for port in cell.ports if not cell.pins.get(port)]
