# ==============================================================================
#  settle.py    Output common-mode settling after steps on vcm
# ==============================================================================

import argparse
import math
import os
import sys
from dataclasses import dataclass

from . import post

DATA = "cm_step.dat"
HEADER = ["time", "out_cm", "ref"]

STEP_V = 0.1
BAND_V = 0.01 * STEP_V
LEVEL_TOLERANCE_V = 1e-6


class SettleError(ValueError):
    pass


@dataclass
class Step:
    start: int
    end: int
    sense: int


# ------------------------------------------------------------------------------
#  Steps on the reference
# ------------------------------------------------------------------------------

def steps(time, ref):
    """The step up and the step back down that the bench applies to vcm,
    each running from the start of its edge to the start of the next edge
    or the end of the data."""
    base = ref[0]
    top = base + STEP_V
    at_base = [abs(value - base) <= LEVEL_TOLERANCE_V for value in ref]
    at_top = [abs(value - top) <= LEVEL_TOLERANCE_V for value in ref]
    for k, value in enumerate(ref):
        if not (base - LEVEL_TOLERANCE_V <= value <= top + LEVEL_TOLERANCE_V):
            raise SettleError(f"vcm reads {value:.6g} V at {time[k]:.6g} s, outside its "
                              f"{STEP_V * 1000:g} mV step from {base:.6g} V")

    up = next((k for k, value in enumerate(ref) if value > base + STEP_V / 2), None)
    if up is None:
        raise SettleError(f"vcm never steps {STEP_V * 1000:g} mV up")
    down = next((k for k in range(up, len(ref)) if ref[k] < base + STEP_V / 2), None)
    if down is None:
        raise SettleError(f"vcm never steps {STEP_V * 1000:g} mV back down")
    if any(value > base + STEP_V / 2 for value in ref[down:]):
        raise SettleError("vcm steps up more than once")

    # back from each midpoint to the last point on the level before it
    rested_low = [k for k in range(up) if at_base[k]]
    rested_high = [k for k in range(up, down) if at_top[k]]
    if rested_low[-1] == 0:
        raise SettleError("vcm steps up at the start of the data")
    if not rested_high:
        raise SettleError(f"vcm does not rest {STEP_V * 1000:g} mV up before it steps down")
    if not at_base[-1]:
        raise SettleError(f"vcm does not end on its level of {base:.6g} V")
    up_start, down_start = rested_low[-1], rested_high[-1]

    first = Step(up_start, down_start, +1)
    second = Step(down_start, len(time) - 1, -1)
    up_length = time[first.end] - time[first.start]
    down_length = time[second.end] - time[second.start]
    if down_length < up_length * (1 - 1e-6):
        raise SettleError(f"the data end {down_length * 1e9:.4g} ns after the step down, "
                          f"{up_length * 1e9:.4g} ns needed")
    return first, second


# ------------------------------------------------------------------------------
#  Settling and overshoot
# ------------------------------------------------------------------------------

def settle(time, out, step):
    """Settling time in s and overshoot in percent of one step.

    The final value is the output at the end of the step's window. The
    settling time runs from the start of the edge to the last moment the
    output lies more than BAND_V from the final value, interpolated linearly
    between points. An output that moves less than half the step in its
    direction never settles to it and reads the whole window. The overshoot
    is the greatest excursion past the final value, in percent of STEP_V."""
    window = range(step.start, step.end + 1)
    final = out[step.end]
    length = time[step.end] - time[step.start]

    beyond = max(step.sense * (out[k] - final) for k in window)
    overshoot_pct = max(0.0, beyond) / STEP_V * 100

    if step.sense * (final - out[step.start]) < STEP_V / 2:
        return length, overshoot_pct

    k = max(k for k in window if abs(out[k] - final) > BAND_V)
    deviation, next_deviation = out[k] - final, out[k + 1] - final
    level = math.copysign(BAND_V, deviation)
    share = (deviation - level) / (deviation - next_deviation)
    moment = time[k] + share * (time[k + 1] - time[k])
    return moment - time[step.start], overshoot_pct


def figures(time, out, ref):
    """cm_settle_ns and cm_overshoot_pct, the worse of the step up and the
    step down."""
    check(time, out, ref)
    measured = [settle(time, out, step) for step in steps(time, ref)]
    return {"cm_settle_ns": max(seconds for seconds, _ in measured) * 1e9,
            "cm_overshoot_pct": max(pct for _, pct in measured)}


def check(time, out, ref):
    if not (len(time) == len(out) == len(ref)) or len(time) < 3:
        raise SettleError(f"{len(time)} times, {len(out)} outputs and {len(ref)} references")
    for column in (time, out, ref):
        for value in column:
            if not math.isfinite(value):
                raise SettleError(f"value {value} is not a number")
    for early, late in zip(time, time[1:]):
        if late <= early:
            raise SettleError(f"time {late:g} s follows {early:g} s")


# ------------------------------------------------------------------------------
#  Bench data
# ------------------------------------------------------------------------------

def read(path):
    """Time, output common mode and vcm that the bench wrote with wrdata
    (wr_singlescale, wr_vecnames)."""
    if not os.path.isfile(path):
        raise SettleError(f"{path}: no transient data")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != HEADER:
        raise SettleError(f"{path}: the first line is not the header {' '.join(HEADER)}")
    columns = [[] for _ in HEADER]
    for number, fields in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SettleError(f"{path}, line {number}: not a number in {' '.join(fields)}")
        if len(values) != len(HEADER):
            raise SettleError(f"{path}, line {number}: {len(values)} columns, {len(HEADER)} expected")
        for column, value in zip(columns, values):
            column.append(value)
    return columns


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m glelayout.measure.settle",
                                     description="common-mode settling from the cm_step bench's data")
    parser.add_argument("data", nargs="?", help=f"default: $SIGNOFF_DIR/{DATA}")
    args = parser.parse_args(argv)
    return post.run("glelayout.measure.settle", args.data, lambda data: figures(*read(data)),
                    SettleError, DATA)


if __name__ == "__main__":
    sys.exit(main())
