# ==============================================================================
#  probe.py    Return ratio, crossings and margins of a probed loop
# ==============================================================================

import argparse
import cmath
import math
import os
import sys
from dataclasses import dataclass

from . import post

FIGURES = ("dc_gain_db", "ugf_mhz", "pm_deg", "gm_db")
DATA = "loop.dat"
HEADER = ["frequency", "tv", "tv", "ti", "ti"]

# the sweep that every loop bench runs
SWEEP_LOW_HZ = 1.0
SWEEP_HIGH_HZ = 10e9


class ProbeError(ValueError):
    pass


@dataclass
class Loop:
    dc_gain_db: float
    ugf_mhz: float
    pm_deg: float
    gm_db: float


# ------------------------------------------------------------------------------
#  Middlebrook combination
# ------------------------------------------------------------------------------

def combine(tv, ti):
    """Return ratio from the voltage-injection ratio tv = -v_y/v_x and the
    current-injection ratio ti = -i_y/i_x, so that 1/(1 + T) = 1/(1 + tv)
    + 1/(1 + ti). Negative feedback has T > 0 at DC."""
    denominator = tv + ti + 2
    if denominator == 0:
        raise ProbeError(f"tv = {tv} and ti = {ti} give no return ratio (tv + ti + 2 = 0)")
    return (tv * ti - 1) / denominator


# ------------------------------------------------------------------------------
#  Crossings
# ------------------------------------------------------------------------------

def unwrap(angles):
    """Phase in degrees, continuous from the first point, which lies in
    (-180, 180]."""
    out = [angles[0]]
    for angle in angles[1:]:
        step = angle - out[-1]
        out.append(out[-1] + step - 360 * round(step / 360))
    return out


def crossings(hz, values, level):
    """(frequency, fraction, index, downward) where values pass level, linear
    in log frequency between points. A point exactly on the level counts as
    below it."""
    found = []
    for k in range(len(hz) - 1):
        above, next_above = values[k] > level, values[k + 1] > level
        if above == next_above:
            continue
        share = (values[k] - level) / (values[k] - values[k + 1])
        log_hz = math.log10(hz[k]) + share * (math.log10(hz[k + 1]) - math.log10(hz[k]))
        found.append((10 ** log_hz, share, k, above))
    return found


def at(values, crossing):
    _, share, k, _ = crossing
    return values[k] + share * (values[k + 1] - values[k])


# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------

def check(hz, ratios):
    if len(hz) < 2 or len(hz) != len(ratios):
        raise ProbeError(f"{len(hz)} frequencies and {len(ratios)} ratios, at least two of each needed")
    for f, t in zip(hz, ratios):
        if not (math.isfinite(f) and f > 0):
            raise ProbeError(f"frequency {f} is not a positive number")
        if not (cmath.isfinite(t) and t != 0):
            raise ProbeError(f"return ratio {t} at {f:g} Hz is zero or not a number")
    for low, high in zip(hz, hz[1:]):
        if high <= low:
            raise ProbeError(f"frequency {high:g} Hz follows {low:g} Hz")


def judge(hz, ratios):
    """DC gain, UGF, phase margin and gain margin of return ratios T at
    rising frequencies, T > 0 at DC for negative feedback.

    The gain crossing judged is the last 0 dB crossing of the sweep, which
    must be downward; a loop with none, or whose gain ends the sweep above
    0 dB, has a UGF of 0 and a margin of -180 deg. The margin is 180 deg plus
    the unwrapped phase there. A loop with Re(T) < 0 at the lowest frequency
    is positive feedback and has a margin of -180 deg.

    The gain margin is the gain below 0 dB at the -180 deg phase crossing
    nearest the judged gain crossing: the first above it for a margin of 0 or
    more, the last below it for a negative one, the first of the sweep with
    no UGF, and the lowest frequency for positive feedback. With no such
    phase crossing it is the gain below 0 dB at the top of the sweep."""
    hz, ratios = list(hz), list(ratios)
    check(hz, ratios)
    gain_db = [20 * math.log10(abs(t)) for t in ratios]
    phase = unwrap([math.degrees(cmath.phase(t)) for t in ratios])
    dc_gain_db = gain_db[0]
    positive = ratios[0].real < 0

    # unity gain
    gain_crossings = crossings(hz, gain_db, 0.0)
    judged = gain_crossings[-1] if gain_crossings and gain_crossings[-1][3] else None
    ugf_hz = judged[0] if judged else 0.0
    if positive or judged is None:
        pm_deg = -180.0
    else:
        pm_deg = 180.0 + at(phase, judged)

    # gain margin
    phase_crossings = [] if positive else crossings(hz, phase, -180.0)
    if positive:
        gm_db = -dc_gain_db
    else:
        if judged is None:
            chosen = phase_crossings[:1]
        elif pm_deg >= 0:
            chosen = [c for c in phase_crossings if c[0] >= ugf_hz][:1]
        else:
            chosen = [c for c in phase_crossings if c[0] < ugf_hz][-1:]
        gm_db = -at(gain_db, chosen[0]) if chosen else -gain_db[-1]

    return Loop(dc_gain_db, ugf_hz / 1e6, pm_deg, gm_db)


# ------------------------------------------------------------------------------
#  Bench data
# ------------------------------------------------------------------------------

def read(path):
    """Frequencies and the tv and ti ratios that a loop bench wrote with
    wrdata (wr_singlescale, wr_vecnames)."""
    if not os.path.isfile(path):
        raise ProbeError(f"{path}: no AC data")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != HEADER:
        raise ProbeError(f"{path}: the first line is not the header {' '.join(HEADER)}")
    hz, tv, ti = [], [], []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ProbeError(f"{path}, line {number}: not a number in {' '.join(fields)}")
        if len(values) != len(HEADER):
            raise ProbeError(f"{path}, line {number}: {len(values)} columns, {len(HEADER)} expected")
        hz.append(values[0])
        tv.append(complex(values[1], values[2]))
        ti.append(complex(values[3], values[4]))
    if not hz:
        raise ProbeError(f"{path}: no AC points")
    if hz[0] > SWEEP_LOW_HZ * (1 + 1e-9) or hz[-1] < SWEEP_HIGH_HZ * (1 - 1e-9):
        raise ProbeError(f"{path}: the sweep runs from {hz[0]:g} to {hz[-1]:g} Hz, "
                         f"not from {SWEEP_LOW_HZ:g} to {SWEEP_HIGH_HZ:g} Hz")
    return hz, tv, ti


def measure(path):
    hz, tv, ti = read(path)
    return judge(hz, [combine(v, i) for v, i in zip(tv, ti)])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m glelayout.measure.probe",
                                     description="loop figures from a loop bench's AC data")
    parser.add_argument("data", nargs="?", help=f"default: $SIGNOFF_DIR/{DATA}")
    args = parser.parse_args(argv)
    return post.run("glelayout.measure.probe", args.data,
                    lambda data: {name: getattr(measure(data), name) for name in FIGURES},
                    ProbeError, DATA)


if __name__ == "__main__":
    sys.exit(main())
