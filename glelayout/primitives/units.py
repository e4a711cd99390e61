# ==============================================================================
#  units.py    Unit values and pitches of res_high_po and cap_mim_m3_1
# ==============================================================================

from . import tech
from .tech import rule

# ------------------------------------------------------------------------------
#  Kit model values
# ------------------------------------------------------------------------------

# The numbers below are taken from the kit's combined model library,
# $PDK_ROOT/sky130A/libs.tech/combined/continuous, and are not parsed at run
# time. tests/test_units.py reads the same files and fails when they differ.
#
#   parameters_res_{nom,high,low}.spice   sw_sky130_fd_pr__res_high_po_rs
#                                         sw_poly_head_res
#   parameters_fet_{tt,ss,ff,sf,fs}.spice sw_polycd
#   parameters_cap_{nom,high,low}.spice   sw_cap_mim_ca, sw_cap_mim_dw
#   models_resistors.spice                subckt sky130_fd_pr__res_high_po
#   models_capacitors.spice               subckt sky130_fd_pr__cap_mim_m3_1

RES_SHEET = {"nom": 325.0, "high": 325.0 + 45.0, "low": 325.0 - 48.0}      # ohm/sq
HEAD_FACTOR = {"nom": 1.0, "high": 1.0 + 0.125, "low": 1.0 - 0.125}
POLY_CD = {"tt": 0.0, "ss": 5.5e-9, "ff": -5.5e-9, "sf": 0.0, "fs": 0.0}  # m
MIM_AREA = {"nom": 2.0e-15, "high": 2.0e-15 + 2.3e-16, "low": 2.0e-15 - 2.2e-16}  # F/um2
MIM_GROW = {"nom": 0.150, "high": 0.150 + 0.095, "low": 0.150 - 0.095}    # um

HEAD_SHEET = 345.8312       # rhead_ps, ohm
HEAD_WIDTH = 0.1558         # added to weff in the head resistor
LENGTH_GROW = 0.247         # leff = l + 0.247
BODY_TC1 = 0.514e-3         # tc1sky130_fd_pr__res_generic_pobody
BODY_TC2 = 0.122e-5         # tc2sky130_fd_pr__res_generic_pobody
BODY_TNOM = 30.0

# The kit pairs its passive corners with the transistor corners as the
# project's corner table does (limits file, section Corners).
CORNERS = {
    "tt": "nom",
    "ss": "high",
    "ff": "low",
    "sf": "nom",
    "fs": "nom",
}

WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)

# Magic extracts the body as the POLYRES marker less licon.8a at each end and
# holds it to its P+ poly.1a width, so that sets the shortest unit.
MIN_LENGTH = tech.snap(rule("p+poly.1a") + 2 * rule("licon.8a"))


# ------------------------------------------------------------------------------
#  Parameters
# ------------------------------------------------------------------------------

def check_corner(corner):
    if corner not in CORNERS:
        raise ValueError(f"corner {corner!r} is unknown; use one of {', '.join(CORNERS)}")
    return CORNERS[corner]


def check_resistor(width, length):
    if not any(abs(width - w) < 1e-9 for w in WIDTHS):
        raise ValueError(f"resistor width {width} um is not one of the kit's widths "
                         f"{', '.join(str(w) for w in WIDTHS)} um")
    if length < MIN_LENGTH - 1e-9:
        raise ValueError(f"resistor length {length} um is below {MIN_LENGTH} um")
    tech.require_grid("resistor length", length)


def check_mim(width, height):
    for name, value in (("MIM unit width", width), ("MIM unit height", height)):
        if value < rule("capm.1") - 1e-9:
            raise ValueError(f"{name} {value} um is below {rule('capm.1')} um (rule capm.1)")
        tech.require_grid(name, value)


def model_name(width):
    """Name Magic gives a res_high_po of this width, e.g. ..._0p69."""
    return "sky130_fd_pr__res_high_po_" + f"{width:.2f}".replace(".", "p")


# ------------------------------------------------------------------------------
#  Values
# ------------------------------------------------------------------------------

def res_high_po_ohms(width, length, corner="tt", temp=27.0):
    """One unit of drawn body length `length` (the POLYRES marker, which is
    the l Magic extracts): body plus the head resistor of the kit's model."""
    check_resistor(width, length)
    passive = check_corner(corner)
    cd = POLY_CD[corner]

    # weff adds 2 sw_polycd in metres to a width in um, as the kit does
    body_dw = -0.001 + cd * 2e6
    weff = width + body_dw - 0.0672 * max(0.69 - width, 0.0) + 2 * cd
    leff = length + LENGTH_GROW

    dt = temp - BODY_TNOM
    body = RES_SHEET[passive] * leff / weff * (1 + BODY_TC1 * dt + BODY_TC2 * dt * dt)
    head = HEAD_SHEET * HEAD_FACTOR[passive] / (weff + HEAD_WIDTH)
    return body + head


def mim_farads(width, height, corner="tt"):
    """One unit with a capm rectangle of width x height um."""
    check_mim(width, height)
    passive = check_corner(corner)
    grow = MIM_GROW[passive]
    return MIM_AREA[passive] * (width + grow) * (height + grow)


# ------------------------------------------------------------------------------
#  Pitches
# ------------------------------------------------------------------------------

# poly past the POLYRES marker at each end: the 2.0 um head licon and its
# licon.8a poly enclosure
HEAD_LENGTH = tech.snap(rule("licon.1c") + rule("licon.8a"))


def resistor_unit_pitch(width, length):
    """(x, y) in um: units stand side by side at x, and y is a unit's poly
    length, heads included. An array is one row of these."""
    check_resistor(width, length)
    return tech.snap(width + rule("poly.9")), tech.snap(length + 2 * HEAD_LENGTH)


def mim_unit_pitch(width, height):
    """(x, y) in um: units of one row share a bottom plate, so x keeps capm.2a;
    every row has its own plate, so y keeps capm.2b and the met3 enclosure."""
    check_mim(width, height)
    x = width + rule("capm.2a")
    y = height + rule("capm.2b") + 2 * rule("capm.3")
    return tech.snap(x), tech.snap(y)
