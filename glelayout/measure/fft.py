# ==============================================================================
#  fft.py    HD3 and HD2 from a coherent transient capture
# ==============================================================================

import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

from . import post

FIGURES = ("hd3_dbc", "hd2_dbc", "vout_vpp")
DATA = "hd3.dat"
SETUP = "hd3_setup.txt"
HEADER = ["time", "vout"]
SETUP_KEYS = ("f_hz", "periods", "settle_us", "target_vpp")

MIN_PERIODS = 4
GRID_PER_PERIOD = 128
MIN_STEPS_PER_PERIOD = 50

# The bins beside the third harmonic hold the capture's leakage and the
# residue of the start-up transient, which land on the harmonic's own bin at
# about the same level. 25 dB below it they move HD3 by at most 0.5 dB.
NEIGHBOUR_DB = 25.0

# the fundamental must be within this fraction of the amplitude the deck set
AMPLITUDE_TOLERANCE = 0.01


class FftError(ValueError):
    pass


@dataclass
class Distortion:
    hd3_dbc: float
    hd2_dbc: float
    vout_vpp: float


# ------------------------------------------------------------------------------
#  Resampling and spectrum
# ------------------------------------------------------------------------------

def resample(time, value, grid):
    """Cubic Lagrange interpolation through the four raw points around each
    grid time. Linear interpolation errs by up to (w h)^2 / 8 of the swing,
    -90 dB at 400 uneven steps a period, and reads a -110 dBc HD3 0.6 dB
    high there."""
    index = np.clip(np.searchsorted(time, grid, side="right") - 1, 1, len(time) - 3)
    out = np.zeros(len(grid))
    for a in range(-1, 3):
        weight = np.ones(len(grid))
        for b in range(-1, 3):
            if b != a:
                weight *= (grid - time[index + b]) / (time[index + a] - time[index + b])
        out += weight * value[index + a]
    return out


def amplitudes(samples):
    """Peak amplitude of each bin of a real record; bin 0 is the mean."""
    spectrum = np.abs(np.fft.rfft(samples)) / len(samples)
    spectrum[1:] *= 2
    return spectrum


def dbc(amplitude, fundamental):
    if amplitude <= 0:
        raise FftError("a harmonic is exactly zero, so it has no level in dBc")
    return 20 * math.log10(amplitude / fundamental)


# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------

def window(time, f_hz, periods, settle_s):
    """Start and end of the capture window, with the raw data checked to
    cover it finely enough."""
    if not (math.isfinite(f_hz) and f_hz > 0):
        raise FftError(f"signal frequency {f_hz} is not a positive number")
    if periods != round(periods) or periods < MIN_PERIODS:
        raise FftError(f"{periods:g} periods; the window must be a whole number of at least {MIN_PERIODS}")
    if not (math.isfinite(settle_s) and settle_s >= 0):
        raise FftError(f"settling time {settle_s} is not zero or more")
    period = 1 / f_hz
    start, end = settle_s, settle_s + round(periods) * period
    slack = 1e-6 * period
    if len(time) < 4:
        raise FftError(f"{len(time)} time points, at least four needed")
    if not np.all(np.diff(time) > 0):
        raise FftError("the time points do not rise")
    if time[0] > start + slack or time[-1] < end - slack:
        raise FftError(f"the capture runs from {time[0] * 1e6:g} to {time[-1] * 1e6:g} us, "
                       f"not over the window from {start * 1e6:g} to {end * 1e6:g} us")
    inside = (time >= start - slack) & (time <= end + slack)
    covering = np.flatnonzero(inside)
    first, last = max(covering[0] - 1, 0), min(covering[-1] + 1, len(time) - 1)
    widest = np.max(np.diff(time[first:last + 1]))
    if widest > period / MIN_STEPS_PER_PERIOD:
        raise FftError(f"a step of {widest * 1e9:g} ns in the window, "
                       f"more than a {MIN_STEPS_PER_PERIOD}th of the {period * 1e9:g} ns period")
    return start, end


def judge(time, value, f_hz, periods, settle_s, target_vpp):
    """HD3, HD2 and the fundamental's peak-to-peak swing from a capture at
    f_hz, over the whole number of periods that follow settle_s."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(time) != len(value):
        raise FftError(f"{len(time)} time points and {len(value)} values")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise FftError("a time or a value is not a number")
    if not target_vpp > 0:
        raise FftError(f"the deck's swing of {target_vpp:g} Vpp is not positive")
    start, end = window(time, f_hz, periods, settle_s)
    periods = round(periods)

    count = periods * GRID_PER_PERIOD
    grid = start + (end - start) * np.arange(count) / count
    amplitude = amplitudes(resample(time, value, grid))

    # fundamental
    fundamental = amplitude[periods]
    others = np.delete(amplitude[1:], periods - 1)
    largest = int(np.argmax(others)) + 1
    largest += largest >= periods
    if not fundamental > others.max():
        raise FftError(f"the largest tone is in bin {largest}, not in the fundamental's bin {periods}, "
                       f"so the signal is not coherent with the window")

    # third harmonic against its neighbours
    third = 3 * periods
    beside = max(amplitude[third - 1], amplitude[third + 1])
    hd3_dbc = dbc(amplitude[third], fundamental)
    floor_dbc = dbc(beside, fundamental) if beside > 0 else -math.inf
    if hd3_dbc - floor_dbc < NEIGHBOUR_DB:
        raise FftError(f"HD3 of {hd3_dbc:.1f} dBc stands only {hd3_dbc - floor_dbc:.1f} dB above the bins beside "
                       f"it, not {NEIGHBOUR_DB:g} dB: the capture is not coherent or not settled")

    vout_vpp = float(2 * fundamental)
    if abs(vout_vpp / target_vpp - 1) > AMPLITUDE_TOLERANCE:
        raise FftError(f"the fundamental is {vout_vpp:.6g} Vpp, not within "
                       f"{AMPLITUDE_TOLERANCE:.0%} of the {target_vpp:g} Vpp that the deck set")

    return Distortion(hd3_dbc, dbc(amplitude[2 * periods], fundamental), vout_vpp)


# ------------------------------------------------------------------------------
#  Bench data
# ------------------------------------------------------------------------------

def read_setup(path):
    """The capture settings that the deck echoed, one 'name = number' a line."""
    if not os.path.isfile(path):
        raise FftError(f"{path}: no capture settings")
    found = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            name, equals, text = line.partition("=")
            name = name.strip()
            if not equals or name not in SETUP_KEYS or name in found:
                raise FftError(f"{path}, line {number}: not one of {', '.join(SETUP_KEYS)} given once")
            try:
                found[name] = float(text)
            except ValueError:
                found[name] = math.nan
            if not math.isfinite(found[name]):
                raise FftError(f"{path}, line {number}: not a number in {text.strip()!r}")
    missing = [name for name in SETUP_KEYS if name not in found]
    if missing:
        raise FftError(f"{path}: no {', '.join(missing)}")
    return found


def read_data(path):
    """Times and values that the deck wrote with wrdata (wr_singlescale,
    wr_vecnames)."""
    if not os.path.isfile(path):
        raise FftError(f"{path}: no transient data")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != HEADER:
        raise FftError(f"{path}: the first line is not the header {' '.join(HEADER)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise FftError(f"{path}, line {number}: {len(fields)} columns, {len(HEADER)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise FftError(f"{path}, line {number}: not a number in {' '.join(fields)}")
    if not rows:
        raise FftError(f"{path}: no time points")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def measure(folder):
    setup = read_setup(os.path.join(folder, SETUP))
    time, value = read_data(os.path.join(folder, DATA))
    return judge(time, value, setup["f_hz"], setup["periods"], setup["settle_us"] * 1e-6, setup["target_vpp"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m glelayout.measure.fft",
                                     description="HD3 and HD2 from the hd3 bench's capture")
    parser.add_argument("folder", nargs="?", help=f"folder of {DATA} and {SETUP}; default: $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    return post.run("glelayout.measure.fft", args.folder,
                    lambda folder: {name: getattr(measure(folder), name) for name in FIGURES}, FftError)


if __name__ == "__main__":
    sys.exit(main())
