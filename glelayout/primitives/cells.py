# ==============================================================================
#  cells.py    Signed-off cells, written as GDS and SPICE
# ==============================================================================

import argparse
import ast
import inspect
import os
import sys

from . import diffpair, mim, mirror, mos, resistor, tech
from .draw import write_gds

# CMFB sense pair: two groups of eight 0.69 um units in series
RESISTOR_ARRAY = dict(width=0.69, length=51.9, count=8, groups=("1", "2"), connect="series")

# Miller pair: two 1.5 pF capacitors of eight 9.53 um units
MIM_ARRAY = dict(width=9.53, height=9.53, columns=4, rows=2)

# name -> (primitive, its parameters)
CELLS = {
    "diffpair_interdigitated": (diffpair.diffpair_interdigitated,
                                dict(kind="nfet_01v8", w=2.0, l=0.5, fingers=4)),
    "diffpair_centroid":       (diffpair.diffpair_centroid,
                                dict(kind="nfet_01v8", w=2.0, l=0.5, fingers=8)),
    "diffpair_centroid_pfet":  (diffpair.diffpair_centroid,
                                dict(kind="pfet_01v8", w=2.0, l=0.5, fingers=4)),
    "mos_nfet":                (mos.transistor,
                                dict(kind="nfet_01v8", w=0.42, l=0.15, fingers=3)),
    "mos_pfet":                (mos.transistor,
                                dict(kind="pfet_01v8", w=1.0, l=0.35, fingers=4)),
    "mirror_cascode":          (mirror.mirror_cascode,
                                dict(kind="nfet_01v8", w=1.0, l=1.0, ratios=(1, 1, 4),
                                     unit_fingers=4, l_casc=0.5)),
    "mirror_cascode_pfet":     (mirror.mirror_cascode,
                                dict(kind="pfet_01v8", w=2.0, l=1.0, ratios=(1, 2), l_casc=0.5)),
    "resistor_array":          (resistor.resistor_array, RESISTOR_ARRAY),
    "mim_array":               (mim.mim_array, MIM_ARRAY),
}


# blocks assembled from the cells, each written by a module of its own
BLOCKS = ["ota_miller", "flf_stage1"]


def draw(name, overrides=None):
    """A listed cell, with some parameters replaced."""
    if name not in CELLS:
        raise ValueError(f"cell {name!r} is unknown; use one of {sorted(CELLS)}")
    function, params = CELLS[name]
    params = dict(params, name=name)
    allowed = inspect.signature(function).parameters
    for key, value in (overrides or {}).items():
        if key not in allowed or key == "name":
            choices = sorted(k for k in allowed if k != "name")
            raise ValueError(f"parameter {key!r} is unknown for {name}; use one of {choices}")
        params[key] = value
    return function(**params)


def parse_param(text):
    key, sep, value = text.partition("=")
    if not sep or not key:
        raise ValueError(f"parameter {text!r} is not KEY=VALUE")
    try:
        return key, ast.literal_eval(value)
    except (ValueError, SyntaxError):
        return key, value


def write(out, cell):
    write_gds(os.path.join(out, "gds", f"{cell.name}.gds"), cell.gds)
    path = os.path.join(out, "spice", f"{cell.name}.spice")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(f"* {cell.name}: schematic written by glelayout.primitives.cells\n")
        handle.write(cell.netlist)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m glelayout.primitives.cells")
    parser.add_argument("--out", default="build")
    parser.add_argument("--kit", default=None)
    parser.add_argument("--param", action="append", default=[], metavar="KEY=VALUE",
                        help="replace a parameter of every named cell")
    parser.add_argument("names", nargs="*")
    args = parser.parse_args(argv)

    # Draw every cell before writing any, so a refused value leaves no file.
    try:
        tech.check_kit(args.kit)
        overrides = dict(parse_param(text) for text in args.param)
        drawn = {name: draw(name, overrides) for name in (args.names or list(CELLS))}
    except ValueError as error:
        print(f"glelayout.primitives.cells: {error}", file=sys.stderr)
        return 2

    for cell in drawn.values():
        write(args.out, cell)
    return 0


if __name__ == "__main__":
    sys.exit(main())
