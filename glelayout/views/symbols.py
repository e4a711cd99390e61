# ==============================================================================
#  symbols.py    xschem symbols drawn from the cell objects
# ==============================================================================

import math
import os

# xschem's file format, as the installed release writes it
FORMAT = "xschem version=3.4.7 file_version=1.2"

GRID = 10
PITCH = 20              # between pins on one side
SPREAD = 40             # between pins on the top or bottom
LEAD = 20               # pin line outside the body
TEXT = 0.2
NAME_WIDTH = 6          # width of a character at TEXT, about

# ------------------------------------------------------------------------------
#  Directions and sides
# ------------------------------------------------------------------------------

# block port -> xschem direction; supplies are inout
BLOCK_DIRECTIONS = {
    "ota_miller": {"inp": "in", "inn": "in", "outp": "out", "outn": "out", "vcm": "in",
                   "cms": "out", "cmi": "in", "ibias": "in", "vdd": "inout", "vss": "inout"},
    "flf_stage1": {"inp": "in", "inn": "in", "x2p": "in", "x2n": "in", "x3p": "in",
                   "x3n": "in", "iip": "in", "iin": "in", "x1p": "out", "x1n": "out",
                   "vcm": "in", "ibias": "in", "vdd": "inout", "vss": "inout"},
}

# cell port -> direction and side; out0, out1 ... follow "out"
CELL_PORTS = {
    "g": ("in", "left"), "ga": ("in", "left"), "gb": ("in", "left"),
    "ref": ("in", "left"), "casc": ("in", "left"),
    "d": ("out", "right"), "da": ("out", "right"), "db": ("out", "right"),
    "out": ("out", "right"),
    "a1": ("inout", "left"), "a2": ("inout", "left"),
    "b1": ("inout", "right"), "b2": ("inout", "right"),
    "ta": ("inout", "left"), "tb": ("inout", "left"),
    "ba": ("inout", "right"), "bb": ("inout", "right"),
    "s": ("inout", "rail"), "b": ("inout", "rail"), "sub": ("inout", "rail"),
}

# The OTA's triangle: left edge x = -60 from y = -100 to 100, tip at (80, 0).
TRIANGLE = ((-60, -100), (-60, 100), (80, 0))
OTA_PLACES = {
    "inp": ("left", -60), "inn": ("left", -40), "vcm": ("left", 20), "ibias": ("left", 40),
    "cmi": ("left", 60), "outp": ("right", -20), "outn": ("right", 20),
    "vdd": ("top", -40), "vss": ("bottom", -40), "cms": ("bottom", 0),
}


class SymbolError(ValueError):
    """A cell whose ports the symbol writer cannot place."""


def cell_port(port):
    key = "out" if port.startswith("out") and port[3:].isdigit() else port
    if key not in CELL_PORTS:
        raise SymbolError(f"port {port!r} has no direction in glelayout.views.symbols")
    return CELL_PORTS[key]


def directions(cell):
    """Each port of the cell with its xschem direction, in subcircuit order."""
    if cell.name in BLOCK_DIRECTIONS:
        table = BLOCK_DIRECTIONS[cell.name]
        missing = [port for port in cell.ports if port not in table]
        extra = [port for port in table if port not in cell.ports]
        if missing or extra:
            raise SymbolError(f"{cell.name}: ports {missing} have no direction and "
                              f"{extra} are not ports of the cell")
        return [(port, table[port]) for port in cell.ports]
    return [(port, cell_port(port)[0]) for port in cell.ports]


def sides(cell):
    """Side of the box for each port. The source and body of an nfet or
    passive cell go to the bottom, those of a pfet cell (n-tap ring) to the
    top; a block's vdd goes to the top and vss to the bottom."""
    placed = {"left": [], "right": [], "top": [], "bottom": []}
    rail = "top" if cell.ring == "ntap" else "bottom"
    for port, direction in directions(cell):
        if cell.name in BLOCK_DIRECTIONS:
            side = {"vdd": "top", "vss": "bottom"}.get(port,
                                                       "right" if direction == "out" else "left")
        else:
            side = cell_port(port)[1]
            side = rail if side == "rail" else side
        placed[side].append(port)
    return placed


# ------------------------------------------------------------------------------
#  Records
# ------------------------------------------------------------------------------

def number(value):
    value = round(value, 2)
    return f"{value:g}" if value != 0 else "0"


def line(x0, y0, x1, y1):
    return f"L 4 {number(x0)} {number(y0)} {number(x1)} {number(y1)} {{}}"


def pin(name, direction, x, y):
    return (f"B 5 {number(x - 2.5)} {number(y - 2.5)} {number(x + 2.5)} {number(y + 2.5)} "
            f"{{name={name} dir={direction}}}")


def text(value, x, y, flip=0, size=TEXT, attributes=""):
    return f"T {{{value}}} {number(x)} {number(y)} 0 {flip} {size} {size} {{{attributes}}}"


def spread(count, step):
    """Offsets of `count` pins `step` apart, centred on zero."""
    return [(k - (count - 1) / 2) * step for k in range(count)]


# ------------------------------------------------------------------------------
#  Drawings
# ------------------------------------------------------------------------------

def box_drawing(cell):
    """A box with inputs on the left, outputs on the right and the rails
    above and below."""
    placed = sides(cell)
    rows = max(len(placed["left"]), len(placed["right"]), 1)
    columns = max(len(placed["top"]), len(placed["bottom"]), 1)
    half_h = GRID * (rows + 2)
    half_w = max(60, SPREAD // 2 * (columns + 1),
                 GRID * math.ceil((NAME_WIDTH * len(cell.name) / 2 + GRID) / GRID))
    graphics = [line(-half_w, -half_h, half_w, -half_h), line(half_w, -half_h, half_w, half_h),
                line(half_w, half_h, -half_w, half_h), line(-half_w, half_h, -half_w, -half_h)]
    where = {}
    for side, sign in (("left", -1), ("right", 1)):
        for port, y in zip(placed[side], spread(len(placed[side]), PITCH)):
            x = sign * (half_w + LEAD)
            where[port] = (x, y)
            graphics.append(line(sign * half_w, y, x, y))
            graphics.append(text(port, sign * (half_w - 5), y, 1 if sign > 0 else 0,
                                 attributes="vcenter=true"))
    for side, sign in (("top", -1), ("bottom", 1)):
        for port, x in zip(placed[side], spread(len(placed[side]), SPREAD)):
            y = sign * (half_h + LEAD)
            where[port] = (x, y)
            graphics.append(line(x, sign * half_h, x, y))
            graphics.append(text(port, x, sign * (half_h - 8),
                                 attributes="hcenter=true vcenter=true"))
    graphics.append(text("@symname", 0, -5, attributes="hcenter=true vcenter=true"))
    graphics.append(text("@name", 0, 10, attributes="hcenter=true vcenter=true"))
    return where, graphics


def triangle_drawing(cell):
    """The amplifier triangle: inputs and bias on the left, outputs at the
    tip, supplies and the sense midpoint on the slanted edges."""
    (ax, ay), (_, by), (cx, _) = TRIANGLE
    slope = (cx - ax) / by

    def edge_x(y):
        return ax + (by - abs(y)) * slope

    def edge_y(x):
        return by - (x - ax) / slope

    if set(OTA_PLACES) != set(cell.ports):
        raise SymbolError(f"{cell.name}: the triangle places {sorted(OTA_PLACES)}, "
                          f"the cell has {sorted(cell.ports)}")
    graphics = [line(ax, ay, ax, by), line(ax, by, cx, 0), line(cx, 0, ax, ay)]
    where = {}
    for port in cell.ports:
        side, at = OTA_PLACES[port]
        if side == "left":
            where[port] = (ax - LEAD, at)
            graphics.append(line(ax - LEAD, at, ax, at))
            graphics.append(text(port, ax + 5, at, attributes="vcenter=true"))
        elif side == "right":
            where[port] = (cx + LEAD, at)
            graphics.append(line(edge_x(at), at, cx + LEAD, at))
            graphics.append(text(port, edge_x(at) - 5, at, 1, attributes="vcenter=true"))
        else:
            sign = -1 if side == "top" else 1
            y = sign * (by + LEAD)
            where[port] = (at, y)
            graphics.append(line(at, sign * edge_y(at), at, y))
            graphics.append(text(port, at + 5, sign * (by + LEAD / 2), attributes="vcenter=true"))
    graphics.append(text("+", ax + 30, OTA_PLACES["inp"][1], attributes="vcenter=true"))
    graphics.append(text("-", ax + 30, OTA_PLACES["inn"][1], attributes="vcenter=true"))
    graphics.append(text("@symname", -25, 0, attributes="hcenter=true vcenter=true"))
    graphics.append(text("@name", 10, -80, attributes="vcenter=true"))
    return where, graphics


DRAWINGS = {"ota_miller": triangle_drawing}


# ------------------------------------------------------------------------------
#  Symbol text
# ------------------------------------------------------------------------------

def symbol(cell, source):
    """The .sym text of a cell: its pins in subcircuit order, each with its
    direction, and the subcircuit's name as the netlist format."""
    where, graphics = DRAWINGS.get(cell.name, box_drawing)(cell)
    pins = [pin(port, direction, *where[port]) for port, direction in directions(cell)]
    head = [f"v {{{FORMAT}",
            f"* {cell.name}: symbol written by python -m glelayout.views from the cell of {source}",
            "}",
            "G {}",
            "K {type=primitive",
            f'format="@name @pinlist {cell.name}"',
            'template="name=x1"',
            "}",
            "V {}",
            "S {}",
            "E {}"]
    return "\n".join(head + graphics + pins) + "\n"


def pin_names(text):
    """Pin names of a .sym text in the order xschem lists them."""
    names = []
    for row in text.splitlines():
        if row.startswith("B 5 ") and "name=" in row:
            attributes = row[row.index("{") + 1:row.rindex("}")].split()
            names += [item[5:] for item in attributes if item.startswith("name=")]
    return names


def write(folder, name, text):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{name}.sym")
    with open(path, "w") as handle:
        handle.write(text)
    return path
