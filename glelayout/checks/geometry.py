# ==============================================================================
#  geometry.py    Layout checks read from the GDS itself
# ==============================================================================

import os
import sys
from dataclasses import dataclass

import klayout.db as kdb

from ..primitives import guard_ring, tech
from ..primitives.cell import ABOVE, outward

# one message per rule; a failure adds its detail in parentheses
CENTROID = "centroid: A and B are not symmetric about a common centroid"
DUMMIES = "dummies: a row of fingers does not end in a dummy at both ends"
PAIR_RING = "guard ring: the innermost tap ring around the pair is open, holds another device or lies too far out"
TAP_RING = "tap ring: a tap ring of the cell is open or not contacted"
CAP_DUMMIES = "dummies: a unit on the edge of the capacitor grid is not a dummy"


class GeometryError(Exception):
    """The check could not run on its input."""


# ------------------------------------------------------------------------------
#  Input
# ------------------------------------------------------------------------------

def load(path, cell_name):
    if not os.path.isfile(path):
        raise GeometryError(f"{path}: no such GDS file")
    if os.path.getsize(path) == 0:
        raise GeometryError(f"{path}: the GDS file is empty")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise GeometryError(f"{path}: the GDS file cannot be read ({str(error).splitlines()[0]})")
    if layout.cells() == 0:
        raise GeometryError(f"{path}: the GDS file holds no cell")
    cell = layout.cell(cell_name)
    if cell is None:
        raise GeometryError(f"{path}: no cell named {cell_name!r}")
    for index in cell.called_cells():
        if layout.cell(index).is_ghost_cell():
            raise GeometryError(f"{path}: cell {layout.cell(index).name!r} is placed in "
                                f"{cell_name!r} but not defined in the file")
    return layout, cell


def flatten(cell):
    """Merge every instance under the cell into it through the instance's
    transform, so traced positions and drawn shapes share one frame."""
    if not cell.is_leaf():
        cell.flatten(True)


def region(layout, cell, name):
    number, datatype = tech.LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return kdb.Region()
    result = kdb.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def raw_region(layout, cell, name):
    """The drawn shapes of a layer one by one, unmerged, so a block's wire
    that touches a pad inside a ring does not hide the pad."""
    result = kdb.Region()
    result.merged_semantics = False
    number, datatype = tech.LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is not None:
        result.insert(cell.begin_shapes_rec(index))
    return result


def texts(layout, cell, name):
    number, datatype = tech.LABELS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return []
    found = []
    for item in cell.begin_shapes_rec(index).each():
        shape = item.shape()
        if shape.is_text():
            text = shape.text.transformed(item.trans())
            found.append((text.string, kdb.Point(text.x, text.y)))
    return found


# ------------------------------------------------------------------------------
#  Tap rings
# ------------------------------------------------------------------------------

def closed_rings(layer):
    """Merged polygons of a layer that enclose at least one hole."""
    return [polygon for polygon in layer.each() if polygon.holes() > 0]


def ring_failures(layout, cell, polygon, name="guard ring"):
    """li and met1 closed over one tap ring, joined by licon and mcon on all
    four sides. Returns the failures and the met1 ring."""
    failures = []
    ring = kdb.Region(polygon)
    hull = kdb.Region(kdb.Polygon(polygon.bbox()))

    layers = {}
    for layer in ("li", "met1"):
        closed = [p for p in closed_rings(region(layout, cell, layer))
                  if not (kdb.Region(p) & ring).is_empty()]
        if not closed:
            failures.append(f"{name}: {layer} over the tap is not a closed ring")
        layers[layer] = kdb.Region()
        for item in closed:
            layers[layer].insert(item)

    box = polygon.bbox()
    inner_box = (hull - ring).bbox()
    sides = {
        "bottom": kdb.Box(box.left, box.bottom, box.right, inner_box.bottom),
        "top":    kdb.Box(box.left, inner_box.top, box.right, box.top),
        "left":   kdb.Box(box.left, box.bottom, inner_box.left, box.top),
        "right":  kdb.Box(inner_box.right, box.bottom, box.right, box.top),
    }
    for cut, lower, upper in (("licon", ring, layers["li"]), ("mcon", layers["li"], layers["met1"])):
        cuts = region(layout, cell, cut) & hull
        joined = cuts.inside(lower).inside(upper)
        for side, area in sides.items():
            if joined.interacting(kdb.Region(area)).is_empty():
                failures.append(f"{name}: no {cut} joins the ring on its {side} side")
    return failures, layers["met1"]


def labels_on(layout, cell, metal, layer="met1"):
    spots = []
    for text, pos in texts(layout, cell, layer):
        spot = kdb.Region(kdb.Box(pos.x - 1, pos.y - 1, pos.x + 1, pos.y + 1))
        if not (metal & spot).is_empty():
            spots.append(text)
    return spots


def check_ring(path, cell_name, port="ring"):
    """A cell of exactly one tap ring, closed, contacted, with the port label
    on its met1 ring. Returns the failures, empty when clean."""
    layout, cell = load(path, cell_name)
    tap = region(layout, cell, "tap")
    rings = closed_rings(tap)
    if len(rings) != 1 or tap.count() != 1:
        return [f"guard ring: tap is not one closed ring ({tap.count()} pieces, {len(rings)} closed)"]
    failures, met1 = ring_failures(layout, cell, rings[0])
    if not any(text == port for text, _ in texts(layout, cell, "met1")):
        failures.append(f"guard ring: no met1 label {port!r}")
    elif port not in labels_on(layout, cell, met1):
        failures.append(f"guard ring: label {port!r} is not on the met1 ring")
    return failures


def check_rings(layout, cell):
    """Every tap ring of a cell closed, contacted and labelled. Every tap of
    this library is drawn as a closed ring, so a tap piece that encloses no
    area is an open ring, whatever its shape and however far it lies from
    the next piece."""
    failures = []
    for polygon in region(layout, cell, "tap").each():
        box = polygon.bbox()
        where = f"tap at {box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f} um"
        if polygon.holes() == 0:
            failures.append(f"{TAP_RING} ({where} encloses no area)")
            continue
        found, met1 = ring_failures(layout, cell, polygon, name="tap ring")
        if not labels_on(layout, cell, met1):
            found.append("tap ring: no port label on its met1")
        failures += [f"{TAP_RING} ({where}: {item})" for item in found]
    return failures


# ------------------------------------------------------------------------------
#  Net trace
# ------------------------------------------------------------------------------

# A via3 on capm lands on a MIM top plate, so only one off capm joins met3 to
# met4; without the split a capacitor would join its two plates.
CONNECTIONS = [("poly", "licon"), ("sd", "licon"), ("tap", "licon"), ("licon", "li"),
               ("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
               ("met2", "via2"), ("via2", "met3"), ("met3", "via3_met3"), ("via3_met3", "met4"),
               ("capm", "via3_top"), ("via3_top", "met4")]


@dataclass(eq=False)
class Finger:
    gate: str
    source: str
    drain: str
    box: kdb.Box          # gate area, database units
    area: float
    nets: tuple           # gate, source and drain net ids
    gate_labels: frozenset
    side: str = None      # A or B once the input pair is chosen

    @property
    def dummy(self):
        return self.nets[0] == self.nets[1] == self.nets[2]


def net_labels(l2n, texts_by_layer, net):
    found = set()
    for text_layer in texts_by_layer:
        shapes = kdb.Shapes()
        l2n.shapes_of_net(net, text_layer, True, shapes)
        found.update(shape.text.string for shape in shapes.each() if shape.is_text())
    return frozenset(found)


def split_via3(l2n, layers):
    """via3 on capm, which lands on a MIM top plate, and via3 off it, which
    lands on met3."""
    layers["via3_top"] = layers["via3"] & layers["capm"]
    layers["via3_met3"] = layers["via3"] - layers["capm"]
    l2n.register(layers["via3_top"], "via3_top")
    l2n.register(layers["via3_met3"], "via3_met3")


def top_devices(l2n):
    """The devices of the extracted top cell. The netlist numbers its circuits
    by the cells of the extractor's own copy of the layout, not those of the
    layout read, so the circuit is found from that copy's top cell."""
    top = l2n.internal_top_cell().cell_index()
    circuit = l2n.netlist().circuit_by_cell_index(top)
    return circuit.each_device() if circuit else []


def trace(layout, cell):
    """Every gate finger of the flattened cell with its gate, source and drain
    nets, traced from the drawn layers and named by the labels on li and
    metal at every level of the hierarchy."""
    flatten(cell)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name in ("diff", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2",
                 "via2", "met3", "via3", "capm", "met4"):
        layers[name] = l2n.make_layer(layout.layer(*tech.LAYERS[name]), name)
    split_via3(l2n, layers)

    # The body of a res_high_po unit is poly too, but no wire: without this
    # cut the resistors of a block join its nets into one.
    body = l2n.make_layer(layout.layer(*tech.LAYERS["polyres"]), "polyres")
    layers["poly"] = layers["poly"] - body
    l2n.register(layers["poly"], "poly_wire")
    gate = layers["poly"] & layers["diff"]
    layers["sd"] = layers["diff"] - layers["poly"]
    l2n.register(gate, "gate")
    l2n.register(layers["sd"], "sd")
    extractor = kdb.DeviceExtractorMOS3Transistor("MOS")
    l2n.extract_devices(extractor, {"SD": layers["sd"], "G": gate, "P": layers["poly"]})

    for lower, upper in CONNECTIONS:
        l2n.connect(layers[lower], layers[upper])
    for name in ("poly", "sd", "tap", "li", "met1", "met2", "met3", "met4"):
        l2n.connect(layers[name])
    label_layers = []
    for name in tech.LABELS:
        label = l2n.make_text_layer(layout.layer(*tech.LABELS[name]), f"{name}_label")
        l2n.connect(layers[name], label)
        label_layers.append(label)
    l2n.extract_netlist()

    gates = region(layout, cell, "poly") & region(layout, cell, "diff")
    gates.merge()
    by_centre = {}
    for polygon in gates.each():
        box = polygon.bbox()
        by_centre[(box.center().x, box.center().y)] = polygon

    devices = list(top_devices(l2n))
    if len(devices) != len(by_centre):
        raise GeometryError(f"{len(by_centre)} gates are drawn but {len(devices)} devices are traced")

    fingers = []
    labels = {}
    for device in devices:
        centre = device.trans.disp
        key = (round(centre.x / layout.dbu), round(centre.y / layout.dbu))
        polygon = by_centre.get(key)
        if polygon is None:
            raise GeometryError(f"gate of device {device.expanded_name()} at {centre} is not traced")
        nets = {t.name: device.net_for_terminal(t.id()) for t in
                device.device_class().terminal_definitions()}
        names = {k: (net.expanded_name() if net else "") for k, net in nets.items()}
        ids = tuple(nets[k].cluster_id if nets[k] else None for k in ("G", "S", "D"))
        if nets["G"] and ids[0] not in labels:
            labels[ids[0]] = net_labels(l2n, label_layers, nets["G"])
        fingers.append(Finger(names["G"], names["S"], names["D"], polygon.bbox(), polygon.area(),
                              ids, labels.get(ids[0], frozenset())))
    return fingers


# ------------------------------------------------------------------------------
#  Input pair
# ------------------------------------------------------------------------------

# Gate nets labelled inp and inn, at any level of the hierarchy, are the
# input pair of a block; a primitive's own pair is labelled ga and gb.
INPUTS = ("inp", "inn")
PRIMITIVE = ("ga", "gb")


def select_pair(fingers):
    """The input pair's fingers as A and B, the labels that chose them and a
    failure, or None when one pair was found. Where any gate net carries inp
    or inn the pair is on those two nets, and otherwise on the one gate net
    labelled ga and the one labelled gb."""
    for names in (INPUTS, PRIMITIVE):
        nets = {side: {f.nets[0] for f in fingers if label in f.gate_labels}
                for side, label in zip("AB", names)}
        if nets["A"] or nets["B"]:
            break
    pair = {side: [f for f in fingers if f.nets[0] in nets[side]] for side in "AB"}
    a, b = names
    if not pair["A"] or not pair["B"]:
        return names, pair, (f"pair: no gate finger on {a} and {b} "
                             f"({len(pair['A'])} and {len(pair['B'])} found)")
    if len(nets["A"]) > 1 or len(nets["B"]) > 1:
        unlabelled = " and none carries inp or inn" if names == PRIMITIVE else ""
        return names, pair, (f"pair: {len(nets['A'])} gate nets carry {a} and {len(nets['B'])} "
                             f"carry {b}{unlabelled}, so the input pair is not decided")
    if nets["A"] & nets["B"]:
        return names, pair, f"pair: {a} and {b} label one gate net"
    for side in "AB":
        for finger in pair[side]:
            finger.side = side
    return names, pair, None


def device_of(finger):
    """A or B once select_pair has chosen the pair, else None."""
    return finger.side


def centroid(fingers):
    area = sum(f.area for f in fingers)
    x = sum(f.box.center().x * f.area for f in fingers) / area
    y = sum(f.box.center().y * f.area for f in fingers) / area
    return x, y


def mapped(box, transform, cx, cy):
    x0, y0, x1, y1 = box.left, box.bottom, box.right, box.top
    if transform == "reflection":
        return (2 * cx - x1, y0, 2 * cx - x0, y1)
    return (2 * cx - x1, 2 * cy - y1, 2 * cx - x0, 2 * cy - y0)


def keeps(fingers, transform, cx, cy, tolerance):
    boxes = [(f.box.left, f.box.bottom, f.box.right, f.box.top) for f in fingers]
    for finger in fingers:
        image = mapped(finger.box, transform, cx, cy)
        if not any(all(abs(a - b) <= tolerance for a, b in zip(image, box)) for box in boxes):
            return False
    return True


def check_centroid(pair, dbu, where=""):
    """Centroids of A and B within one grid step in x and y, and each device
    kept on itself by the reflection in the vertical axis through the
    centroid or by the 180 degree rotation about it."""
    step = tech.GRID / dbu
    ax, ay = centroid(pair["A"])
    bx, by = centroid(pair["B"])
    dx, dy = abs(ax - bx), abs(ay - by)
    if max(dx, dy) > step + 1e-6:
        axis = "x" if dx >= dy else "y"
        return [f"{CENTROID} ({where}A - B is {dx * dbu * 1000:.1f} nm in x and {dy * dbu * 1000:.1f} nm in y, "
                f"{axis} over the {tech.GRID * 1000:.0f} nm limit)"]
    cx, cy = (ax + bx) / 2, (ay + by) / 2
    for transform in ("reflection", "rotation"):
        if all(keeps(pair[d], transform, cx, cy, step + 1e-6) for d in "AB"):
            return []
    return [f"{CENTROID} ({where}neither the reflection nor the 180 degree rotation keeps A and B on themselves)"]


def tap_between(tap, first, second):
    """Whether tap lies in the space between two gate boxes."""
    x0, x1 = min(first.right, second.right), max(first.left, second.left)
    y0, y1 = min(first.bottom, second.bottom), max(first.top, second.top)
    if x1 <= x0:
        x0, x1 = min(first.left, second.left), max(first.right, second.right)
        y0, y1 = min(first.top, second.top), max(first.bottom, second.bottom)
    if x1 <= x0 or y1 <= y0:
        return False
    return not (tap & kdb.Region(kdb.Box(x0, y0, x1, y1))).is_empty()


def rows_of(fingers, tap=None):
    """Fingers grouped by the diffusion row they sit in, each sorted in x. A
    row ends where tap lies between two fingers, so rows of neighbouring
    instances of a block stay apart."""
    bands = []
    for finger in sorted(fingers, key=lambda f: (f.box.bottom, f.box.left)):
        for band in bands:
            if finger.box.bottom < band[0].box.top and band[0].box.bottom < finger.box.top:
                band.append(finger)
                break
        else:
            bands.append([finger])
    rows = []
    for band in bands:
        band.sort(key=lambda f: f.box.left)
        rows.append([band[0]])
        for finger in band[1:]:
            if tap is not None and tap_between(tap, rows[-1][-1].box, finger.box):
                rows.append([finger])
            else:
                rows[-1].append(finger)
    return rows


def check_dummies(rows, dbu):
    failures = []
    for row in rows:
        if not any(device_of(f) for f in row):
            continue
        for end, finger in (("left", row[0]), ("right", row[-1])):
            if not finger.dummy:
                failures.append(f"{DUMMIES} (the row at y = {row[0].box.bottom * dbu:.3f} um "
                                f"ends in a finger of {finger.gate} on its {end})")
    return failures


def row_box(row):
    box = kdb.Box()
    for finger in row:
        box += finger.box
    return box


def pair_box(rows, tap=None):
    """The pair's rows with their end dummies, and the nearest row right
    above and below them where that row is all dummies and no tap lies
    between."""
    box = kdb.Box()
    for row in rows:
        if any(device_of(f) for f in row):
            box += row_box(row)
    held = kdb.Box(box.left, box.bottom, box.right, box.top)
    for below in (True, False):
        nearest = None
        for row in rows:
            other = row_box(row)
            if other.left >= held.right or other.right <= held.left:
                continue
            if (other.top > held.bottom) if below else (other.bottom < held.top):
                continue
            gap = held.bottom - other.top if below else other.bottom - held.top
            if nearest is None or gap < nearest[0]:
                nearest = (gap, row, other)
        if nearest is None or not all(f.dummy for f in nearest[1]):
            continue
        other = nearest[2]
        span = (kdb.Box(max(held.left, other.left), other.top, min(held.right, other.right), held.bottom)
                if below else
                kdb.Box(max(held.left, other.left), held.top, min(held.right, other.right), other.bottom))
        if tap is not None and span.height() > 0 and not (tap & kdb.Region(span)).is_empty():
            continue
        box += other
    return box


def expected_box(layout, cell, hole):
    """Inner ring edge that guard_ring draws around what lies in the hole."""
    edges = kdb.Box()
    dbu = layout.dbu
    for layer, clear in guard_ring.CLEARANCE.items():
        inside = raw_region(layout, cell, layer).inside(hole)
        if not inside.is_empty():
            edges += inside.bbox().enlarged(round(clear / dbu))
    for layer in ("met2", "met3"):
        inside = raw_region(layout, cell, layer).inside(hole)
        if not inside.is_empty():
            edges += inside.bbox()
    return edges


def check_pair_ring(layout, cell, fingers, rows, tap=None):
    dbu = layout.dbu
    tap = region(layout, cell, "tap") if tap is None else tap
    box = pair_box(rows, tap)
    around = [p for p in tap.each()
              if p.bbox().contains(box.p1) and p.bbox().contains(box.p2) and p.bbox() != box]
    if not around:
        return [f"{PAIR_RING} (no tap ring around the pair)"]
    ring = min(around, key=lambda p: p.bbox().area())
    holes = [kdb.Polygon(list(ring.each_point_hole(k))) for k in range(ring.holes())]
    holes = [h for h in holes if h.bbox().contains(box.p1) and h.bbox().contains(box.p2)]
    if not holes:
        return [f"{PAIR_RING} (the tap ring nearest the pair is open)"]
    hole = kdb.Region(holes[0])
    failures = [f"{PAIR_RING} ({item})" for item in ring_failures(layout, cell, ring)[0]]

    for finger in fingers:
        if not (finger.dummy or device_of(finger)) and hole.interacting(kdb.Region(finger.box)).count():
            failures.append(f"{PAIR_RING} (the ring holds a device with gate {finger.gate})")

    actual = holes[0].bbox()
    want = expected_box(layout, cell, hole)
    step = round(tech.GRID / dbu)
    for side, extra in (("left", want.left - actual.left), ("bottom", want.bottom - actual.bottom),
                        ("right", actual.right - want.right), ("top", actual.top - want.top)):
        if extra > step:
            failures.append(f"{PAIR_RING} (its {side} side lies {extra * dbu:.3f} um farther out "
                            f"than guard_ring draws it)")
    return failures


def check_pair(layout, cell):
    """The pair rules on the input pair. Returns the failures and the two
    gate labels that chose the pair."""
    fingers = trace(layout, cell)
    names, pair, failure = select_pair(fingers)
    if failure:
        return [failure], names
    tap = region(layout, cell, "tap")
    rows = rows_of(fingers, tap)
    failures = check_centroid(pair, layout.dbu)
    failures += check_dummies(rows, layout.dbu)
    failures += check_pair_ring(layout, cell, fingers, rows, tap)
    return failures, names


# ------------------------------------------------------------------------------
#  Capacitor pair
# ------------------------------------------------------------------------------

CAP_LABELS = ("ta", "ba", "tb", "bb")


@dataclass(eq=False)
class Plate:
    top: str
    bottom: str
    box: kdb.Box          # capm unit, database units
    area: float
    nets: tuple           # top and bottom net ids

    @property
    def dummy(self):
        return self.nets[0] == self.nets[1]


@dataclass
class Array:
    """A cell instance whose own labels name a capacitor pair."""
    name: str
    where: kdb.Point      # the instance's origin in the top cell, None for the top
    box: kdb.Box          # its cell's extent in the top cell
    labels: dict          # ta, ba, tb, bb -> [(layer, point in the top cell)]

    def title(self, dbu):
        if self.where is None:
            return self.name
        return f"{self.name} at {self.where.x * dbu:.3f} {self.where.y * dbu:.3f} um"


def capacitor_arrays(layout, cell):
    """Every instance, the top cell included, that carries ta, ba, tb or bb
    labels of its own. Read before the cell is flattened, because the
    flattened labels no longer tell which array they belong to."""
    arrays = {}
    for layer, (number, datatype) in tech.LABELS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for item in cell.begin_shapes_rec(index).each():
            shape = item.shape()
            if not (shape.is_text() and shape.text.string in CAP_LABELS):
                continue
            trans = item.trans()
            key = (item.cell_index(), str(trans))
            if key not in arrays:
                owner = layout.cell(item.cell_index())
                top = item.cell_index() == cell.cell_index()
                arrays[key] = Array(owner.name, None if top else trans.disp,
                                    owner.bbox().transformed(trans), {})
            text = shape.text.transformed(trans)
            arrays[key].labels.setdefault(text.string, []).append((layer, kdb.Point(text.x, text.y)))
    return list(arrays.values())


def metal_netlist(layout, cell):
    """The metal nets of a cell, named by their labels. A via3 on capm lands
    on the top plate; only one off capm reaches met3."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(layout.layer(*tech.LAYERS[name]), name)
              for name in ("met1", "via", "met2", "via2", "met3", "via3", "capm", "met4")}
    split_via3(l2n, layers)
    for lower, upper in (("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"),
                         ("met3", "via3_met3"), ("via3_met3", "met4"),
                         ("capm", "via3_top"), ("via3_top", "met4")):
        l2n.connect(layers[lower], layers[upper])
    for name in ("met1", "met2", "met3", "met4"):
        l2n.connect(layers[name])
        label = l2n.make_text_layer(layout.layer(*tech.LABELS[name]), f"{name}_label")
        l2n.connect(layers[name], label)
    l2n.extract_netlist()
    return l2n, layers


def plate_netlist(layout, cell):
    flatten(cell)
    l2n, layers = metal_netlist(layout, cell)

    plates = []
    for polygon in region(layout, cell, "capm").each():
        box = polygon.bbox()
        centre = kdb.DPoint(box.center().x * layout.dbu, box.center().y * layout.dbu)
        nets = [l2n.probe_net(layers[name], centre) for name in ("met4", "met3")]
        names = [net.expanded_name() if net else "" for net in nets]
        ids = tuple(net.cluster_id if net else None for net in nets)
        plates.append(Plate(names[0], names[1], box, polygon.area(), ids))
    return l2n, layers, plates


def trace_plates(layout, cell):
    """Every capm unit of the flattened cell with the nets of its met4 top
    and met3 bottom plate, probed at the unit's centre."""
    return plate_netlist(layout, cell)[2]


def check_array(array, l2n, layers, plates, dbu):
    """The capacitor rules on the units that lie in one array, A and B told
    apart by the nets under the array's own ta, ba, tb and bb labels."""
    title = array.title(dbu)
    nets = {}
    for text in CAP_LABELS:
        spots = array.labels.get(text, [])
        if len(spots) != 1:
            return [f"capacitors: {title} has {len(spots)} labels {text}, not one"]
        layer, point = spots[0]
        net = l2n.probe_net(layers[layer], kdb.DPoint(point.x * dbu, point.y * dbu)) if layer in layers else None
        if net is None:
            return [f"capacitors: label {text} of {title} lies on no plate metal"]
        nets[text] = net.cluster_id

    units = [p for p in plates if array.box.contains(p.box.center())]
    pair = {"A": [p for p in units if p.nets == (nets["ta"], nets["ba"])],
            "B": [p for p in units if p.nets == (nets["tb"], nets["bb"])]}
    if not pair["A"] or not pair["B"]:
        return [f"capacitors: no unit between ta and ba or tb and bb in {title} "
                f"({len(pair['A'])} and {len(pair['B'])} found)"]
    detail = "" if array.where is None else f"in {title}: "
    failures = []
    for plate in units:
        if not plate.dummy and plate not in pair["A"] + pair["B"]:
            failures.append(f"capacitors: a unit {detail}joins {plate.top} and {plate.bottom}")
    failures += check_centroid(pair, dbu, detail)

    xs = [p.box.center().x for p in units]
    ys = [p.box.center().y for p in units]
    for plate in units:
        x, y = plate.box.center().x, plate.box.center().y
        if not plate.dummy and (x in (min(xs), max(xs)) or y in (min(ys), max(ys))):
            failures.append(f"{CAP_DUMMIES} ({detail}the unit at {x * dbu:.3f}, "
                            f"{y * dbu:.3f} um joins {plate.top} and {plate.bottom})")
    return failures


def check_capacitors(layout, cell, arrays=None):
    """The capacitor rules on every array of the cell. Each array instance is
    judged on its own units, so a block's Miller and bypass arrays are two
    pairs, each with its own centroid and dummy edge."""
    if arrays is None:
        arrays = capacitor_arrays(layout, cell)
    l2n, layers, plates = plate_netlist(layout, cell)
    failures = []
    for array in arrays:
        failures += check_array(array, l2n, layers, plates, layout.dbu)
    return failures


def labelled(layout, cell):
    return {text for name in tech.LABELS for text, _ in texts(layout, cell, name)}


def check_cell(path, cell_name):
    """Every tap ring of the cell, the input pair where it holds one and every
    capacitor pair. Returns the failures and the names of the rule groups
    that were run."""
    layout, cell = load(path, cell_name)
    arrays = capacitor_arrays(layout, cell)
    flatten(cell)
    failures = check_rings(layout, cell)
    judged = ["tap rings"]
    if labelled(layout, cell) & set(INPUTS + PRIMITIVE):
        found, names = check_pair(layout, cell)
        failures += found
        judged.append(f"input pair on {names[0]}/{names[1]}")
    if arrays:
        failures += check_capacitors(layout, cell, arrays)
        judged += [f"capacitor pair in {array.title(layout.dbu)}" if array.where is not None
                   else "capacitor pair" for array in arrays]
    return failures, judged


# ------------------------------------------------------------------------------
#  Pins
# ------------------------------------------------------------------------------

PIN_METALS = ("met1", "met2", "met3", "met4")


def net_tracer(layout, top):
    """The net at a point of a metal layer, traced as the plates are."""
    l2n, layers = metal_netlist(layout, top)

    def net_at(layer, x, y):
        net = l2n.probe_net(layers[layer], kdb.DPoint(x, y))
        return net.expanded_name() if net else ""
    return net_at


def point_in(polygon, dbu):
    """A point inside a merged polygon, in um: the middle of its first convex part."""
    points = list(polygon.decompose_convex()[0].each_point())
    return (sum(p.x for p in points) / len(points) * dbu, sum(p.y for p in points) / len(points) * dbu)


def pin_faults(drawn, path):
    """(port, fault) for each port of a drawn cell without a pin, and each
    pin that a wire from outside could not use: off its metal or its port's
    net, an edge pin on or inside the ring or with metal of another net on
    its way out, and an above pin under metal of the layer above. `path` is
    the cell's GDS."""
    layout, top = load(path, drawn.name)
    net_at = net_tracer(layout, top)
    dbu = layout.dbu

    def grid(values):
        return tuple(round(v / dbu) for v in values)

    ring, outline = grid(drawn.ring_box), grid(drawn.bbox)
    faults = [(port, "none") for port in drawn.ports if not drawn.pins.get(port)]
    for port, pins in drawn.pins.items():
        for pin in pins:
            if pin.layer not in PIN_METALS:
                faults.append((port, "layer"))
                continue
            if pin.access not in ("edge", "above"):
                faults.append((port, "access"))
                continue
            box = grid(pin.box)
            metal = region(layout, top, pin.layer)
            if not (kdb.Region(kdb.Box(*box)) - metal).is_empty():
                faults.append((port, "metal"))
            if net_at(pin.layer, (pin.box[0] + pin.box[2]) / 2, (pin.box[1] + pin.box[3]) / 2) != port:
                faults.append((port, "net"))
            if pin.access == "above":
                if not (kdb.Region(kdb.Box(*box)) & region(layout, top, ABOVE[pin.layer])).is_empty():
                    faults.append((port, "covered"))
                continue
            side = outward(box, ring)
            if side is None:
                faults.append((port, "ring"))
                continue
            way = {"top": (box[0], box[1], box[2], outline[3]),
                   "bottom": (box[0], outline[1], box[2], box[3]),
                   "right": (box[0], box[1], outline[2], box[3]),
                   "left": (outline[0], box[1], box[2], box[3])}[side]
            for piece in (metal & kdb.Region(kdb.Box(*way))).each():
                if net_at(pin.layer, *point_in(piece, dbu)) != port:
                    faults.append((port, "blocked"))
                    break
    return faults


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser_args = sys.argv[1:] if argv is None else argv
    if not parser_args:
        from ..primitives import cells
        parser_args = [os.path.join("build", "gds", f"{name}.gds")
                       for name in list(cells.CELLS) + list(cells.BLOCKS)]
    status = 0
    pairs = 0
    for path in parser_args:
        name = os.path.splitext(os.path.basename(path))[0]
        try:
            failures, judged = check_cell(path, name)
        except GeometryError as error:
            print(f"FAIL {name}: {error}")
            status = 1
            continue
        pairs += any(item.startswith("input pair") for item in judged)
        for failure in failures:
            print(f"FAIL {name}: {failure}")
        if failures:
            status = 1
        else:
            print(f"PASS {name}: {', '.join(judged)}")
    if not pairs:
        print("FAIL no cell holds an input pair, so the pair rules were not run")
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
