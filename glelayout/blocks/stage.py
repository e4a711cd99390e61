# ==============================================================================
#  stage.py    flf_stage1 instance table, schematic and layout
# ==============================================================================

import argparse
import math
import os
import sys

from . import block, ota, route
from ..primitives import guard_ring, mim, resistor, tech
from ..primitives.draw import write_gds
from ..design.records import read_toml

NAME = "flf_stage1"
PORTS = ["inp", "inn", "x2p", "x2n", "x3p", "x3n", "iip", "iin", "x1p", "x1n",
         "vcm", "ibias", "vdd", "vss"]
RECORD = os.path.join("design", "flf_stage1.toml")

# resistor role of the filter record -> (net at a, net at b), {s} the side
ROLES = {
    "feedback":   ("x1{s}", "ii{s}"),
    "input":      ("in{s}", "ii{s}"),
    "x2":         ("x2{s}", "ii{s}"),
    "tee_top":    ("x3{s}", "tee{s}"),
    "tee_bottom": ("tee{s}", "vcm"),
    "tee_series": ("tee{s}", "ii{s}"),
}


def bank_nets():
    nets = {f"{role}_{side}_{end}": net.format(s=side)
            for role, pair in ROLES.items() for side in resistor.SIDES
            for end, net in zip("ab", pair)}
    return dict(nets, sub="vss")


# instance -> (primitive, its ports joined to these flf_stage1 nets)
#
# Each side is an inverting integrator. inp of the OTA drives outp without
# inversion, so summing node iip goes to inp and x1p is taken from outn: a
# rise at iip pulls x1p down, and C and the feedback resistor bring it back
# to iip. The top plates sit on the summing nodes, because the bottom plate
# carries the larger parasitic to the substrate and to anything drawn under
# the array, which x1 drives at low impedance but which would lower the
# feedback factor at iip.
INSTANCES = {
    "ota":   (ota.ota_miller,
              dict(inp="iip", inn="iin", outp="x1n", outn="x1p", vcm="vcm", cms="cm", cmi="cm",
                   ibias="ibias", vdd="vdd", vss="vss")),
    "integ": (mim.mim_array,
              dict(ta="iip", ba="x1p", tb="iin", bb="x1n", sub="vss")),
    "bank":  (resistor.resistor_bank, bank_nets()),
}


# ------------------------------------------------------------------------------
#  Parameters from the records
# ------------------------------------------------------------------------------

def read(path=RECORD):
    return read_toml(path, "filter record")


def value(record, table, key):
    try:
        return record[table][key]
    except (KeyError, TypeError):
        raise ValueError(f"the filter record has no {key} in [{table}]")


def mim_grid(per_side, rows):
    """Columns and rows of each capacitor. mim_array gives every row to one
    capacitor, so the record's grid of both becomes twice its rows of half
    its columns."""
    if not isinstance(rows, int) or rows < 1 or rows % 2:
        raise ValueError(f"MIM row count {rows!r} per capacitor is not an even count of 2 or more")
    columns, rest = divmod(per_side, rows)
    if rest:
        raise ValueError(f"{per_side} MIM units a side do not fill {rows} rows")
    return columns, rows


def unit_count(resistors, role):
    entry = resistors[role]
    if not isinstance(entry, dict) or "units" not in entry:
        raise ValueError(f"the filter record has no units in [resistors.{role}]")
    return entry["units"]


def params(record, ota_record=ota.RECORD, drawing="planned"):
    resistors = record.get("resistors")
    if not isinstance(resistors, dict) or not resistors:
        raise ValueError("the filter record has no [resistors] tables")
    groups = tuple((role, unit_count(resistors, role)) for role in resistors)
    columns, rows = mim_grid(value(record, "mim_unit", "per_side"), value(record, "area", "mim_rows"))
    return {
        "ota":   dict(record=ota_record),
        "integ": dict(width=value(record, "mim_unit", "width_um"),
                      height=value(record, "mim_unit", "height_um"), columns=columns, rows=rows),
        "bank":  dict(width=value(record, "resistor_unit", "width_um"),
                      length=value(record, "resistor_unit", "length_um"),
                      groups=groups, rows=value(record, "area", "resistor_rows"),
                      **BANK_EXIT[check_drawing(drawing)]),
    }


def check_drawing(drawing):
    if drawing not in DRAWINGS:
        raise ValueError(f"drawing {drawing!r} is unknown; use {' or '.join(DRAWINGS)}")
    return drawing


def cells(record, ota_record=ota.RECORD, drawing="planned"):
    return block.instances(NAME, INSTANCES, params(record, ota_record, drawing))


def schematic(record, ota_record=ota.RECORD):
    """Every instance's own subcircuit, then flf_stage1 joining them."""
    return block.schematic(NAME, PORTS, INSTANCES, cells(record, ota_record))


# ------------------------------------------------------------------------------
#  Layout
# ------------------------------------------------------------------------------

# Two drawings of one schematic. "planned" follows the plan; "stacked" puts
# the resistor bank under the integrating array, for the area study.
DRAWINGS = ("planned", "stacked")

# Under the array the bank's ports leave on met2 at the left ends of its
# rows, across the array's ring, to the channel between the OTA and the
# array. The bank's ring keeps RING_CLEAR inside the array's, and its stubs
# end STUB_OUT past the array's ring.
RING_CLEAR = 1.0
STUB_OUT = 1.0
BANK_EXIT = {
    "planned": {},
    "stacked": dict(exit="left", reach=tech.snap(guard_ring.TAP_WIDTH + RING_CLEAR + STUB_OUT)),
}

# The OTA stands in the middle, the resistor bank at its left with the filter
# inputs, and the integrating array at its right with the state outputs.
GAP = 6.0
BANK_RAISE = 24.0

# port -> side, the instance it is placed by, and its height from that
# instance's bottom; the filter inputs enter in the channel under the bank,
# where the bank's pins leave
WHERE = {
    "inp": ("left", "bank", -2.0), "inn": ("left", "bank", -3.5),
    "x2p": ("left", "bank", -5.0), "x2n": ("left", "bank", -6.5),
    "x3p": ("left", "bank", -8.0), "x3n": ("left", "bank", -9.5),
    "iip": ("left", "bank", -11.0), "iin": ("left", "bank", -12.5),
    "vcm": ("left", "bank", -14.0), "ibias": ("left", "ota", 7.0),
    "x1p": ("right", "integ", 140.0), "x1n": ("right", "integ", 90.0),
}
PAIRS = [("iip", "iin"), ("x1p", "x1n"), ("teep", "teen"), ("inp", "inn"), ("x2p", "x2n"),
         ("x3p", "x3n")]
ORDER = ["iip", "iin", "x1p", "x1n", "teep", "teen", "cm", "inp", "inn", "x2p", "x2n",
         "x3p", "x3n", "vcm", "ibias", "vdd", "vss"]


def floorplan(drawn):
    ota_cell = block.Placement(drawn["ota"])
    ox0, oy0, ox1, oy1 = ota_cell.bbox
    bank = block.Placement(drawn["bank"])
    bx0, by0, bx1, by1 = bank.bbox
    integ = block.Placement(drawn["integ"])
    ix0, iy0, ix1, iy1 = integ.bbox
    return {
        "ota": ota_cell,
        "bank": block.Placement(drawn["bank"], (ox0 - GAP - bx1, oy0 + BANK_RAISE - by0)),
        "integ": block.Placement(drawn["integ"], (ox1 + GAP - ix0, oy0 - iy0)),
    }


# The stacked drawing: the array at the OTA's right with the bank inside its
# ring at the bottom left, by the array's top-plate ports. The filter inputs,
# the summing nodes and vcm enter at the bottom edge under the channel
# between the OTA and the array; ibias and the state outputs stay where they
# are.
STACKED_GAP = 12.0
STACKED_BOTTOM = ["inp", "inn", "iip", "iin", "x2p", "x2n", "x3p", "x3n", "vcm"]
STACKED_WHERE = {"ibias": ("left", "ota", 7.0), "x1p": ("right", "integ", 140.0),
                 "x1n": ("right", "integ", 90.0)}
# The tee nodes join three of the bank's pins and nothing else. Routed first,
# they close at the bank's edge; routed after the summing nodes, they left
# vcm no path to its two pins between theirs.
STACKED_ORDER = ["teep", "teen"] + [net for net in ORDER if net not in ("teep", "teen")]


def floorplan_stacked(drawn):
    ota_cell = block.Placement(drawn["ota"])
    ox0, oy0, ox1, oy1 = ota_cell.bbox
    ix0, iy0, _, _ = drawn["integ"].bbox
    integ = block.Placement(drawn["integ"], (ox1 + STACKED_GAP - ix0, oy0 - iy0))
    rx0, ry0, _, _ = integ.ring_box
    bx0, by0, _, _ = drawn["bank"].ring_box
    inset = guard_ring.TAP_WIDTH + RING_CLEAR
    # on the router's grid, so each of the bank's channels is a track
    pitch = resistor.CHANNEL_PITCH
    y = tech.snap(math.ceil((ry0 + inset - by0) / pitch - 1e-9) * pitch)
    bank = block.Placement(drawn["bank"], (tech.snap(rx0 + inset - bx0), y))
    return {"ota": ota_cell, "integ": integ, "bank": bank}


def ports_stacked(placements):
    where = {}
    for port, (side, instance, height) in STACKED_WHERE.items():
        where[port] = block.Port(side, placements[instance].bbox[1] + height)
    left = placements["ota"].bbox[2]
    right = placements["integ"].ring_box[0]
    step = 2 * route.PITCH
    start = (left + right) / 2 - step * (len(STACKED_BOTTOM) - 1) / 2
    for k, port in enumerate(STACKED_BOTTOM):
        where[port] = block.Port("bottom", start + k * step)
    return where


def layout(record, ota_record=ota.RECORD, drawing="planned"):
    drawn = cells(record, ota_record, drawing)
    netlist = block.schematic(NAME, PORTS, INSTANCES, drawn)
    if drawing == "stacked":
        placements = floorplan_stacked(drawn)
        where, order = ports_stacked(placements), STACKED_ORDER
    else:
        placements = floorplan(drawn)
        where, order = {}, ORDER
        for port, (side, instance, height) in WHERE.items():
            where[port] = block.Port(side, placements[instance].bbox[1] + height)
    return block.layout(NAME, PORTS, INSTANCES, placements, where, order, ("vss", "vdd"),
                        ("ota", "integ"), netlist, PAIRS)


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m glelayout.blocks.stage")
    parser.add_argument("--out", default="build")
    parser.add_argument("--record", default=RECORD)
    parser.add_argument("--ota-record", default=ota.RECORD)
    parser.add_argument("--drawing", default="planned", choices=DRAWINGS,
                        help="planned: arrays beside the OTA; stacked: the bank under the array")
    parser.add_argument("--bank", action="store_true",
                        help="also write the resistor bank alone, GDS and SPICE")
    args = parser.parse_args(argv)
    try:
        stage = layout(read(args.record), args.ota_record, args.drawing)
    except (ValueError, route.RouteError) as error:
        print(f"glelayout.blocks.stage: {error}", file=sys.stderr)
        return 2
    drawn = {instance: placement.cell for instance, placement in stage.placements.items()}

    path = os.path.join(args.out, "spice", f"{NAME}.spice")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(f"* {NAME}: schematic written by glelayout.blocks.stage from {args.record} "
                     f"and {args.ota_record}, {args.drawing} drawing\n")
        handle.write(stage.netlist)
    write_gds(os.path.join(args.out, "gds", f"{NAME}.gds"), stage.gds)

    if args.bank:
        bank = drawn["bank"]
        write_gds(os.path.join(args.out, "gds", f"{bank.name}.gds"), bank.gds)
        with open(os.path.join(args.out, "spice", f"{bank.name}.spice"), "w") as handle:
            handle.write(f"* {bank.name}: schematic written by glelayout.blocks.stage\n")
            handle.write(bank.netlist)
    return 0


if __name__ == "__main__":
    sys.exit(main())
