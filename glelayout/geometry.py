# ==============================================================================
#  geometry.py    Layout checks read from the GDS itself
# ==============================================================================

import os
import sys
from dataclasses import dataclass

import klayout.db as kdb

from . import guard_ring, tech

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
    return layout, cell


def region(layout, cell, name):
    number, datatype = tech.LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return kdb.Region()
    result = kdb.Region(cell.begin_shapes_rec(index))
    result.merge()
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

CONNECTIONS = [("poly", "licon"), ("sd", "licon"), ("tap", "licon"), ("licon", "li"),
               ("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
               ("met2", "via2"), ("via2", "met3"), ("met3", "via3"), ("via3", "met4")]


@dataclass
class Finger:
    gate: str
    source: str
    drain: str
    box: kdb.Box          # gate area, database units
    area: float

    @property
    def dummy(self):
        return self.gate == self.source == self.drain


def trace(layout, cell):
    """Every gate finger with its gate, source and drain nets, traced from
    the drawn layers and named by the labels on li and metal."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name in ("diff", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2",
                 "via2", "met3", "via3", "met4"):
        layers[name] = l2n.make_layer(layout.layer(*tech.LAYERS[name]), name)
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
    for name in tech.LABELS:
        label = l2n.make_text_layer(layout.layer(*tech.LABELS[name]), f"{name}_label")
        l2n.connect(layers[name], label)
    l2n.extract_netlist()

    gates = region(layout, cell, "poly") & region(layout, cell, "diff")
    gates.merge()
    by_centre = {}
    for polygon in gates.each():
        box = polygon.bbox()
        by_centre[(box.center().x, box.center().y)] = polygon

    fingers = []
    circuit = l2n.netlist().circuit_by_cell_index(cell.cell_index())
    for device in circuit.each_device() if circuit else []:
        centre = device.trans.disp
        key = (round(centre.x / layout.dbu), round(centre.y / layout.dbu))
        polygon = by_centre.get(key)
        if polygon is None:
            raise GeometryError(f"gate of device {device.expanded_name()} at {centre} is not traced")
        nets = {t.name: device.net_for_terminal(t.id()) for t in
                device.device_class().terminal_definitions()}
        names = {k: (net.expanded_name() if net else "") for k, net in nets.items()}
        fingers.append(Finger(names["G"], names["S"], names["D"], polygon.bbox(), polygon.area()))
    return fingers


# ------------------------------------------------------------------------------
#  Input pair
# ------------------------------------------------------------------------------

def device_of(finger):
    """A or B by gate net; a finger whose drain is the other side's is a fault
    the LVS would see, so the gate net alone names the device."""
    return {"ga": "A", "gb": "B"}.get(finger.gate)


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


def check_centroid(pair, dbu):
    """Centroids of A and B within one grid step in x and y, and each device
    kept on itself by the reflection in the vertical axis through the
    centroid or by the 180 degree rotation about it."""
    step = tech.GRID / dbu
    ax, ay = centroid(pair["A"])
    bx, by = centroid(pair["B"])
    dx, dy = abs(ax - bx), abs(ay - by)
    if max(dx, dy) > step + 1e-6:
        axis = "x" if dx >= dy else "y"
        return [f"{CENTROID} (A - B is {dx * dbu * 1000:.1f} nm in x and {dy * dbu * 1000:.1f} nm in y, "
                f"{axis} over the {tech.GRID * 1000:.0f} nm limit)"]
    cx, cy = (ax + bx) / 2, (ay + by) / 2
    for transform in ("reflection", "rotation"):
        if all(keeps(pair[d], transform, cx, cy, step + 1e-6) for d in "AB"):
            return []
    return [f"{CENTROID} (neither the reflection nor the 180 degree rotation keeps A and B on themselves)"]


def rows_of(fingers):
    """Fingers grouped by the diffusion row they sit in, each sorted in x."""
    rows = []
    for finger in sorted(fingers, key=lambda f: (f.box.bottom, f.box.left)):
        for row in rows:
            if finger.box.bottom < row[0].box.top and row[0].box.bottom < finger.box.top:
                row.append(finger)
                break
        else:
            rows.append([finger])
    return [sorted(row, key=lambda f: f.box.left) for row in rows]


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


def pair_box(rows):
    """The pair's rows with their end dummies, and the dummy rows right above
    and below them."""
    held = [k for k, row in enumerate(rows) if any(device_of(f) for f in row)]
    chosen = list(range(held[0], held[-1] + 1))
    for k in (held[0] - 1, held[-1] + 1):
        if 0 <= k < len(rows) and all(f.dummy for f in rows[k]):
            chosen.append(k)
    box = kdb.Box()
    for k in chosen:
        for finger in rows[k]:
            box += finger.box
    return box


def expected_box(layout, cell, hole):
    """Inner ring edge that guard_ring draws around what lies in the hole."""
    edges = kdb.Box()
    dbu = layout.dbu
    for layer, clear in guard_ring.CLEARANCE.items():
        inside = region(layout, cell, layer).inside(hole)
        if not inside.is_empty():
            edges += inside.bbox().enlarged(round(clear / dbu))
    for layer in ("met2", "met3"):
        inside = region(layout, cell, layer).inside(hole)
        if not inside.is_empty():
            edges += inside.bbox()
    return edges


def check_pair_ring(layout, cell, fingers, rows):
    dbu = layout.dbu
    box = pair_box(rows)
    around = [p for p in region(layout, cell, "tap").each()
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
    fingers = trace(layout, cell)
    pair = {d: [f for f in fingers if device_of(f) == d] for d in "AB"}
    if not pair["A"] or not pair["B"]:
        return [f"pair: no gate finger on ga and gb ({len(pair['A'])} and {len(pair['B'])} found)"]
    rows = rows_of(fingers)
    failures = check_centroid(pair, layout.dbu)
    failures += check_dummies(rows, layout.dbu)
    failures += check_pair_ring(layout, cell, fingers, rows)
    return failures


# ------------------------------------------------------------------------------
#  Capacitor pair
# ------------------------------------------------------------------------------

@dataclass
class Plate:
    top: str
    bottom: str
    box: kdb.Box          # capm unit, database units
    area: float

    @property
    def dummy(self):
        return self.top == self.bottom


def trace_plates(layout, cell):
    """Every capm unit with the nets of its met4 top and met3 bottom plate,
    probed at the unit's centre."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(layout.layer(*tech.LAYERS[name]), name)
              for name in ("met1", "via", "met2", "via2", "met3", "via3", "capm", "met4")}

    # A via3 on capm lands on the top plate; only one off capm reaches met3.
    layers["via3_top"] = layers["via3"] & layers["capm"]
    layers["via3_met3"] = layers["via3"] - layers["capm"]
    l2n.register(layers["via3_top"], "via3_top")
    l2n.register(layers["via3_met3"], "via3_met3")
    for lower, upper in (("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"),
                         ("met3", "via3_met3"), ("via3_met3", "met4"),
                         ("capm", "via3_top"), ("via3_top", "met4")):
        l2n.connect(layers[lower], layers[upper])
    for name in ("met1", "met2", "met3", "met4"):
        l2n.connect(layers[name])
        label = l2n.make_text_layer(layout.layer(*tech.LABELS[name]), f"{name}_label")
        l2n.connect(layers[name], label)
    l2n.extract_netlist()

    plates = []
    for polygon in region(layout, cell, "capm").each():
        box = polygon.bbox()
        centre = kdb.DPoint(box.center().x * layout.dbu, box.center().y * layout.dbu)
        nets = []
        for name in ("met4", "met3"):
            net = l2n.probe_net(layers[name], centre)
            nets.append(net.expanded_name() if net else "")
        plates.append(Plate(nets[0], nets[1], box, polygon.area()))
    return plates


def check_capacitors(layout, cell):
    plates = trace_plates(layout, cell)
    pair = {"A": [p for p in plates if (p.top, p.bottom) == ("ta", "ba")],
            "B": [p for p in plates if (p.top, p.bottom) == ("tb", "bb")]}
    if not pair["A"] or not pair["B"]:
        return [f"capacitors: no unit between ta and ba or tb and bb "
                f"({len(pair['A'])} and {len(pair['B'])} found)"]
    failures = []
    for plate in plates:
        if not plate.dummy and plate not in pair["A"] + pair["B"]:
            failures.append(f"capacitors: a unit joins {plate.top} and {plate.bottom}")
    failures += check_centroid(pair, layout.dbu)

    xs = [p.box.center().x for p in plates]
    ys = [p.box.center().y for p in plates]
    for plate in plates:
        x, y = plate.box.center().x, plate.box.center().y
        if not plate.dummy and (x in (min(xs), max(xs)) or y in (min(ys), max(ys))):
            failures.append(f"{CAP_DUMMIES} (the unit at {x * layout.dbu:.3f}, "
                            f"{y * layout.dbu:.3f} um joins {plate.top} and {plate.bottom})")
    return failures


def holds_pair(layout, cell):
    return {"ga", "gb"} <= labelled(layout, cell)


def labelled(layout, cell):
    return {text for name in tech.LABELS for text, _ in texts(layout, cell, name)}


def check_cell(path, cell_name):
    """Every tap ring of the cell, the input pair where it holds one and the
    capacitor pair where it holds one. Returns the failures and the names of
    the rule groups that were run."""
    layout, cell = load(path, cell_name)
    failures = check_rings(layout, cell)
    judged = ["tap rings"]
    if holds_pair(layout, cell):
        failures += check_pair(layout, cell)
        judged.append("input pair")
    if {"ta", "tb"} <= labelled(layout, cell):
        failures += check_capacitors(layout, cell)
        judged.append("capacitor pair")
    return failures, judged


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser_args = sys.argv[1:] if argv is None else argv
    if not parser_args:
        from . import cells
        parser_args = [os.path.join("build", "gds", f"{name}.gds") for name in cells.CELLS]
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
        pairs += "input pair" in judged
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
