# ==============================================================================
#  loops.py    Hand-built return ratios for the probe tests
# ==============================================================================

import cmath
import math

PER_DECADE = 100


def sweep(low=1.0, high=10e9, per_decade=PER_DECADE):
    """The loop benches' sweep: 100 points a decade from 1 Hz to 10 GHz."""
    decades = round(math.log10(high / low))
    return [low * 10 ** (k / per_decade) for k in range(decades * per_decade + 1)]


def poles(gain, *poles_hz, hz=None):
    """gain / product of (1 + j f/p) over the poles."""
    hz = hz or sweep()
    ratios = []
    for f in hz:
        t = complex(gain)
        for pole in poles_hz:
            t /= 1 + 1j * f / pole
        ratios.append(t)
    return hz, ratios


def linear(corners, x):
    """Piecewise-linear value through (x, y) corners."""
    for (x0, y0), (x1, y1) in zip(corners, corners[1:]):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise ValueError(f"{x} lies outside the corners")


def drawn(gain_corners, phase_corners, hz=None):
    """Return ratios whose gain (dB) and phase (deg) are piecewise linear in
    log10 f between (log10 f, value) corners. The probe interpolates in log f
    too, so a crossing inside one piece is found exactly."""
    hz = hz or sweep()
    ratios = []
    for f in hz:
        decade = math.log10(f)
        gain = 10 ** (linear(gain_corners, decade) / 20)
        ratios.append(cmath.rect(gain, math.radians(linear(phase_corners, decade))))
    return hz, ratios


def wrdata(path, hz, tv, ti):
    """A loop bench's AC data as ngspice's wrdata writes it with wr_singlescale
    and wr_vecnames."""
    with open(path, "w") as handle:
        handle.write(" frequency       tv              tv              ti              ti\n")
        for f, v, i in zip(hz, tv, ti):
            handle.write(f" {f:.8e} {v.real:.8e} {v.imag:.8e} {i.real:.8e} {i.imag:.8e}\n")


def as_probed(ratios):
    """tv and ti that combine to each T: a driver and a load of equal
    impedance give tv = ti = 2T + 1."""
    both = [2 * t + 1 for t in ratios]
    return both, list(both)
