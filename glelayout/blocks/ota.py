# ==============================================================================
#  ota.py    ota_miller schematic and layout from the sizing record
# ==============================================================================

import argparse
import os
import sys

from . import block, route
from ..primitives import diffpair, mim, mirror, resistor, tech
from ..primitives.draw import write_gds
from ..design.records import read_toml

PORTS = ["inp", "inn", "outp", "outn", "vcm", "cms", "cmi", "ibias", "vdd", "vss"]
RECORD = os.path.join("design", "ota_miller.toml")

# instance -> (primitive, its ports joined to these ota_miller nets)
#
# The pull-down pair sinks one tail unit from each stage-one output, side A
# from o1p and side B from o1n. With the input pair off the pull-downs hold
# the stage-one outputs low, so stage two lets its outputs rise and the pair
# turns on. The all-low state of unity-gain feedback has no operating point.
INSTANCES = {
    "pair":     (diffpair.diffpair_centroid,
                 dict(da="o1n", db="o1p", ga="inp", gb="inn", s="tail", b="vss")),
    "tail":     (mirror.mirror_cascode,
                 dict(ref="ibias", out0="tail", out1="ctail", out2="pb", s="vss", b="vss")),
    "pulldown": (diffpair.diffpair_interdigitated,
                 dict(da="o1p", db="o1n", ga="ibias", gb="ibias", s="vss", b="vss")),
    "load1":    (mirror.mirror_cascode,
                 dict(ref="cmg", out0="o1p", out1="o1n", s="vdd", b="vdd")),
    "cmfb":     (diffpair.diffpair_interdigitated,
                 dict(da="cmg", db="vdd", ga="cmi", gb="vcm", s="ctail", b="vss")),
    "stage2":   (diffpair.diffpair_interdigitated,
                 dict(da="outp", db="outn", ga="o1n", gb="o1p", s="vss", b="vss")),
    "load2":    (mirror.mirror_cascode,
                 dict(ref="pb", out0="outp", out1="outn", s="vdd", b="vdd")),
    "miller":   (mim.mim_array,
                 dict(ta="zp", ba="outp", tb="zn", bb="outn", sub="vss")),
    "nulling":  (resistor.resistor_array,
                 dict(a1="o1n", b1="zp", a2="o1p", b2="zn", sub="vss")),
    "sense":    (resistor.resistor_array,
                 dict(a1="outp", b1="cms", a2="outn", b2="cms", sub="vss")),
    "bypass":   (mim.mim_array,
                 dict(ta="outp", ba="cms", tb="outn", bb="cms", sub="vss")),
}


def read(path=RECORD):
    return read_toml(path, "sizing record")


def schematic(record, name="ota_miller"):
    """Every primitive's own subcircuit, then ota_miller joining them."""
    drawn = block.instances(name, INSTANCES, record.get("cells", {}))
    return block.schematic(name, PORTS, INSTANCES, drawn)


# ------------------------------------------------------------------------------
#  Layout
# ------------------------------------------------------------------------------

# Bottom to top along the centre line. The tail mirror, which carries no
# differential signal, stands on its side at the left.
STACK = ["cmfb", "pulldown", "pair", "load1", "stage2", "load2", "nulling", "miller",
         "bypass", "sense"]
TURNED = {"sense": 90}
GAP = 4.0

# port -> side and place along it, for every port off the rails
WHERE = {
    "inp": ("left", "pair"), "inn": ("right", "pair"),
    "outp": ("left", "load2"), "outn": ("right", "load2"),
    "vcm": ("right", "cmfb"), "cmi": ("left", "cmfb"),
    "cms": ("left", "sense"), "ibias": ("left", "pulldown"),
}

PAIRS = [("o1p", "o1n"), ("outp", "outn"), ("zp", "zn"), ("inp", "inn")]

# differential nets first, then bias and supplies
ORDER = ["zp", "zn", "o1n", "o1p", "outp", "outn", "inp", "inn", "tail", "cmg", "cms", "cmi",
         "vcm", "ctail", "pb", "ibias", "vdd", "vss"]


def floorplan(drawn):
    placements = {}
    y = 0.0
    for instance in STACK:
        if instance not in drawn:
            continue
        placement = block.centred(drawn[instance], 0.0, y, TURNED.get(instance, 0))
        placements[instance] = placement
        y = placement.bbox[3] + GAP
    tail = block.Placement(drawn["tail"], (0.0, 0.0), 90)
    x0, y0, x1, y1 = tail.bbox
    left = min(p.bbox[0] for k, p in placements.items() if p.bbox[1] < y1 - y0)
    placements["tail"] = block.Placement(drawn["tail"], (tech.snap(left - GAP - x1), tech.snap(-y0)), 90)
    return placements


def layout(record, name="ota_miller"):
    drawn = block.instances(name, INSTANCES, record.get("cells", {}))
    netlist = block.schematic(name, PORTS, INSTANCES, drawn)
    placements = floorplan(drawn)
    where = {}
    for port, (side, instance) in WHERE.items():
        x0, y0, x1, y1 = placements[instance].bbox
        where[port] = block.Port(side, (y0 + y1) / 2 if side in ("left", "right") else (x0 + x1) / 2)
    return block.layout(name, PORTS, INSTANCES, placements, where, ORDER, ("vss", "vdd"),
                        ("pair", "miller", "bypass"), netlist, PAIRS)


def ota_miller(name="ota_miller", record=RECORD):
    """The OTA as a cell for a block's instance table."""
    return layout(read(record), name)


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m glelayout.blocks.ota")
    parser.add_argument("--out", default="build")
    parser.add_argument("--record", default=RECORD)
    args = parser.parse_args(argv)
    try:
        cell = layout(read(args.record))
    except (ValueError, route.RouteError) as error:
        print(f"glelayout.blocks.ota: {error}", file=sys.stderr)
        return 2
    path = os.path.join(args.out, "spice", "ota_miller.spice")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(f"* ota_miller: schematic written by glelayout.blocks.ota from {args.record}\n")
        handle.write(cell.netlist)
    write_gds(os.path.join(args.out, "gds", "ota_miller.gds"), cell.gds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
