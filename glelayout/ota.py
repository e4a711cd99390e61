# ==============================================================================
#  ota.py    ota_miller schematic from the sizing record
# ==============================================================================

import argparse
import os
import sys

from . import diffpair, mim, mirror, resistor, spice
from .records import read_toml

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


def ports_of(text):
    header = text.splitlines()[0].split()
    return header[2:]


def schematic(record, name="ota_miller"):
    """Every primitive's own subcircuit, then ota_miller joining them."""
    blocks, lines = [], []
    for instance, (primitive, nets) in INSTANCES.items():
        if instance not in record.get("cells", {}):
            raise ValueError(f"the sizing record has no cell {instance!r}")
        params = dict(record["cells"][instance])
        if "ratios" in params:
            params["ratios"] = tuple(params["ratios"])
        _, text = primitive(name=f"{name}_{instance}", **params)
        ports = ports_of(text)
        missing = [p for p in ports if p not in nets]
        if missing:
            raise ValueError(f"cell {instance} has ports {missing} that ota_miller does not join")
        blocks.append(text)
        lines.append(f"X{instance} {' '.join(nets[p] for p in ports)} {name}_{instance}")
    return "".join(blocks) + spice.subckt(name, PORTS, lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m glelayout.ota")
    parser.add_argument("--out", default="build")
    parser.add_argument("--record", default=RECORD)
    args = parser.parse_args(argv)
    try:
        text = schematic(read(args.record))
    except ValueError as error:
        print(f"glelayout.ota: {error}", file=sys.stderr)
        return 2
    path = os.path.join(args.out, "spice", "ota_miller.spice")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(f"* ota_miller: schematic written by glelayout.ota from {args.record}\n")
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
