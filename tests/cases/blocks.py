# ==============================================================================
#  blocks.py    Blocks of primitive instances for the geometry check
# ==============================================================================

import math
import os
from contextlib import contextmanager

import gdstk
import klayout.db as kdb

from glelayout.blocks import ota
from glelayout.primitives import diffpair, guard_ring, mim, resistor, tech
from glelayout.primitives.draw import Shapes, to_cell, via2_pad

import pairs

RECORD = os.path.join(os.path.dirname(__file__), "..", "..", "design", "ota_miller.toml")
SPACE = 3.0

# a row order whose A and B centroids do not meet
SKEWED = "AABB"


def record(instance):
    params = dict(ota.read(RECORD)["cells"][instance])
    if "ratios" in params:
        params["ratios"] = tuple(params["ratios"])
    return params


@contextmanager
def replaced(module, name, function):
    """Draw with one function of a module replaced, where `function` is given."""
    if function is None:
        yield
        return
    original = getattr(module, name)
    setattr(module, name, function)
    try:
        yield
    finally:
        setattr(module, name, original)


def skewed_fingers(count):
    return [SKEWED[k % 4] for k in range(count)]


def skewed_rows(rows):
    return [SKEWED[k % 4] for k in range(2 * rows)]


# ------------------------------------------------------------------------------
#  Placement
# ------------------------------------------------------------------------------

class Placed:
    """One gdstk reference to a cell of extent `box` whose labels are
    `labels`. x_reflection is applied first, then the rotation, then the
    shift to `origin`, as gdstk does."""

    def __init__(self, cell, box, labels, origin, rotation, mirror):
        self.cell, self.box, self.labels = cell, box, labels
        self.origin, self.rotation, self.mirror = origin, rotation, mirror

    def point(self, x, y):
        if self.mirror:
            y = -y
        if self.rotation == 180:
            x, y = -x, -y
        return (tech.snap(x + self.origin[0]), tech.snap(y + self.origin[1]))

    def pad(self, net):
        """Where the cell labels `net`, in the block's coordinates."""
        spots = [(x, y) for text, _, x, y in self.labels if text == net]
        return self.point(*spots[0])

    def layer(self, net):
        return [layer for text, layer, _, _ in self.labels if text == net][0]

    def bbox(self):
        x0, y0, x1, y1 = self.box
        corners = [self.point(x, y) for x in (x0, x1) for y in (y0, y1)]
        return (min(c[0] for c in corners), min(c[1] for c in corners),
                max(c[0] for c in corners), max(c[1] for c in corners))


class Block:
    """A top cell of references, its own wires and rings, and its labels."""

    def __init__(self, name):
        self.name = name
        self.top = gdstk.Cell(name)
        self.own = Shapes()
        self.placed = []
        self.done = False

    def place(self, name, shapes, at=None, rotation=0, mirror=False, origin=None):
        """Place a primitive's Shapes, or a Block one level down, with the
        lower left corner of its extent at `at`, or its own origin at
        `origin`."""
        if isinstance(shapes, Block):
            cell = shapes.cell()
            (x0, y0), (x1, y1) = cell.bounding_box()
            box, labels = (x0, y0, x1, y1), shapes.own.labels
        else:
            cell, box, labels = to_cell(name, shapes), shapes.bbox(), shapes.labels
        if origin is None:
            x0, y0, _, _ = Placed(cell, box, labels, (0.0, 0.0), rotation, mirror).bbox()
            origin = (tech.snap(at[0] - x0), tech.snap(at[1] - y0))
        placed = Placed(cell, box, labels, origin, rotation, mirror)
        self.top.add(gdstk.Reference(cell, origin, rotation=math.radians(rotation), x_reflection=mirror))
        self.placed.append(placed)
        return placed

    def label(self, text, layer, point):
        self.own.label(text, layer, *point)

    def right(self):
        return max(p.bbox()[2] for p in self.placed) + SPACE if self.placed else 0.0

    def ring(self, body="vss", margin=1.0):
        """A closed p-tap ring around every instance, labelled `body`."""
        boxes = [p.bbox() for p in self.placed]
        box = (tech.snap(min(b[0] for b in boxes) - margin), tech.snap(min(b[1] for b in boxes) - margin),
               tech.snap(max(b[2] for b in boxes) + margin), tech.snap(max(b[3] for b in boxes) + margin))
        drawn, outer = guard_ring.draw_ring("ptap", box)
        self.own.extend(drawn)
        self.label(body, "met1", (outer[0] + guard_ring.TAP_WIDTH / 2, (outer[1] + outer[3]) / 2))

    def cell(self):
        if not self.done:
            own = to_cell(self.name + "_own", self.own)
            self.top.add(*own.polygons, *own.labels)
            self.done = True
        return self.top

    def library(self):
        top = self.cell()
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(top, *top.dependencies(True))
        return library


# ------------------------------------------------------------------------------
#  Primitives from the sizing record
# ------------------------------------------------------------------------------

def opened(shapes):
    """The shapes with a 0.5 um gap cut through the right side of their ring."""
    pairs.open_side(shapes, shapes.bbox(["tap"]))
    return shapes


def input_pair(skew=False, open_ring=False):
    with replaced(diffpair, "abba", skewed_fingers if skew else None):
        shapes = diffpair.diffpair_centroid(**record("pair")).shapes
    return opened(shapes) if open_ring else shapes


def stage_two(skew=False):
    with replaced(diffpair, "abba", skewed_fingers if skew else None):
        return diffpair.diffpair_interdigitated(**record("stage2")).shapes


def cmfb_pair(open_ring=False):
    shapes = diffpair.diffpair_interdigitated(**record("cmfb")).shapes
    return opened(shapes) if open_ring else shapes


def pull_down():
    """A small interdigitated pair with both gates joined on met3 at block
    level, as the stage-one pull-downs are."""
    return diffpair.diffpair_interdigitated("nfet_01v8", w=1.0, l=1.0, fingers=2).shapes


def join_gates(block, placed, net):
    """A met3 wire from the ga pad to the gb pad, labelled `net`."""
    (ax, ay), (bx, by) = placed.pad("ga"), placed.pad("gb")
    for x, y in ((ax, ay), (bx, by)):
        via2_pad(block.own, x, y)
    half = 0.15
    block.own.rect("met3", ax - half, ay - half, bx + half, ay + half)
    block.own.rect("met3", bx - half, min(ay, by) - half, bx + half, max(ay, by) + half)
    block.label(net, "met3", (ax, ay))


# ------------------------------------------------------------------------------
#  Blocks
# ------------------------------------------------------------------------------

def pair_off_origin(origin=(-6.61, 20.0), rotation=0, mirror=False):
    """The record's input pair alone, its reference's origin at `origin`."""
    block = Block("block")
    block.place("block_pair", input_pair(), rotation=rotation, mirror=mirror, origin=origin)
    return block


def ota_like(name="ota_miller", inputs=True, skew=None, open_ring=None):
    """The input pair labelled inp and inn at block level, with a stage-two
    pair (ga and gb only) on its left, its row in line with the pair's first
    row, and on its right a CMFB pair (ga and gb with cmi and vcm) and a
    pull-down pair (ga and gb on one net with ibias), all in one p-tap ring.
    `skew` names the pair drawn with the SKEWED row order, and `open_ring`
    the pair whose ring is cut open."""
    block = Block(name)
    pair = block.place(f"{name}_pair", input_pair(skew == "pair", open_ring == "pair"), (40.0, 0.0))
    if inputs:
        block.label("inp", "met3", pair.pad("ga"))
        block.label("inn", "met1", pair.pad("gb"))
    stage2 = stage_two(skew == "stage2")
    block.place(f"{name}_stage2", stage2,
                origin=(tech.snap(pair.bbox()[0] - SPACE - stage2.bbox()[2]), pair.origin[1]))
    cmfb = block.place(f"{name}_cmfb", cmfb_pair(open_ring == "cmfb"), (block.right(), 0.0),
                       rotation=180)
    block.label("cmi", "met2", cmfb.pad("ga"))
    block.label("vcm", "met1", cmfb.pad("gb"))
    down = block.place(f"{name}_pulldown", pull_down(), (block.right(), 0.0), rotation=180, mirror=True)
    join_gates(block, down, "ibias")
    block.ring()
    return block


def flf_like(skew=None):
    """flf_stage1 as it will be named: the OTA one level down, its inputs
    labelled iip and iin at the top, and the top's own inp and inn on the
    filter input resistors, which reach no gate."""
    block = Block("flf_stage1")
    otas = block.place("ota_miller", ota_like(skew=skew), (0.0, 0.0), mirror=True)
    block.label("iip", otas.layer("inp"), otas.pad("inp"))
    block.label("iin", otas.layer("inn"), otas.pad("inn"))

    resistors = resistor.resistor_array(width=0.69, length=10.0, count=4, groups=("1", "2"),
                                           connect="series", name="flf_stage1_input").shapes
    placed = block.place("flf_stage1_input", resistors, (otas.bbox()[0] - 20.0, 0.0))
    block.label("inp", placed.layer("a1"), placed.pad("a1"))
    block.label("inn", placed.layer("a2"), placed.pad("a2"))
    return block


def capacitor_block(skew=None):
    """The record's Miller and bypass arrays side by side, labelled with the
    OTA's nets at block level; `skew` names the array drawn with its rows
    in the SKEWED order."""
    block = Block("ota_miller")
    for instance, nets in (("miller", dict(ta="zp", ba="outp", tb="zn", bb="outn")),
                           ("bypass", dict(ta="outp", ba="cms", tb="outn", bb="cms"))):
        with replaced(mim, "row_pattern", skewed_rows if skew == instance else None):
            shapes = mim.mim_array(**record(instance)).shapes
        placed = block.place(f"ota_miller_{instance}", shapes, (block.right(), 0.0),
                             rotation=180 if instance == "bypass" else 0)
        for port, net in nets.items():
            block.label(net, placed.layer(port), placed.pad(port))
    return block


def write(block, path):
    block.library().write_gds(path)
    return path


# ------------------------------------------------------------------------------
#  Cell order in the file
# ------------------------------------------------------------------------------

def write_placed_first(block, path):
    """The block with every cell it places written ahead of its top cell."""
    top = block.cell()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(*top.dependencies(True), top)
    library.write_gds(path)
    return path


def rewritten(source, name, path):
    """The cell `name` of a GDS file and its tree copied by KLayout into a new
    layout together with another cell, then written to `path`. KLayout writes
    a cell after the cells it places and top cells in the reverse of their
    creation, so `name` is not the first cell read back."""
    drawn = kdb.Layout()
    drawn.read(source)
    layout = kdb.Layout()
    layout.dbu = drawn.dbu
    layout.create_cell(name).copy_tree(drawn.cell(name))
    other = layout.create_cell("other")
    other.shapes(layout.layer(*tech.LAYERS["met1"])).insert(kdb.Box(-200000, -200000, -199000, -199000))
    layout.write(path)
    return path
