# ==============================================================================
#  block.py    Instance tables: a block's cells and its schematic
# ==============================================================================

import math
from dataclasses import dataclass, field

import gdstk

from . import route
from ..primitives import guard_ring, spice, tech
from ..primitives.cell import Cell, Pin, above_pins
from ..primitives.draw import Shapes, to_cell
from ..primitives.tech import rule


def instances(block, table, params):
    """Every instance of an instance table drawn as a cell named
    block_instance, with the parameters that `params` gives it."""
    drawn = {}
    for instance, (primitive, nets) in table.items():
        if instance not in params:
            raise ValueError(f"the record has no cell {instance!r}")
        values = dict(params[instance])
        if "ratios" in values:
            values["ratios"] = tuple(values["ratios"])
        cell = primitive(name=f"{block}_{instance}", **values)
        missing = [port for port in cell.ports if port not in nets]
        if missing:
            raise ValueError(f"cell {instance} has ports {missing} that {block} does not join")
        unknown = [port for port in nets if port not in cell.ports]
        if unknown:
            raise ValueError(f"cell {instance} has no ports {unknown}")
        drawn[instance] = cell
    return drawn


def schematic(block, ports, table, drawn):
    """Each instance's own subcircuit, then the block joining them."""
    texts, lines = [], []
    for instance, (_, nets) in table.items():
        cell = drawn[instance]
        texts.append(cell.netlist)
        lines.append(f"X{instance} {' '.join(nets[port] for port in cell.ports)} {cell.name}")
    return "".join(texts) + spice.subckt(block, ports, lines)


# ------------------------------------------------------------------------------
#  Placement
# ------------------------------------------------------------------------------

@dataclass
class Placement:
    """A reference to an instance's cell: reflected in x first (y to -y),
    then turned counter-clockwise by `rotation` degrees, then moved."""
    cell: Cell
    origin: tuple = (0.0, 0.0)
    rotation: int = 0
    reflect: bool = False

    def point(self, x, y):
        if self.reflect:
            y = -y
        for _ in range(self.rotation // 90 % 4):
            x, y = -y, x
        return tech.snap(x + self.origin[0]), tech.snap(y + self.origin[1])

    def box(self, box):
        (ax, ay), (bx, by) = self.point(box[0], box[1]), self.point(box[2], box[3])
        return (min(ax, bx), min(ay, by), max(ax, bx), max(ay, by))

    def pin(self, pin):
        return Pin(pin.layer, self.box(pin.box), pin.access)

    @property
    def bbox(self):
        return self.box(self.cell.bbox)

    @property
    def ring_box(self):
        return self.box(self.cell.ring_box)

    def rects(self, layers):
        """The cell's rectangles on `layers` where this placement puts them,
        those of a block's own instances included."""
        for layer, x0, y0, x1, y1 in self.cell.shapes.rects:
            if layer in layers:
                yield layer, self.box((x0, y0, x1, y1))
        for inner in getattr(self.cell, "placements", {}).values():
            for layer, box in inner.rects(layers):
                yield layer, self.box(box)

    def reference(self):
        return gdstk.Reference(self.cell.gds, self.origin, rotation=math.radians(self.rotation),
                               x_reflection=self.reflect)


def centred(cell, x, y, rotation=0, reflect=False):
    """A placement whose ring is centred on x and starts at height y."""
    trial = Placement(cell, (0.0, 0.0), rotation, reflect)
    x0, y0, x1, y1 = trial.ring_box
    return Placement(cell, (tech.snap(x - (x0 + x1) / 2), tech.snap(y - trial.bbox[1])),
                     rotation, reflect)


# ------------------------------------------------------------------------------
#  Layout
# ------------------------------------------------------------------------------

@dataclass
class Block(Cell):
    """A cell whose layout is references to its instances' cells and its own
    wires; `shapes` holds the wires alone."""
    top: object = None                      # gdstk cell
    placements: dict = field(default_factory=dict)
    router: object = None

    @property
    def gds(self):
        return self.top


@dataclass
class Port:
    """Where a block port leaves: a side of the outline and a place along it."""
    side: str               # "left", "right", "bottom" or "top"
    at: float


RAIL_HEIGHT = 2.0
RAIL_STITCH = 5.0
MARGIN = 3.0
PORT_SPREAD = 8
EDGE_OPTIONS = 4


def layout(name, ports, table, placements, where, order, rails, keepouts, netlist, pairs=()):
    """The block's cell: a reference to each instance, rails along the bottom
    (first net of `rails`) and top (second), and every net routed between
    its instances' pins on met2 and met3.

    `where` gives the side and place of each port that is not a rail, and
    `order` the nets in the order they are routed. Nothing of another net is
    routed over the instances named in `keepouts`. The two nets of each of
    `pairs` keep apart where they can."""
    boxes = [p.bbox for p in placements.values()]
    x0 = min(b[0] for b in boxes) - MARGIN
    x1 = max(b[2] for b in boxes) + MARGIN
    y0 = min(b[1] for b in boxes) - MARGIN - RAIL_HEIGHT
    y1 = max(b[3] for b in boxes) + MARGIN + RAIL_HEIGHT
    grid = route.Grid((x0, y0, x1, y1))
    x0, y0 = float(grid.xs[0]) - route.PITCH / 2, float(grid.ys[0]) - route.PITCH / 2
    x1, y1 = float(grid.xs[-1]) + route.PITCH / 2, float(grid.ys[-1]) + route.PITCH / 2
    outline = (tech.snap(x0), tech.snap(y0), tech.snap(x1), tech.snap(y1))
    router = route.Router(grid)
    for p, n in pairs:
        router.partners[p], router.partners[n] = n, p

    # Every instance's metal is an obstacle, and met3 keeps Magic's capm.11
    # spacing from every MIM plate.
    capm_clear = max(rule("capm.2b_a"), rule("capm.11m"))
    for placement in placements.values():
        for layer, box in placement.rects(route.LAYERS):
            grid.obstacle(layer, box)
        for _, box in placement.rects(("capm",)):
            grid.obstacle("met3", box, capm_clear)
    # Only the body net may run over a keep-out instance's ring, to reach it.
    # A block has no ring: nothing runs over it but a net to its rails.
    for instance in keepouts:
        if instance not in placements:
            continue
        placement = placements[instance]
        nets = table[instance][1]
        x0r, y0r, x1r, y1r = placement.ring_box
        if not placement.cell.ring:
            for port, found in placement.cell.pins.items():
                for pin in found:
                    if pin.access == "above":
                        box = placement.box(pin.box)
                        i0, i1, j0, j1 = grid.inside(pin.layer, box)
                        grid.owner[:, i0:i1 + 1, j0:j1 + 1] = router.net_id(nets[port])
            for layer in route.LAYERS:
                grid.block(layer, (x0r, y0r, x1r, y1r))
            continue
        body = router.net_id(nets.get("b", nets.get("sub")))
        t = guard_ring.TAP_WIDTH
        for layer in route.LAYERS:
            grid.block(layer, (x0r + t, y0r + t, x1r - t, y1r - t))
            grid.block(layer, (x0r, y0r, x1r, y1r), owner=body)

    # rails on met1 and met2, the nets' own metal from the start
    own = Shapes()
    rail_nodes, rail_boxes = {}, {}
    for net, (ry0, ry1) in zip(rails, ((outline[1], outline[1] + RAIL_HEIGHT),
                                        (outline[3] - RAIL_HEIGHT, outline[3]))):
        box = (outline[0], tech.snap(ry0), outline[2], tech.snap(ry1))
        own.rect("met1", *box)
        own.rect("met2", *box)
        stitch(own, box)
        rail_boxes[net] = box
        net_id = router.net_id(net)
        grid.block("met2", box, owner=net_id)
        i0, i1, j0, j1 = grid.inside("met2", box)
        rail_nodes[net] = [(0, i, j) for i in range(i0, i1 + 1) for j in range(j0, j1 + 1)]
        label_rail(own, net, box)

    # pins of each net
    pins, names = {}, {}
    for instance, (_, nets) in table.items():
        placement = placements[instance]
        for port, net in nets.items():
            found = []
            for pin in placement.cell.pins.get(port, []):
                found += route.access(grid, placement.pin(pin), placement.ring_box)
            if not found:
                raise ValueError(f"{name}: port {port} of {instance} has no pin")
            pins.setdefault(net, []).append(found)
            names.setdefault(net, []).append(f"{instance}.{port}")
    for net, spot in where.items():
        found = port_access(grid, outline, spot)
        pins.setdefault(net, []).append(found)
        names.setdefault(net, []).append(f"port {net}")

        # The three places nearest the one asked are kept for the port, with
        # two nodes inward on met3, so a wire along the edge cannot wall it in.
        middle = len(found) // 2
        step = {"left": (1, 0), "right": (-1, 0), "bottom": (0, 1), "top": (0, -1)}[spot.side]
        for item in found[max(middle - 1, 0):middle + 2]:
            k, i, j = item.node
            for n in range(3):
                node = (k, i + n * step[0], j + n * step[1])
                if grid.owner[node] == 0:
                    grid.owner[node] = router.net_id(net)

    # Stubs at a cell's edge have few ways in: keep them for their own nets.
    for net, found in pins.items():
        net_id = router.net_id(net)
        for options in found:
            if len(options) > EDGE_OPTIONS:
                continue
            for item in options:
                for layer, box in item.shapes:
                    if layer in route.LAYERS:
                        grid.block(layer, box, owner=net_id)
                if grid.owner[item.node] == 0:
                    grid.owner[item.node] = net_id

    unknown = set(pins) - set(order) - set(rails)
    if unknown:
        raise ValueError(f"{name}: nets {sorted(unknown)} have no place in the routing order")
    for net in list(order) + [r for r in rails if r not in order]:
        if net in pins:
            router.route(net, pins[net], rail_nodes.get(net, ()), names[net])

    # output, with the block's own pins: each port's met3 at the outline and
    # the rails' met2
    wires = router.draw()
    wires.extend(own)
    block_pins = {}
    for net in where:
        for item in router.used.get(net, []):
            if getattr(item, "port", False):
                x, y = grid.xy(item.node[1], item.node[2])
                wires.label(net, "met3", x, y)
                block_pins.setdefault(net, []).append(Pin("met3", item.shapes[0][1], "edge"))
    for net, box in rail_boxes.items():
        block_pins[net] = above_pins(wires, "met2", box)
    top = to_cell(name, wires)
    for placement in placements.values():
        top.add(placement.reference())
    # The ports' met3 reaches from the outermost nodes to the outline, so the
    # box inside them stands for a cell's ring: every port pin lies past it.
    reach = route.PITCH / 2 + route.HALF_WIRE["met3"]
    inner = (outline[0] + reach, outline[1] + reach, outline[2] - reach, outline[3] - reach)
    return Block(name, wires, netlist, list(ports), "", inner, block_pins,
                 top=top, placements=placements, router=router)


def port_access(grid, outline, spot):
    """met3 at the outline, near the place asked, reaching out to the edge."""
    k = route.LAYERS.index("met3")
    half = route.HALF_WIRE["met3"]
    found = []
    if spot.side in ("left", "right"):
        i = 0 if spot.side == "left" else grid.nx - 1
        centre = grid.row(spot.at)
        for j in range(centre - PORT_SPREAD, centre + PORT_SPREAD + 1):
            if 0 <= j < grid.ny:
                x, y = grid.xy(i, j)
                edge = outline[0] if spot.side == "left" else outline[2]
                box = (min(edge, x - half), y - half, max(edge, x + half), y + half)
                found.append(PortAccess((k, i, j), [("met3", box)]))
    else:
        j = 0 if spot.side == "bottom" else grid.ny - 1
        centre = grid.column(spot.at)
        for i in range(centre - PORT_SPREAD, centre + PORT_SPREAD + 1):
            if 0 <= i < grid.nx:
                x, y = grid.xy(i, j)
                edge = outline[1] if spot.side == "bottom" else outline[3]
                box = (x - half, min(edge, y - half), x + half, max(edge, y + half))
                found.append(PortAccess((k, i, j), [("met3", box)]))
    return found


@dataclass
class PortAccess(route.Access):
    port: bool = True


def stitch(shapes, box):
    """via1 cuts joining a rail's met1 to its met2, two across every
    RAIL_STITCH um along it."""
    x0, y0, x1, y1 = box
    size, space = rule("via.1a"), rule("via.2")
    inset = max(rule("via1.5a"), rule("m2.5"))
    cy = (y0 + y1) / 2
    x = x0 + inset + size / 2
    while x + size / 2 + inset <= x1:
        for dy in (-(size + space) / 2, (size + space) / 2):
            shapes.rect("via", x - size / 2, cy + dy - size / 2, x + size / 2, cy + dy + size / 2)
        x += RAIL_STITCH


def label_rail(shapes, net, box):
    """A met3 patch with via2 cuts near the rail's left end, labelled."""
    x0, y0, x1, y1 = box
    cy = (y0 + y1) / 2
    size = rule("via2.1a")
    pitch = size + rule("via2.2")
    patch = (tech.snap(x0 + 0.5), tech.snap(cy - 0.5), tech.snap(x0 + 1.5), tech.snap(cy + 0.5))
    shapes.rect("met3", *patch)
    for dx in (0.0, pitch):
        for dy in (0.0, pitch):
            cx, cyy = patch[0] + 0.3 + dx, patch[1] + 0.3 + dy
            shapes.rect("via2", cx - size / 2, cyy - size / 2, cx + size / 2, cyy + size / 2)
    shapes.label(net, "met3", (patch[0] + patch[2]) / 2, (patch[1] + patch[3]) / 2)
