# ==============================================================================
#  tech.py    sky130A layer map, grid and drawing rules
# ==============================================================================

import math
import os

KIT = "sky130A"
GRID = 0.005

# ------------------------------------------------------------------------------
#  Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell":  (64, 20),
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "licon":  (66, 44),
    "npc":    (95, 20),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
    "li":     (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "via":    (68, 44),
    "met2":   (69, 20),
    "via2":   (69, 44),
    "met3":   (70, 20),
    "via3":   (70, 44),
    "met4":   (71, 20),
    "capm":   (89, 44),
    "rpm":    (86, 20),
    "urpm":   (79, 20),
    "polyres": (66, 13),
}

LABELS = {
    "li":   (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}

PINS = {
    "li":   (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
    "met4": (71, 16),
}

# ------------------------------------------------------------------------------
#  Rules (um), named as in the kit's KLayout deck sky130A.lydrc
# ------------------------------------------------------------------------------

RULES = {
    "difftap.2":  0.42,    # gate width (W)
    "difftap.3":  0.27,    # diff or tap spacing
    "difftap.10": 0.18,    # nwell enclosure of n+ tap
    "poly.1a":    0.15,    # poly width (L)
    "poly.2":     0.21,    # poly spacing
    "poly.4":     0.075,   # poly on field to diff
    "poly.6":     0.30,    # gate to tap
    "poly.7":     0.25,    # source/drain length past the gate
    "poly.8":     0.13,    # poly endcap past diff
    "npc.2":      0.27,    # npc spacing
    "npc.4":      0.09,    # npc to gate
    "n/psdm.1":   0.38,    # implant spacing
    "n/psdm.5a":  0.125,   # implant enclosure of diff
    "n/psdm.5b":  0.125,   # implant enclosure of tap
    "licon.1":    0.17,    # licon size
    "licon.2":    0.17,    # licon spacing
    "licon.5c":   0.06,    # diff enclosure of licon, one direction (Magic's name)
    "licon.7":    0.12,    # tap enclosure of licon, two opposite sides
    "licon.8":    0.05,    # poly enclosure of licon
    "licon.8a":   0.08,    # poly enclosure of licon, two opposite sides
    "licon.9":    0.11,    # poly licon to psdm
    "licon.11":   0.055,   # diff licon to gate
    "licon.13":   0.09,    # diff or tap licon to npc
    "licon.14":   0.19,    # poly licon to diff or tap
    "licon.15":   0.10,    # npc enclosure of poly licon
    "li.3":       0.17,    # li spacing
    "li.5":       0.08,    # li enclosure of licon, two opposite sides
    "ct.1":       0.17,    # mcon size
    "ct.2":       0.19,    # mcon spacing
    "m1.2":       0.14,    # met1 spacing
    "m1.4":       0.03,    # met1 enclosure of mcon
    "m1.5":       0.06,    # met1 enclosure of mcon, two opposite sides
    "via.1a":     0.15,    # via size
    "via.2":      0.17,    # via spacing
    "via.4a":     0.055,   # met1 enclosure of via
    "via1.5a":    0.085,   # met1 enclosure of via, two opposite sides
    "m2.2":       0.14,    # met2 spacing
    "m2.4":       0.055,   # met2 enclosure of via
    "m2.5":       0.085,   # met2 enclosure of via, two opposite sides
    "via2.1a":    0.20,    # via2 size
    "via2.2":     0.20,    # via2 spacing
    "via2.4":     0.04,    # met2 enclosure of via2
    "via2.5":     0.085,   # met2 enclosure of via2, two opposite sides
    "m3.1":       0.30,    # met3 width
    "m3.2":       0.30,    # met3 spacing
    "m3.4":       0.065,   # met3 enclosure of via2
    "m3.3ab":     0.40,    # met3 spacing next to met3 over 3 um wide
    "via3.1a":    0.20,    # via3 size
    "via3.2":     0.20,    # via3 spacing
    "via3.4":     0.06,    # met3 enclosure of via3
    "via3.5":     0.09,    # met3 enclosure of via3, two opposite sides
    "m4.1":       0.30,    # met4 width
    "m4.2":       0.30,    # met4 spacing
    "m4.3":       0.065,   # met4 enclosure of via3
    "m4.5ab":     0.40,    # met4 spacing next to met4 over 3 um wide

    # poly resistor
    "poly.3":     0.33,    # poly resistor width
    "p+poly.1a":  0.35,    # res_high_po body width and length (Magic's name)
    "poly.9":     0.48,    # poly resistor to poly, diff or tap
    "licon.1b":   0.19,    # licon width on a poly resistor head
    "licon.1c":   2.00,    # licon length on a poly resistor head
    "licon.2b":   0.35,    # resistor licon spacing, 0.19 um edges
    "licon.2c":   0.51,    # resistor licon spacing, 2.0 um edges
    "rpm.1a":     1.27,    # rpm width
    "rpm.2":      0.84,    # rpm spacing
    "rpm.3":      0.20,    # rpm enclosure of the resistor body
    "rpm.4":      0.11,    # psdm enclosure of the resistor body
    "rpm.5":      0.095,   # npc enclosure of the resistor body
    "rpm.7":      0.20,    # rpm to unrelated poly

    # MIM capacitor
    "capm.1":     1.00,    # capm width
    "capm.2a":    0.84,    # capm spacing
    "capm.2b":    1.20,    # spacing of separate bottom plates
    "capm.2b_a":  1.20,    # met3 bottom plate to other met3
    "capm.11m":   1.34,    # capm to unrelated met3, Magic's capm.11
    "capm.3":     0.14,    # met3 enclosure of capm
    "capm.4":     0.14,    # capm enclosure of via3
    "capm.5":     0.14,    # capm to a via3 off the cap
    "capm.8":     0.14,    # capm to via and via2
}

# ------------------------------------------------------------------------------
#  Devices
# ------------------------------------------------------------------------------

MOS = {
    "nfet_01v8": {"model": "sky130_fd_pr__nfet_01v8", "diff_implant": "nsdm",
                  "tap_implant": "psdm", "well": None},
    "pfet_01v8": {"model": "sky130_fd_pr__pfet_01v8", "diff_implant": "psdm",
                  "tap_implant": "nsdm", "well": "nwell"},
}


def rule(name):
    return RULES[name]


def check_kit(kit=None):
    """Refuse any process kit but sky130A, named here or in $PDK."""
    kit = kit or os.environ.get("PDK", KIT)
    if kit != KIT:
        raise ValueError(f"kit {kit!r} is not supported; the only kit is {KIT}")
    return kit


# ------------------------------------------------------------------------------
#  Grid
# ------------------------------------------------------------------------------

def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def snap_up(value):
    return math.ceil(value / GRID - 1e-6) * GRID


def snap_down(value):
    return math.floor(value / GRID + 1e-6) * GRID


def snap(value):
    return round(value / GRID) * GRID


def require_grid(name, value):
    if not on_grid(value):
        raise ValueError(f"{name} = {value} um is off the {GRID * 1000:.0f} nm grid")
