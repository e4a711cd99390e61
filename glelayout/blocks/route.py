# ==============================================================================
#  route.py    Grid router for the wires between a block's instances
# ==============================================================================

import heapq
import math
from dataclasses import dataclass, field

import numpy as np

from ..primitives import tech
from ..primitives.cell import VIA_UP, outward
from ..primitives.draw import Shapes
from ..primitives.tech import rule

# ------------------------------------------------------------------------------
#  Tracks
# ------------------------------------------------------------------------------

# One net to a node: met2 and met3 share a 0.65 um grid, wide enough for a
# via2 landing beside a wire of another net on either layer.
PITCH = 0.65
LAYERS = ("met2", "met3")

# half the landing at a node, (x, y), and the layer's spacing
NODE = {"met2": ((rule("via2.1a") / 2 + rule("via2.5")), rule("via2.1a") / 2 + rule("via2.4")),
        "met3": (VIA_UP["met2"][3], VIA_UP["met2"][3])}
SPACE = {"met2": rule("m2.2"), "met3": rule("m3.2")}
HALF_WIRE = {"met2": tech.snap(rule("via2.1a") / 2 + rule("via2.4")), "met3": VIA_UP["met2"][3]}

# met2 runs along x and met3 along y; a step against that costs more
STEP = {("met2", "x"): 1.0, ("met2", "y"): 3.0, ("met3", "x"): 3.0, ("met3", "y"): 1.0}
VIA = 4.0
PARTNER = 2.0

BLOCKED = -1


class RouteError(Exception):
    """A net could not be routed."""


# ------------------------------------------------------------------------------
#  Pin access
# ------------------------------------------------------------------------------

@dataclass
class Access:
    """A grid node a net may start or end at, with what it draws and owns
    when it is used."""
    node: tuple                         # (layer index, i, j)
    shapes: list                        # (layer, box)
    vias: list = field(default_factory=list)   # (cut layer, x, y)


@dataclass
class Net:
    name: str
    pins: list                          # each a list of Access, any one of which will do
    own: list = field(default_factory=list)    # (layer, box) of metal the net already holds


# ------------------------------------------------------------------------------
#  Grid
# ------------------------------------------------------------------------------

class Grid:
    def __init__(self, box):
        x0, y0, x1, y1 = box
        self.x0 = math.floor(x0 / PITCH) * PITCH
        self.y0 = math.floor(y0 / PITCH) * PITCH
        self.nx = int(math.ceil((x1 - self.x0) / PITCH)) + 1
        self.ny = int(math.ceil((y1 - self.y0) / PITCH)) + 1
        self.owner = np.zeros((len(LAYERS), self.nx, self.ny), dtype=np.int32)
        self.xs = np.array([tech.snap(self.x0 + i * PITCH) for i in range(self.nx)])
        self.obstacles = {layer: [] for layer in LAYERS}
        self.arrays = {}
        self.ys = np.array([tech.snap(self.y0 + j * PITCH) for j in range(self.ny)])

    def xy(self, i, j):
        return float(self.xs[i]), float(self.ys[j])

    def near(self, box, layer, space=None):
        """Nodes of `layer` whose landing comes within spacing of `box`:
        index ranges (i0, i1, j0, j1), ends included."""
        hx, hy = NODE[layer]
        s = SPACE[layer] if space is None else space
        x0, y0, x1, y1 = box
        # a gap at least the spacing along one axis keeps the pair apart
        i0 = math.ceil((x0 - s - hx - self.x0) / PITCH - 1e-9 + 1e-6)
        i1 = math.floor((x1 + s + hx - self.x0) / PITCH + 1e-9 - 1e-6)
        j0 = math.ceil((y0 - s - hy - self.y0) / PITCH - 1e-9 + 1e-6)
        j1 = math.floor((y1 + s + hy - self.y0) / PITCH + 1e-9 - 1e-6)
        return max(i0, 0), min(i1, self.nx - 1), max(j0, 0), min(j1, self.ny - 1)

    def block(self, layer, box, owner=BLOCKED, space=None):
        """Mark the nodes near a box, never taking one a net already holds."""
        k = LAYERS.index(layer)
        i0, i1, j0, j1 = self.near(box, layer, space)
        if i0 > i1 or j0 > j1:
            return
        view = self.owner[k, i0:i1 + 1, j0:j1 + 1]
        if owner == BLOCKED:
            view[view == 0] = BLOCKED
        else:
            view[view == 0] = owner

    def obstacle(self, layer, box, space=None):
        """Metal of the instances: its nodes are blocked, and a pin's
        connector must keep clear of it, by the layer's spacing or more."""
        space = SPACE[layer] if space is None else space
        self.obstacles[layer].append((*box, space))
        self.arrays.pop(layer, None)
        self.block(layer, box, space=space)

    def clear(self, layer, box, ignore=None):
        """True when `box` keeps the layer's spacing from every obstacle but
        those that touch `ignore`, the stub the box continues."""
        if not self.obstacles[layer]:
            return True
        if layer not in self.arrays:
            self.arrays[layer] = np.array(self.obstacles[layer], dtype=float).reshape(-1, 5)
        found = self.arrays[layer]
        x0, y0, x1, y1 = box
        gap_x = np.maximum(found[:, 0] - x1, x0 - found[:, 2])
        gap_y = np.maximum(found[:, 1] - y1, y0 - found[:, 3])
        apart = np.maximum(gap_x, gap_y) >= found[:, 4] - 1e-9
        if ignore is not None:
            a0, b0, a1, b1 = ignore
            touching = (found[:, 0] <= a1) & (found[:, 2] >= a0) & (found[:, 1] <= b1) & (found[:, 3] >= b0)
            apart |= touching
        return bool(np.all(apart))

    def inside(self, layer, box):
        """Nodes whose whole landing lies inside a box."""
        hx, hy = NODE[layer]
        x0, y0, x1, y1 = box
        i0 = math.ceil((x0 + hx - self.x0) / PITCH - 1e-6)
        i1 = math.floor((x1 - hx - self.x0) / PITCH + 1e-6)
        j0 = math.ceil((y0 + hy - self.y0) / PITCH - 1e-6)
        j1 = math.floor((y1 - hy - self.y0) / PITCH + 1e-6)
        return max(i0, 0), min(i1, self.nx - 1), max(j0, 0), min(j1, self.ny - 1)

    def column(self, x):
        return int(round((x - self.x0) / PITCH))

    def row(self, y):
        return int(round((y - self.y0) / PITCH))


# ------------------------------------------------------------------------------
#  Access to a cell's pins
# ------------------------------------------------------------------------------

# cut, enclosure on all sides and on two opposite sides, by metal and cut
ENCLOSURE = {
    ("met1", "via"):  (rule("via.1a"), rule("via.4a"), rule("via1.5a")),
    ("met2", "via"):  (rule("via.1a"), rule("m2.4"), rule("m2.5")),
    ("met2", "via2"): (rule("via2.1a"), rule("via2.4"), rule("via2.5")),
    ("met3", "via2"): (rule("via2.1a"), rule("m3.4"), rule("m3.4")),
}


def landing_box(layer, x, y, along_x, cut_layer):
    """The metal a via needs on `layer` at (x, y), long side along x or y."""
    cut, enclose, enclose_long = ENCLOSURE[(layer, cut_layer)]
    long_half, short_half = cut / 2 + enclose_long, cut / 2 + enclose
    if layer == "met3":
        long_half = short_half = max(long_half, rule("m3.1") / 2)
    hx, hy = (long_half, short_half) if along_x else (short_half, long_half)
    return (tech.snap(x - hx), tech.snap(y - hy), tech.snap(x + hx), tech.snap(y + hy))


def bbox(*boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def above_access(grid, pin):
    """Via up from a pin that the layer above leaves free, at any place along
    the pin, with a jog on the layer above to a nearby node."""
    cut_layer = {"met1": "via", "met2": "via2"}[pin.layer]
    route = {"met1": "met2", "met2": "met3"}[pin.layer]
    cut, _, enclose_long, _, _ = VIA_UP[pin.layer]
    reach = cut / 2 + enclose_long
    x0, y0, x1, y1 = pin.box
    horizontal = x1 - x0 >= y1 - y0
    k = LAYERS.index(route)
    if horizontal:
        lo, hi, across = x0 + reach, x1 - reach, tech.snap((y0 + y1) / 2)
        span = range(grid.column(lo) - 1, grid.column(hi) + 2)
        near = range(grid.row(across) - 1, grid.row(across) + 2)
        nodes = [(i, j) for i in span for j in near]
    else:
        lo, hi, across = y0 + reach, y1 - reach, tech.snap((x0 + x1) / 2)
        span = range(grid.row(lo) - 1, grid.row(hi) + 2)
        near = range(grid.column(across) - 1, grid.column(across) + 2)
        nodes = [(i, j) for j in span for i in near]
    found = []
    for i, j in nodes:
        if not (0 <= i < grid.nx and 0 <= j < grid.ny):
            continue
        xn, yn = grid.xy(i, j)
        if horizontal:
            vx, vy = tech.snap(min(max(xn, lo), hi)), across
            bend = (xn, vy)
        else:
            vx, vy = across, tech.snap(min(max(yn, lo), hi))
            bend = (vx, yn)
        if abs(xn - vx) > PITCH or abs(yn - vy) > PITCH:
            continue
        # Each piece holds the landings at its ends whole, so the joins leave
        # no notch.
        landing = landing_box(route, vx, vy, horizontal, cut_layer)
        shapes = [(pin.layer, landing_box(pin.layer, vx, vy, horizontal, cut_layer)),
                  (route, bbox(landing, node_pad(route, *bend))),
                  (route, bbox(node_pad(route, *bend), node_pad(route, xn, yn)))]
        if all(grid.clear(layer, box) for layer, box in shapes[1:]):
            found.append(Access((k, i, j), shapes, [(cut_layer, vx, vy)]))
    return found


def node_pad(layer, x, y):
    hx, hy = NODE[layer]
    return (tech.snap(x - hx), tech.snap(y - hy), tech.snap(x + hx), tech.snap(y + hy))


def past(lines, edge, half, backward):
    """The two grid lines nearest an edge whose landing lies wholly past it,
    below or left of it where `backward` is set."""
    found = [k for k, value in enumerate(lines)
             if (value + half <= edge + 1e-9 if backward else value - half >= edge - 1e-9)]
    return sorted(found, key=lambda k: abs(lines[k] - edge))[:2]


def tracks(lines, centre):
    """The tracks a stub may turn onto: the two either side of its centre,
    or, for a stub centred on a track, that track and its two neighbours."""
    at = (centre - lines[0]) / PITCH
    k = int(round(at))
    if abs(at - k) < 1e-6:
        return {k - 1, k, k + 1}
    return {math.floor(at), math.ceil(at)}


def edge_access(grid, pin, ring_box):
    """The nodes just past the end of a stub that leaves the ring, joined to
    it on its own layer."""
    x0, y0, x1, y1 = pin.box
    side = outward(pin.box, ring_box)
    if side is None:
        raise RouteError(f"edge pin {pin.box} lies on or inside the ring {ring_box}")
    k = LAYERS.index(pin.layer)
    half = HALF_WIRE[pin.layer]
    hx, hy = NODE[pin.layer]
    if side in ("top", "bottom"):
        down = side == "bottom"
        columns = tracks(grid.xs, (x0 + x1) / 2)
        rows = past(grid.ys, y0 if down else y1, hy, down)
        nodes = [(i, j) for i in columns for j in rows]
    else:
        left = side == "left"
        rows = tracks(grid.ys, (y0 + y1) / 2)
        columns = past(grid.xs, x0 if left else x1, hx, left)
        nodes = [(i, j) for i in columns for j in rows]
    found = []
    for i, j in nodes:
        if not (0 <= i < grid.nx and 0 <= j < grid.ny):
            continue
        x, y = grid.xy(i, j)
        pad = (x - half, y - half, x + half, y + half)
        joint = bbox(end_of(pin.box, side), pad)
        if grid.clear(pin.layer, joint, ignore=pin.box):
            found.append(Access((k, i, j), [(pin.layer, joint)]))
    return found


def end_of(box, side):
    """The outer end of a stub that leaves the ring on `side`, one wire
    width long."""
    x0, y0, x1, y1 = box
    length = 2 * HALF_WIRE["met3"]
    return {"bottom": (x0, y0, x1, min(y1, y0 + length)),
            "top": (x0, max(y0, y1 - length), x1, y1),
            "left": (x0, y0, min(x1, x0 + length), y1),
            "right": (max(x0, x1 - length), y0, x1, y1)}[side]


def access(grid, pin, ring_box):
    if pin.access == "edge":
        return edge_access(grid, pin, ring_box)
    return above_access(grid, pin)


# ------------------------------------------------------------------------------
#  Search
# ------------------------------------------------------------------------------

class Router:
    def __init__(self, grid):
        self.grid = grid
        self.ids = {}
        self.partners = {}        # net -> the other half of its differential pair
        self.paths = {}           # net -> list of node paths
        self.used = {}            # net -> list of Access

    def net_id(self, name):
        return self.ids.setdefault(name, len(self.ids) + 1)

    def free(self, node, net):
        k, i, j = node
        owner = self.grid.owner[k, i, j]
        return owner == 0 or owner == net

    def usable(self, item, net):
        """An access whose node and whose drawn metal are clear of other nets."""
        if not self.free(item.node, net):
            return False
        for layer, box in item.shapes:
            if layer not in LAYERS:
                continue
            k = LAYERS.index(layer)
            i0, i1, j0, j1 = self.grid.near(box, layer)
            if i0 > i1 or j0 > j1:
                continue
            view = self.grid.owner[k, i0:i1 + 1, j0:j1 + 1]
            if np.any((view > 0) & (view != net)):
                return False
        return True

    def take(self, item, net):
        for layer, box in item.shapes:
            if layer in LAYERS:
                self.grid.block(layer, box, owner=net)
        k, i, j = item.node
        self.grid.owner[k, i, j] = net

    def near_partner(self, net):
        """Nodes within two tracks of the partner net's on the same layer,
        where a run alongside would add to the differential coupling."""
        partner = self.partners.get(net)
        if partner is None or partner not in self.ids:
            return None
        mine = self.grid.owner == self.ids[partner]
        close = mine.copy()
        for shift in (1, 2):
            for axis in (1, 2):
                close |= np.roll(mine, shift, axis) | np.roll(mine, -shift, axis)
        return close

    def search(self, sources, targets, net, fixed, avoid=None):
        """Cheapest path from any source node to any target node. A node in
        `fixed` is a pin's access node, which a path leaves and enters on its
        own layer only, so the metal there is never a lone via landing."""
        grid = self.grid
        nx, ny = grid.nx, grid.ny
        tx = [t[1] for t in targets]
        ty = [t[2] for t in targets]
        bx0, bx1, by0, by1 = min(tx), max(tx), min(ty), max(ty)

        def guess(i, j):
            dx = bx0 - i if i < bx0 else (i - bx1 if i > bx1 else 0)
            dy = by0 - j if j < by0 else (j - by1 if j > by1 else 0)
            return dx + dy

        target_set = set(targets)
        best = {}
        came = {}
        queue = []
        for node in sources:
            best[node] = 0.0
            came[node] = None
            heapq.heappush(queue, (guess(node[1], node[2]), 0.0, node))
        while queue:
            _, cost, node = heapq.heappop(queue)
            if cost > best.get(node, math.inf):
                continue
            if node in target_set:
                path = []
                while node is not None:
                    path.append(node)
                    node = came[node]
                return path[::-1]
            k, i, j = node
            layer = LAYERS[k]
            moves = []
            for di, dj, axis in ((1, 0, "x"), (-1, 0, "x"), (0, 1, "y"), (0, -1, "y")):
                a, b = i + di, j + dj
                if 0 <= a < nx and 0 <= b < ny:
                    moves.append(((k, a, b), STEP[(layer, axis)]))
            if node not in fixed:
                other = (1 - k, i, j)
                if other not in fixed:
                    moves.append((other, VIA))
            for step, price in moves:
                if not self.free(step, net):
                    continue
                total = cost + price
                if avoid is not None and avoid[step]:
                    total += PARTNER
                if total < best.get(step, math.inf):
                    best[step] = total
                    came[step] = node
                    heapq.heappush(queue, (total + guess(step[1], step[2]), total, step))
        return None

    def route(self, net_name, pins, own_nodes=(), names=None):
        """Join every pin of a net into one tree, growing it each time to
        the nearest pin not yet reached."""
        net = self.net_id(net_name)
        names = names or [f"pin {k}" for k in range(len(pins))]
        options = [[a for a in pin if self.usable(a, net)] for pin in pins]
        for k, found in enumerate(options):
            if not found:
                raise RouteError(f"net {net_name}: {names[k]} has no free access "
                                 f"({len(pins[k])} before other nets)")
        fixed = {a.node for found in options for a in found}
        remaining = list(range(len(options)))
        tree = set(own_nodes)
        if not tree:
            first = remaining.pop(0)
            tree = {a.node for a in options[first]}
            starts = options[first]
        else:
            starts = None
        while remaining:
            targets = {}
            for k in remaining:
                for a in options[k]:
                    if self.usable(a, net):
                        targets.setdefault(a.node, (k, a))
            if not targets:
                raise RouteError(f"net {net_name}: {[names[k] for k in remaining]} lost their access")
            path = self.search(list(tree), list(targets), net, fixed, self.near_partner(net_name))
            if path is None:
                raise RouteError(f"net {net_name}: no path to {[names[k] for k in remaining]}")
            k, item = targets[path[-1]]
            remaining.remove(k)
            chosen = [item]
            if starts is not None:
                chosen += [a for a in starts if a.node == path[0]][:1]
                tree = set()
                starts = None
            for node in path:
                tree.add(node)
                self.grid.owner[node] = net
            for a in chosen:
                self.take(a, net)
            self.paths.setdefault(net_name, []).append(path)
            self.used.setdefault(net_name, []).extend(chosen)

    # --------------------------------------------------------------------------
    #  Output
    # --------------------------------------------------------------------------

    def draw(self):
        s = Shapes()
        grid = self.grid
        for name, paths in self.paths.items():
            for path in paths:
                for run in runs(path):
                    (k, i0, j0), (_, i1, j1) = run[0], run[-1]
                    if len(run) == 1:
                        continue
                    layer = LAYERS[k]
                    (xa, ya), (xb, yb) = grid.xy(i0, j0), grid.xy(i1, j1)
                    # across its run a wire is as wide as the landings it
                    # joins, so a landing beside it leaves no notch
                    hx, hy = NODE[layer] if xa == xb else (HALF_WIRE[layer],) * 2
                    s.rect(layer, min(xa, xb) - hx, min(ya, yb) - hy, max(xa, xb) + hx, max(ya, yb) + hy)
                for a, b in zip(path, path[1:]):
                    if a[0] != b[0]:
                        via_pad(s, *grid.xy(a[1], a[2]))
            for item in self.used.get(name, []):
                for layer, box in item.shapes:
                    s.rect(layer, *box)
                for cut, x, y in item.vias:
                    size = rule("via.1a") if cut == "via" else rule("via2.1a")
                    s.rect(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        return s


def step(a, b):
    return (b[1] - a[1], b[2] - a[2])


def runs(path):
    """Straight pieces of a path on one layer, each a list of nodes."""
    pieces = []
    for node in path:
        if pieces:
            last = pieces[-1]
            prev = last[-1]
            same_layer = prev[0] == node[0]
            straight = len(last) < 2 or step(last[-2], prev) == step(prev, node)
            if same_layer and straight:
                last.append(node)
                continue
            if same_layer:
                pieces.append([prev, node])
                continue
        pieces.append([node])
    return pieces


def via_pad(s, x, y):
    """A via2 at a node, with both landings."""
    half = rule("via2.1a") / 2
    s.rect("via2", x - half, y - half, x + half, y + half)
    s.rect("met2", *landing_box("met2", x, y, True, "via2"))
    s.rect("met3", *landing_box("met3", x, y, True, "via2"))
