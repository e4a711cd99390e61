# ==============================================================================
#  noise.py    Output noise and dynamic range from a noise spectrum
# ==============================================================================

import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

from . import post

FIGURES = ("vn_uv", "dr_db")
DATA = "noise.dat"
HEADER = ["frequency", "onoise_spectrum"]

# band of the dynamic_range row and its full-scale sine, peak differential
LOW_HZ = 10.0
HIGH_HZ = 500e3
FULL_SCALE_V = 0.6

# widest ratio of neighbouring frequencies that the integration accepts
MAX_STEP_RATIO = 1.05


class NoiseError(ValueError):
    pass


@dataclass
class Noise:
    vn_uv: float
    dr_db: float


def integrate(hz, density):
    """Mean-square voltage of a density in V/sqrt(Hz), trapezoidal in log
    frequency on density^2 f, which is exact for 1/f noise and leaves a
    white floor in error by under 1e-4 at 100 points a decade."""
    power = np.asarray(density, float) ** 2 * np.asarray(hz, float)
    log_hz = np.log(hz)
    return float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(log_hz)))


def judge(hz, density):
    hz, density = np.asarray(hz, float), np.asarray(density, float)
    if len(hz) < 2 or len(hz) != len(density):
        raise NoiseError(f"{len(hz)} frequencies and {len(density)} densities, at least two of each needed")
    if not (np.all(np.isfinite(hz)) and np.all(hz > 0)):
        raise NoiseError("a frequency is not a positive number")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise NoiseError("a noise density is negative or not a number")
    if not np.all(np.diff(hz) > 0):
        raise NoiseError("the frequencies do not rise")
    if not (math.isclose(hz[0], LOW_HZ, rel_tol=1e-9) and math.isclose(hz[-1], HIGH_HZ, rel_tol=1e-9)):
        raise NoiseError(f"the sweep runs from {hz[0]:g} to {hz[-1]:g} Hz, not from {LOW_HZ:g} to {HIGH_HZ:g} Hz")
    ratio = hz[1:] / hz[:-1]
    widest = int(np.argmax(ratio))
    if ratio[widest] > MAX_STEP_RATIO:
        raise NoiseError(f"a step from {hz[widest]:g} to {hz[widest + 1]:g} Hz, wider than a factor of {MAX_STEP_RATIO:g}")

    vn = math.sqrt(integrate(hz, density))
    if vn <= 0:
        raise NoiseError("the integrated noise is zero")
    return Noise(vn * 1e6, 20 * math.log10(FULL_SCALE_V / math.sqrt(2) / vn))


def read(path):
    """Frequencies and densities that the deck wrote with wrdata
    (wr_singlescale, wr_vecnames)."""
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: no noise data")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != HEADER:
        raise NoiseError(f"{path}: the first line is not the header {' '.join(HEADER)}")
    hz, density = [], []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise NoiseError(f"{path}, line {number}: {len(fields)} columns, {len(HEADER)} expected")
        try:
            f, value = (float(field) for field in fields)
        except ValueError:
            raise NoiseError(f"{path}, line {number}: not a number in {' '.join(fields)}")
        hz.append(f)
        density.append(value)
    return hz, density


def measure(path):
    return judge(*read(path))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m glelayout.noise",
                                     description="output noise and dynamic range from the noise bench's spectrum")
    parser.add_argument("data", nargs="?", help=f"default: $SIGNOFF_DIR/{DATA}")
    args = parser.parse_args(argv)
    return post.run("glelayout.noise", args.data,
                    lambda data: {name: getattr(measure(data), name) for name in FIGURES},
                    NoiseError, DATA)


if __name__ == "__main__":
    sys.exit(main())
