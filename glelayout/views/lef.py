# ==============================================================================
#  lef.py    Block LEF written by Magic from the built GDS
# ==============================================================================

import os
import shutil
import subprocess

import gdstk

from ..primitives import tech
from .symbols import BLOCK_DIRECTIONS

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "magic", "sky130A.magicrc")

CLASSES = {"in": "input", "out": "output", "inout": "inout"}
USES = {"vdd": "power", "vss": "ground"}


class LefError(Exception):
    """The LEF could not be written from its GDS."""


# ------------------------------------------------------------------------------
#  Pins from the GDS
# ------------------------------------------------------------------------------

def top_cell(path, name):
    if not os.path.isfile(path):
        raise LefError(f"{path}: no GDS")
    try:
        library = gdstk.read_gds(path)
    except Exception as error:
        raise LefError(f"{path}: the GDS cannot be read ({error})")
    for cell in library.cells:
        if cell.name == name:
            return cell
    raise LefError(f"{path}: no cell {name}")


def port_pins(path, name, ports):
    """The met3 rectangle of the top cell under each port's label, in port
    order. Where the label sits on both a wire and the stub that carries it
    out to the outline, the stub is the pin, so a router reaches it from
    outside the cell."""
    cell = top_cell(path, name)
    (ox0, oy0), (ox1, oy1) = cell.bounding_box()
    met3 = [tuple(map(tuple, polygon.bounding_box())) for polygon in cell.polygons
            if (polygon.layer, polygon.datatype) == tech.LAYERS["met3"]]
    labels = {}
    for label in cell.labels:
        if (label.layer, label.texttype) == tech.LABELS["met3"]:
            labels.setdefault(label.text, []).append(label.origin)
    unknown = sorted(set(labels) - set(ports))
    if unknown:
        raise LefError(f"{name}: met3 labels {unknown} name no port")

    pins = []
    for port in ports:
        found = labels.get(port, [])
        if len(found) != 1:
            raise LefError(f"{name}: port {port} has {len(found)} met3 labels, not one")
        x, y = found[0]
        under = [box for box in met3
                 if box[0][0] <= x <= box[1][0] and box[0][1] <= y <= box[1][1]]
        if not under:
            raise LefError(f"{name}: the label of port {port} is on no met3")
        outward = [box for box in under
                   if min(box[0][0] - ox0, ox1 - box[1][0], box[0][1] - oy0, oy1 - box[1][1]) < 1e-6]
        choice = max(outward or under,
                     key=lambda box: ((box[1][0] - box[0][0]) * (box[1][1] - box[0][1]), box))
        pins.append((port, tuple(round(value, 3) for corner in choice for value in corner)))
    return pins


# ------------------------------------------------------------------------------
#  Magic
# ------------------------------------------------------------------------------

def script(gds, name, pins, lef):
    """Magic's commands: the GDS read, its point labels replaced by one
    port label over each pin box, then the LEF written with every shape
    that is no pin under an obstruction."""
    if name not in BLOCK_DIRECTIONS:
        raise LefError(f"{name} is no block with port directions")
    directions = BLOCK_DIRECTIONS[name]
    lines = [f"gds read {{{gds}}}",
             f"load {name}",
             "select top cell",
             "erase labels"]
    for index, (port, (x0, y0, x1, y1)) in enumerate(pins, start=1):
        lines += [f"box {x0}um {y0}um {x1}um {y1}um",
                  f"label {port} c met3",
                  f"port make {index}",
                  f"port class {CLASSES[directions[port]]}",
                  f"port use {USES.get(port, 'analog')}"]
    lines += [f"lef write {{{lef}}} -hide -toplayer",
              "quit -noprompt"]
    return "\n".join(lines) + "\n"


def header(name, gds):
    return (f"# {name}: LEF written by python -m glelayout.views from {gds} with Magic's\n"
            f"# lef write -hide -toplayer: a pin on each port's met3 under its label and\n"
            f"# obstructions over the rest\n")


def write(gds, name, ports, folder, runs):
    """folder/name.lef from the GDS, with Magic's run in runs/name."""
    if shutil.which("magic") is None:
        raise LefError("magic is not on PATH")
    if not os.path.isfile(MAGICRC):
        raise LefError(f"{MAGICRC}: no magicrc for the kit")
    pins = port_pins(gds, name, ports)

    run = os.path.join(runs, name)
    shutil.rmtree(run, ignore_errors=True)
    os.makedirs(run)
    raw = os.path.join(os.path.abspath(run), f"{name}.lef")
    with open(os.path.join(run, "lef.tcl"), "w") as handle:
        handle.write(script(os.path.abspath(gds), name, pins, raw))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "lef.tcl"]
    result = subprocess.run(command, cwd=run, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    with open(os.path.join(run, "magic.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or not os.path.isfile(raw):
        raise LefError(f"{name}: Magic wrote no LEF (exit {result.returncode}); see {run}/magic.log")

    # Magic puts no date or path into a LEF, so two runs on one GDS give the
    # same text; only a header naming the generator is added.
    with open(raw) as handle:
        body = handle.read()
    missing = [port for port in ports if f"  PIN {port}\n" not in body]
    if missing or "  OBS\n" not in body:
        raise LefError(f"{name}: Magic's LEF lacks pins {missing} or its obstructions")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{name}.lef")
    with open(path, "w") as handle:
        handle.write(header(name, gds) + body)
    return path
