# ==============================================================================
#  cells.py    Signed-off cells, written as GDS and SPICE
# ==============================================================================

import argparse
import os
import sys

from . import diffpair, guard_ring, mirror, mos, spice, tech
from .draw import to_cell, write_gds


def guard_ring_cell(kind="ptap", width=4.0, height=4.0, name="guard_ring"):
    """A lone ring around an empty box, its met1 labelled `ring`."""
    tech.require_grid("ring width", width)
    tech.require_grid("ring height", height)
    shapes, outer = guard_ring.draw_ring(kind, (0.0, 0.0, width, height))
    shapes.label("ring", "met1", outer[0] + guard_ring.TAP_WIDTH / 2, height / 2)
    return shapes, spice.subckt(name, ["ring"], [])


CELLS = {
    "guard_ring": lambda: guard_ring_cell(),
    "diffpair_interdigitated": lambda: diffpair.diffpair_interdigitated(
        "nfet_01v8", w=2.0, l=0.5, fingers=4),
    "diffpair_centroid": lambda: diffpair.diffpair_centroid(
        "nfet_01v8", w=2.0, l=0.5, fingers=8),
    "diffpair_centroid_pfet": lambda: diffpair.diffpair_centroid(
        "pfet_01v8", w=2.0, l=0.5, fingers=4, name="diffpair_centroid_pfet"),
    "mos_nfet": lambda: mos.transistor("nfet_01v8", w=0.42, l=0.15, fingers=3, name="mos_nfet"),
    "mos_pfet": lambda: mos.transistor("pfet_01v8", w=1.0, l=0.35, fingers=4, name="mos_pfet"),
    "mirror_cascode": lambda: mirror.mirror_cascode(
        "nfet_01v8", w=2.0, l=1.0, ratios=(1, 1, 4), l_casc=0.5),
    "mirror_cascode_pfet": lambda: mirror.mirror_cascode(
        "pfet_01v8", w=2.0, l=1.0, ratios=(1, 2), l_casc=0.5, name="mirror_cascode_pfet"),
}


def write(out, name, maker):
    """Draw first and write after, so a refused cell leaves no file behind."""
    shapes, netlist = maker()
    write_gds(os.path.join(out, "gds", f"{name}.gds"), to_cell(name, shapes))
    path = os.path.join(out, "spice", f"{name}.spice")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(f"* {name}: schematic written by glelayout.cells\n")
        handle.write(netlist)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m glelayout.cells")
    parser.add_argument("--out", default="build")
    parser.add_argument("--kit", default=None)
    parser.add_argument("names", nargs="*")
    args = parser.parse_args(argv)
    tech.check_kit(args.kit)
    names = args.names or list(CELLS)
    for name in names:
        if name not in CELLS:
            raise SystemExit(f"unknown cell {name!r}")
    for name in names:
        write(args.out, name, CELLS[name])
    return 0


if __name__ == "__main__":
    sys.exit(main())
