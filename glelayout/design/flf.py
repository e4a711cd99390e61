# ==============================================================================
#  flf.py    FLF loop filter, its scaling and the first-stage record
# ==============================================================================

import argparse
import math
import numbers
import os
import sys
from collections import namedtuple

import numpy as np
from scipy import optimize, signal

from ..primitives import tech, units
from .records import number, table, toml_value

# ------------------------------------------------------------------------------
#  System parameters
# ------------------------------------------------------------------------------

ORDER = 3
RIPPLE_DB = 2.0
STOPBAND_DB = 61.0
BAND_HZ = 500e3
SHIFT = 8e6                  # rad/s, zeros moved left
SAMPLE_HZ = 32e6

THESIS_GAINS = (20.0, 20.0, 4.0)
OUTPUT_GAIN = 200.0
SETS = ("equal_peak", "thesis")

FULL_SCALE = 0.6             # V peak, differential
TEMPERATURE = 300.15         # K
BOLTZMANN = 1.380649e-23
LOAD_C = 1e-12               # F, from each output to ground

Filter = namedtuple("Filter", "num den zeros poles")
Flf = namedtuple("Flf", "k f2 f3 b1 b2 b3")
Scaled = namedtuple("Scaled", "k1 k2 k3 gain f2 f3 b1 b2 b3")
Peak = namedtuple("Peak", "value hz")


# ------------------------------------------------------------------------------
#  Checks on parameters
# ------------------------------------------------------------------------------

def finite(name, value, unit=""):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} {value!r}{unit} is not a finite number")


def above(name, value, limit, unit="", what=None):
    finite(name, value, unit)
    if value <= limit:
        raise ValueError(f"{name} {value:g}{unit} is not above {what or f'{limit:g}{unit}'}")


def check_filter(order, ripple_db, stopband_db, band_hz, shift):
    if isinstance(order, bool) or not isinstance(order, numbers.Integral):
        raise ValueError(f"filter order {order!r} is not an integer")
    if order < 1:
        raise ValueError(f"filter order {order} is below the limit of 1")
    above("pass-band ripple", ripple_db, 0.0, " dB")
    above("stop-band attenuation", stopband_db, ripple_db, " dB",
          f"the pass-band ripple of {ripple_db:g} dB")
    above("band edge", band_hz, 0.0, " Hz")
    above("zero shift", shift, 0.0, " rad/s")


def check_gains(gains, output_gain):
    if len(gains) != 3:
        raise ValueError(f"{len(gains)} stage gains given; the filter has 3 stages")
    for index, value in enumerate(gains, 1):
        above(f"stage gain K{index}", value, 0.0)
    above("output gain", output_gain, 0.0)


# ------------------------------------------------------------------------------
#  Transfer function
# ------------------------------------------------------------------------------

def loop_filter(order=ORDER, ripple_db=RIPPLE_DB, stopband_db=STOPBAND_DB,
                band_hz=BAND_HZ, shift=SHIFT):
    """Elliptic low-pass, zeros moved left by `shift`, unit gain at DC."""
    check_filter(order, ripple_db, stopband_db, band_hz, shift)
    zeros, poles, _ = signal.ellip(order, ripple_db, stopband_db, 2 * math.pi * band_hz,
                                   analog=True, output="zpk")
    zeros = zeros - shift
    num = np.atleast_1d(np.poly(zeros)).real
    den = np.poly(poles).real
    num = num * den[-1] / num[-1]
    return Filter(num, den, sort_roots(zeros), sort_roots(poles))


def sort_roots(roots):
    return np.array(sorted(roots, key=lambda r: (round(r.real, 3), -r.imag)))


# ------------------------------------------------------------------------------
#  FLF form
# ------------------------------------------------------------------------------

def flf_coefficients(filt):
    """Match the filter to the FLF form of three equal lossy integrators k/(s + k).

    Denominator s^3 + 3k s^2 + (3 + F2) k^2 s + (1 + F2 + F3) k^3, numerator
    B1 k s^2 + (2 B1 + B2) k^2 s + (B1 + B2 + B3) k^3.
    """
    den = np.asarray(filt.den, dtype=float)
    num = np.asarray(filt.num, dtype=float)
    if len(den) != 4:
        raise ValueError(f"filter order {len(den) - 1} has no FLF form here; the form is of order 3")
    num = np.concatenate([np.zeros(3 - len(num)), num]) / den[0]
    den = den / den[0]
    k = den[1] / 3
    f2 = den[2] / k**2 - 3
    f3 = den[3] / k**3 - 1 - f2
    b1 = num[0] / k
    b2 = num[1] / k**2 - 2 * b1
    b3 = num[2] / k**3 - b1 - b2
    return Flf(*(float(v) for v in (k, f2, f3, b1, b2, b3)))


def scaled(flf, gains=(1.0, 1.0, 1.0), output_gain=1.0):
    """Coefficients once stage one takes the input at gain K1 and stages two and
    three follow at K2 and K3, with the output summer at `output_gain`."""
    gains = tuple(float(g) for g in gains)
    check_gains(gains, output_gain)
    k1, k2, k3 = gains
    return Scaled(k1, k2, k3, float(output_gain),
                  f2=flf.f2 / k2,
                  f3=flf.f3 / (k2 * k3),
                  b1=output_gain * flf.b1 / k1,
                  b2=output_gain * flf.b2 / (k1 * k2),
                  b3=output_gain * flf.b3 / (k1 * k2 * k3))


def state_space(flf, gains=(1.0, 1.0, 1.0), output_gain=1.0):
    """A, b, c, d with states in stage order x1, x2, x3."""
    co = scaled(flf, gains, output_gain)
    k = flf.k
    a = np.array([[-k, -co.f2 * k, -co.f3 * k],
                  [co.k2 * k, -k, 0.0],
                  [0.0, co.k3 * k, -k]])
    b = np.array([[co.k1 * k], [0.0], [0.0]])
    c = np.array([[co.b1, co.b2, co.b3]])
    d = np.array([[0.0]])
    return a, b, c, d


def rebuild(a, b, c, d):
    num, den = signal.ss2tf(a, b, c, d)
    num = np.trim_zeros(num[0], "f")
    return num / den[0], den / den[0]


# ------------------------------------------------------------------------------
#  Scaling
# ------------------------------------------------------------------------------

def responses(flf, hz, gains=(1.0, 1.0, 1.0), output_gain=1.0):
    """Magnitude of each node per volt of input: the stage-one drive
    K1 u - F2' x2 - F3' x3 ("drive"), x1, x2, x3 and the output."""
    co = scaled(flf, gains, output_gain)
    a, b, c, _ = state_space(flf, gains, output_gain)
    hz = np.atleast_1d(np.asarray(hz, dtype=float))
    system = 2j * math.pi * hz[:, None, None] * np.eye(3) - a
    states = np.linalg.solve(system, np.broadcast_to(b, (len(hz), 3, 1)))[:, :, 0].T
    drive = co.k1 - co.f2 * states[1] - co.f3 * states[2]
    return {"drive": abs(drive), "x1": abs(states[0]), "x2": abs(states[1]),
            "x3": abs(states[2]), "out": abs(c[0] @ states)}


def band_peak(magnitude, low_hz, high_hz, points=2001):
    """Largest value of magnitude(f) over [low_hz, high_hz]: a grid, then a
    bounded search between the neighbours of the best grid point."""
    finite("band start", low_hz, " Hz")
    if low_hz < 0:
        raise ValueError(f"band start {low_hz:g} Hz is below 0 Hz")
    above("band end", high_hz, low_hz, " Hz", f"the band start of {low_hz:g} Hz")
    if isinstance(points, bool) or not isinstance(points, int) or points < 3:
        raise ValueError(f"grid of {points!r} points is below the limit of 3")
    grid = np.linspace(low_hz, high_hz, points)
    values = np.asarray(magnitude(grid), dtype=float)
    if values.shape != grid.shape or not np.all(np.isfinite(values)):
        raise ValueError("the response is not a finite number at every grid point")
    best = int(np.argmax(values))
    left, right = grid[max(best - 1, 0)], grid[min(best + 1, points - 1)]
    found = optimize.minimize_scalar(lambda f: -float(magnitude(np.array([f]))[0]),
                                     bounds=(left, right), method="bounded",
                                     options={"xatol": 1e-3})
    if found.success and -found.fun > values[best]:
        return Peak(float(-found.fun), float(found.x))
    return Peak(float(values[best]), float(grid[best]))


def state_peaks(flf, low_hz=0.0, high_hz=BAND_HZ, gains=(1.0, 1.0, 1.0), output_gain=1.0):
    names = ("drive", "x1", "x2", "x3", "out")
    return {name: band_peak(lambda f, n=name: responses(flf, f, gains, output_gain)[n],
                            low_hz, high_hz)
            for name in names}


def equal_peak_gains(flf, low_hz=0.0, high_hz=BAND_HZ):
    """K1 = V0/V1, K2 = V1/V2, K3 = V2/V3 from the unscaled peaks, so that every
    state peaks where the stage-one drive does."""
    peaks = state_peaks(flf, low_hz, high_hz)
    return (peaks["drive"].value / peaks["x1"].value,
            peaks["x1"].value / peaks["x2"].value,
            peaks["x2"].value / peaks["x3"].value)


def coefficient_set(name, flf, low_hz=0.0, high_hz=BAND_HZ):
    if name == "thesis":
        return THESIS_GAINS
    if name == "equal_peak":
        return equal_peak_gains(flf, low_hz, high_hz)
    raise ValueError(f"coefficient set {name!r} is unknown; use one of {list(SETS)}")


# ------------------------------------------------------------------------------
#  First stage: units
# ------------------------------------------------------------------------------

UNIT_WIDTH = 0.69            # um
UNIT_OHMS = 4000.0           # nominal value of one resistor unit
C_PER_SIDE = 8.1e-12         # F, sets R = 1/(k C)
MIM_PER_SIDE = 50            # units of one integrating capacitor
TEE_DIVIDE = 10
TEE_TOLERANCE = 0.005        # on the tee's effective F3'
TEE_LARGEST = 4              # units in the tee's bottom resistor, at most
COEFFICIENT_TOLERANCE = 0.01
OTA_AREA = 6000.0            # um2
OVERHEAD = 0.20              # of the summed block areas, for rings and routing
TEMPERATURES = (-40.0, 27.0, 125.0)

C_REASON = ("The plan's 8 pF a side, trimmed so that R is 40 units of 4 kohm, "
            "R/K1 is two units and R C = 1/k. The 80 dB stretch row needs about "
            "88 pF a side and is out of reach at any C that fits the area row. "
            "At 5.4 pF (R/K1 three units) the stage would fit the area row with "
            "the MIM array over the resistors, for 1.8 dB less dynamic range. "
            "The plan's value is kept until that trade is decided.")

AREA_METHOD = ("OTA budget plus both arrays at their unit pitches, resistor rows "
               "near square with one dummy unit at each row end, MIM grid of "
               "both capacitors inside one ring of dummy units, all times "
               "1 + overhead for guard rings and routing. The overhead is an "
               "allowance, not taken from a layout.")

NOISE_SCOPE = ("Resistor noise only, with every source driving the summing node "
               "ideal. The OTA's own noise is not included.")

# Wiring that the extracted stage may carry on each side, the instances' own
# included: a summing node to ground as a share of C, which lowers the
# feedback factor by about as much, and to x1 of its side, which adds to C
# and so to R C; x1 to ground as a share of the load at which the OTA's rows
# are specified.
SUMMING_TO_GROUND = 0.02
SUMMING_TO_PARTNER = 0.005
SUMMING_TO_OUTPUT = 0.03
SUMMING_BALANCE = 0.0025
X1_TO_GROUND = 0.5
X1_TO_PARTNER = 0.1
X1_BALANCE = 0.05
PARASITIC_REASON = ("A summing node's wiring to ground lowers the feedback factor by its "
                    "share of C, 2 % at most. Its wiring to x1 of its side adds to C, so "
                    "R C may move by 3 %, well inside the spread of R C over the corners. "
                    "x1 may carry half the 1 pF load at which the OTA's rows hold. The two "
                    "sides agree within a tenth of the allowance to ground, and within "
                    "0.25 % of C between each summing node and its x1, so both sides keep "
                    "one time constant.")

LABELS = {"k1": "K1", "f2": "F2'", "f3": "F3'"}

Tee = namedtuple("Tee", "top bottom series thevenin error")


def grid_solve(function, target, low):
    """Grid value x >= low at which the increasing function(x) lies nearest
    `target`."""
    lo = round(low / tech.GRID)
    if function(lo * tech.GRID) >= target:
        return round(lo * tech.GRID, 3)
    hi = lo + 1
    while function(hi * tech.GRID) < target:
        hi *= 2
        if hi * tech.GRID > 1e4:
            raise ValueError(f"no size up to 10 mm reaches {target:.4g}")
    while hi - lo > 1:
        middle = (lo + hi) // 2
        if function(middle * tech.GRID) < target:
            lo = middle
        else:
            hi = middle
    below, over = function(lo * tech.GRID), function(hi * tech.GRID)
    return round((lo if target - below <= over - target else hi) * tech.GRID, 3)


def unit_length(ohms=UNIT_OHMS, width=UNIT_WIDTH):
    shortest = units.res_high_po_ohms(width, units.MIN_LENGTH)
    finite("resistor unit value", ohms, " ohm")
    if ohms < shortest:
        raise ValueError(f"resistor unit value {ohms:g} ohm is below the {shortest:.0f} ohm "
                         f"of the shortest unit ({units.MIN_LENGTH} um)")
    return grid_solve(lambda length: units.res_high_po_ohms(width, length), ohms,
                      units.MIN_LENGTH)


def mim_side(farads):
    side = tech.rule("capm.1")
    smallest = units.mim_farads(side, side)
    finite("MIM unit value", farads, " F")
    if farads < smallest:
        raise ValueError(f"MIM unit value {farads:.4g} F is below the {smallest:.4g} F "
                         f"of the smallest unit (rule capm.1)")
    return grid_solve(lambda x: units.mim_farads(x, x), farads, side)


def unit_count(name, ohms, unit_ohms, c_farads):
    if ohms < unit_ohms:
        raise ValueError(f"resistor {name} of {ohms:.4g} ohm at C = {c_farads * 1e12:.4g} pF "
                         f"is below one unit of {unit_ohms:.4g} ohm")
    return round(ohms / unit_ohms)


def tee(total, unit_ohms, c_farads, divide=TEE_DIVIDE):
    """Divider of (divide - 1) n units over n units to vcm, then a series
    resistor into the summing node. The node takes x3 / divide / (Rth + Rs),
    so Rs = total - Rth. The smallest n whose rounding stays within
    TEE_TOLERANCE is taken, else the closest."""
    tried = []
    for bottom in range(1, TEE_LARGEST + 1):
        top = (divide - 1) * bottom
        thevenin = top * bottom / (top + bottom) * unit_ohms
        series = unit_count("R/(10 F3') less the tee's Thevenin resistance",
                            total - thevenin, unit_ohms, c_farads)
        error = total / (thevenin + series * unit_ohms) - 1
        tried.append(Tee(top, bottom, series, thevenin, error))
        if abs(error) <= TEE_TOLERANCE:
            return tried[-1]
    return min(tried, key=lambda t: abs(t.error))


def extremes(values):
    """Keys of the least and the greatest value."""
    if not values:
        raise ValueError("no values to compare")
    for key, value in values.items():
        finite(f"value of {key}", value)
    least = min(values, key=lambda key: values[key])
    greatest = max(values, key=lambda key: values[key])
    return least, greatest


def resistor_array(count, pitch):
    """Rows near square, one dummy unit at each end of every row."""
    px, py = pitch
    rows = max(1, round(math.sqrt(count * px / py)))
    per_row = math.ceil(count / rows)
    return rows, per_row, rows * (per_row + 2) * px * py


def mim_array(per_side, pitch):
    """Both capacitors in one grid inside a ring of dummy units."""
    px, py = pitch
    total = 2 * per_side
    rows = max(r for r in range(1, math.isqrt(total) + 1) if total % r == 0)
    columns = total // rows
    return rows, columns, (rows + 2) * (columns + 2) * px * py


def whole_unit_c(input_units, coefficients="thesis", unit_ohms=UNIT_OHMS):
    """C per side at which R/K1 is `input_units` resistor units."""
    flf = flf_coefficients(loop_filter())
    k1 = coefficient_set(coefficients, flf)[0]
    ru = units.res_high_po_ohms(UNIT_WIDTH, unit_length(unit_ohms))
    return 1 / (flf.k * k1 * input_units * ru)


# ------------------------------------------------------------------------------
#  First stage: values
# ------------------------------------------------------------------------------

def stage1(c_farads=C_PER_SIDE, coefficients="thesis", unit_ohms=UNIT_OHMS,
           mim_per_side=MIM_PER_SIDE):
    """R, C, units, feedback factor, noise and area of the summing integrator."""
    above("integrating capacitor", c_farads, 0.0, " F")
    if isinstance(mim_per_side, bool) or not isinstance(mim_per_side, int) or mim_per_side < 1:
        raise ValueError(f"MIM unit count {mim_per_side!r} is below the limit of 1")
    filt = loop_filter()
    flf = flf_coefficients(filt)
    co = scaled(flf, coefficient_set(coefficients, flf), OUTPUT_GAIN)

    # resistor unit, then every resistor in whole units
    length = unit_length(unit_ohms)
    ru = units.res_high_po_ohms(UNIT_WIDTH, length)
    r = 1 / (flf.k * c_farads)
    for name, ohms in (("R", r), ("R/K1", r / co.k1), ("R/F2'", r / co.f2)):
        unit_count(name, ohms, ru, c_farads)

    # The others follow the drawn R, so that rounding R moves only k.
    r_fb = unit_count("R", r, ru, c_farads) * ru
    targets = {"feedback": r, "input": r_fb / co.k1, "x2": r_fb / co.f2}
    counts = {name: unit_count(name, ohms, ru, c_farads) for name, ohms in targets.items()}
    t = tee(r_fb / (TEE_DIVIDE * co.f3), ru, c_farads)
    counts.update(tee_top=t.top, tee_bottom=t.bottom, tee_series=t.series)
    targets.update(tee_top=t.top * ru, tee_bottom=t.bottom * ru,
                   tee_series=r_fb / (TEE_DIVIDE * co.f3) - t.thevenin)
    drawn = {name: n * ru for name, n in counts.items()}

    # capacitor trimmed to the drawn R
    side = mim_side(1 / (flf.k * r_fb) / mim_per_side)
    c = mim_per_side * units.mim_farads(side, side)

    # coefficients as drawn
    r_tee = t.thevenin + drawn["tee_series"]
    effective = {"k1": r_fb / drawn["input"], "f2": r_fb / drawn["x2"],
                 "f3": r_fb / (TEE_DIVIDE * r_tee)}
    wanted = {"k1": co.k1, "f2": co.f2, "f3": co.f3}
    for name, value in effective.items():
        error = value / wanted[name] - 1
        if abs(error) > COEFFICIENT_TOLERANCE:
            raise ValueError(f"C = {c_farads * 1e12:.4g} pF draws {LABELS[name]} as {value:.5g} "
                             f"against {wanted[name]:.5g} ({100 * error:+.2f} %), beyond the "
                             f"{100 * COEFFICIENT_TOLERANCE:g} % limit; choose C so that R/K1 "
                             f"is a whole number of {ru:.0f} ohm units")

    # feedback factor at the band edge
    w = 2 * math.pi * BAND_HZ
    y_feedback = 1 / r_fb + 1j * w * c
    y_other = 1 / drawn["input"] + 1 / drawn["x2"] + 1 / r_tee
    beta = abs(y_feedback / (y_feedback + y_other))

    # resistor noise at the output, both sides
    kt = BOLTZMANN * TEMPERATURE
    weight = 1 + effective["k1"] + effective["f2"] + TEE_DIVIDE * effective["f3"]
    side_total = weight * kt / c
    in_band = 2 / math.pi * math.atan(w * r_fb * c)
    vn = math.sqrt(2 * in_band * side_total)
    dr = 20 * math.log10(FULL_SCALE / math.sqrt(2) / vn)

    # R C over the 15 corner points, as a multiple of 1/k
    spread = {}
    for corner in units.CORNERS:
        for temp in TEMPERATURES:
            rc = (counts["feedback"] * units.res_high_po_ohms(UNIT_WIDTH, length, corner, temp)
                  * mim_per_side * units.mim_farads(side, side, corner))
            spread[f"{corner} {temp:g} C"] = rc * flf.k
    least, greatest = extremes(spread)

    # area
    res_pitch = units.resistor_unit_pitch(UNIT_WIDTH, length)
    mim_pitch = units.mim_unit_pitch(side, side)
    res_count = 2 * sum(counts.values())
    res_rows, res_per_row, res_area = resistor_array(res_count, res_pitch)
    mim_rows, mim_columns, mim_area = mim_array(mim_per_side, mim_pitch)

    roles = {"feedback": "x1 to the summing node, across C",
             "input": "filter input to the summing node, R/K1",
             "x2": "state x2 to the summing node, R/F2'",
             "tee_top": "state x3 to the tee node",
             "tee_bottom": "tee node to vcm",
             "tee_series": "tee node to the summing node, R/(10 F3') less the tee's Thevenin resistance"}
    resistors = {name: {"role": roles[name], "units": counts[name],
                        "target_ohm": targets[name], "drawn_ohm": drawn[name],
                        "error_pct": percent(drawn[name] / targets[name] - 1)}
                 for name in roles}

    return {
        "filter": {"order": ORDER, "ripple_db": RIPPLE_DB, "stopband_db": STOPBAND_DB,
                   "band_hz": BAND_HZ, "shift_rad_s": SHIFT,
                   "num": [float(v) for v in filt.num], "den": [float(v) for v in filt.den]},
        "flf": {"k_rad_s": flf.k, "f2": flf.f2, "f3": flf.f3,
                "b1": flf.b1, "b2": flf.b2, "b3": flf.b3},
        "scaling": {"set": coefficients, "k1": co.k1, "k2": co.k2, "k3": co.k3,
                    "output_gain": co.gain, "f2": co.f2, "f3": co.f3,
                    "b1": co.b1, "b2": co.b2, "b3": co.b3},
        "stage": {"c_f": c, "c_target_f": c_farads, "r_ohm": r_fb, "r_ideal_ohm": r,
                  "time_constant_s": r_fb * c,
                  "time_constant_error_pct": percent(r_fb * c * flf.k - 1),
                  "c_reason": C_REASON},
        "drawn": {**effective,
                  **{f"{name}_error_pct": percent(effective[name] / wanted[name] - 1)
                     for name in effective}},
        "resistor_unit": {"device": units.model_name(UNIT_WIDTH), "width_um": UNIT_WIDTH,
                          "length_um": length, "ohm": ru,
                          "pitch_x_um": res_pitch[0], "pitch_y_um": res_pitch[1]},
        "resistors": resistors,
        "tee": {"divide": TEE_DIVIDE, "thevenin_ohm": t.thevenin, "series_ohm": drawn["tee_series"],
                "transconductance_s": 1 / (TEE_DIVIDE * r_tee), "wanted_s": co.f3 / r_fb,
                "load_on_x3_ohm": drawn["tee_top"] + 1 / (1 / drawn["tee_bottom"] + 1 / drawn["tee_series"])},
        "mim_unit": {"device": "sky130_fd_pr__cap_mim_m3_1", "width_um": side, "height_um": side,
                     "farad": units.mim_farads(side, side), "per_side": mim_per_side,
                     "pitch_x_um": mim_pitch[0], "pitch_y_um": mim_pitch[1]},
        "corners": {"least": least, "least_rc_times_k": spread[least],
                    "greatest": greatest, "greatest_rc_times_k": spread[greatest]},
        "feedback": {"beta_500khz": beta, "r_summing_ohm": 1 / (1 / r_fb + y_other),
                     "c_load_f": LOAD_C,
                     "note": "OTA input capacitance and layout parasitics are not included"},
        "parasitics": {"summing_to_ground_f": SUMMING_TO_GROUND * c,
                       "summing_to_partner_f": SUMMING_TO_PARTNER * c,
                       "summing_to_x1_f": SUMMING_TO_OUTPUT * c,
                       "summing_balance_f": SUMMING_BALANCE * c,
                       "x1_to_ground_f": X1_TO_GROUND * LOAD_C,
                       "x1_to_partner_f": X1_TO_PARTNER * LOAD_C,
                       "x1_balance_f": X1_BALANCE * LOAD_C,
                       "reason": PARASITIC_REASON},
        "noise": {"temperature_k": TEMPERATURE, "weight": weight, "kt_over_c_v2": kt / c,
                  "side_total_v2": side_total, "in_band_fraction": in_band,
                  "vn_uv": vn * 1e6, "full_scale_v": FULL_SCALE, "dr_db": dr,
                  "c_for_80db_f": c * 10 ** ((80 - dr) / 10), "scope": NOISE_SCOPE},
        "area": {"ota_um2": OTA_AREA, "resistor_units": res_count,
                 "resistor_rows": res_rows, "resistor_per_row": res_per_row,
                 "resistor_array_um2": res_area,
                 "mim_rows": mim_rows, "mim_columns": mim_columns,
                 "mim_units_with_dummies": (mim_rows + 2) * (mim_columns + 2),
                 "mim_array_um2": mim_area, "overhead_fraction": OVERHEAD,
                 "area_um2": (OTA_AREA + res_area + mim_area) * (1 + OVERHEAD),
                 "area_stacked_um2": (OTA_AREA + max(res_area, mim_area)) * (1 + OVERHEAD),
                 "method": AREA_METHOD},
    }


def percent(fraction):
    return round(100 * fraction, 4) + 0.0


# ------------------------------------------------------------------------------
#  Record text
# ------------------------------------------------------------------------------

GENERATOR = "# written by python -m glelayout.design.flf; do not edit"


def record_text(record):
    lines = [GENERATOR,
             "# flf_stage1: R, C, units, feedback factor, noise and area. Values are per",
             "# side of the differential stage; noise, dynamic range and area cover both.", ""]
    for section, values in record.items():
        if all(isinstance(v, dict) for v in values.values()):
            for name, inner in values.items():
                lines += table(f"{section}.{name}", inner) + [""]
        else:
            lines += table(section, values) + [""]
    return "\n".join(lines[:-1]) + "\n"


def write_record(out, record):
    text = record_text(record)
    path = os.path.join(out, "flf", "flf_stage1.toml")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    return path


# ------------------------------------------------------------------------------
#  Study
# ------------------------------------------------------------------------------

def study_text():
    filt = loop_filter()
    flf = flf_coefficients(filt)
    lines = ["# python -m glelayout.design.flf --study", ""]

    def row(*cells):
        lines.append("  ".join(f"{c:>12}" if not isinstance(c, float) else f"{c:>12.6g}"
                               for c in cells))

    lines.append("transfer function, highest power of s first")
    lines.append("  num " + " ".join(f"{v:.6g}" for v in filt.num))
    lines.append("  den " + " ".join(f"{v:.6g}" for v in filt.den))
    for name, roots in (("zeros", filt.zeros), ("poles", filt.poles)):
        lines.append(f"  {name} " + ", ".join(f"{z.real:.6g} {z.imag:+.6g}j" for z in roots))
    lines.append("")
    lines.append("FLF coefficients")
    row("k rad/s", "F2", "F3", "B1", "B2", "B3")
    row(*[float(v) for v in flf])
    lines.append("")

    bands = (("0 to 500 kHz", 0.0, BAND_HZ), ("0 to 16 MHz", 0.0, SAMPLE_HZ / 2))
    for label, low, high in bands:
        lines.append(f"peaks of the unscaled nodes per volt of input, {label}")
        row("node", "peak", "at Hz")
        for node, peak in state_peaks(flf, low, high).items():
            row(node, peak.value, peak.hz)
        lines.append("  equal-peak K1 K2 K3 " + " ".join(
            f"{g:.6g}" for g in equal_peak_gains(flf, low, high)))
        lines.append("")

    for name in ("thesis", "equal_peak"):
        gains = coefficient_set(name, flf)
        co = scaled(flf, gains, OUTPUT_GAIN)
        lines.append(f"set {name}, output gain {OUTPUT_GAIN:g}")
        row("K1", "K2", "K3", "F2'", "F3'", "B1'", "B2'", "B3'")
        row(co.k1, co.k2, co.k3, co.f2, co.f3, co.b1, co.b2, co.b3)
        peaks = state_peaks(flf, 0.0, BAND_HZ, gains, OUTPUT_GAIN)
        lines.append("  peaks per volt of input, 0 to 500 kHz: " + ", ".join(
            f"{node} {peak.value:.4g}" for node, peak in peaks.items()))
        lines.append("")

    lines.append("first stage against C (set thesis); R/K1 a whole number of units")
    row("R/K1 units", "C pF", "R kohm", "vn uV", "DR dB", "area um2", "stacked um2")
    for count in (4, 3, 2, 1):
        c = whole_unit_c(count)
        try:
            record = stage1(c)
        except ValueError as error:
            lines.append(f"  {count} units, C = {c * 1e12:.4g} pF: refused ({error})")
            continue
        row(float(count), record["stage"]["c_f"] * 1e12, record["stage"]["r_ohm"] / 1e3,
            record["noise"]["vn_uv"], record["noise"]["dr_db"],
            record["area"]["area_um2"], record["area"]["area_stacked_um2"])
    lines.append("")
    lines.append("first stage record")
    lines.append(record_text(stage1()))
    return "\n".join(lines)


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m glelayout.design.flf")
    parser.add_argument("--out", default="build")
    parser.add_argument("--study", action="store_true", help="print the scaling study")
    parser.add_argument("--set", default="thesis", dest="coefficients")
    parser.add_argument("--c", type=float, default=C_PER_SIDE, help="C per side, F")
    args = parser.parse_args(argv)
    if args.study:
        print(study_text())
        return 0
    record = stage1(args.c, args.coefficients)
    print(write_record(args.out, record))
    return 0


if __name__ == "__main__":
    sys.exit(main())
