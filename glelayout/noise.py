# ==============================================================================
#  noise.py    Output noise, dynamic range and the MOS share of the noise
# ==============================================================================

import argparse
import math
import os
import sys
from dataclasses import dataclass, field

import numpy as np

from . import post

FIGURES = ("vn_uv", "dr_db", "mos_noise_share")
DATA = "noise.dat"
PARTS = "noise_parts.dat"
HEADER = ["frequency", "onoise_spectrum"]

# band of the dynamic_range row and its full-scale sine, peak differential
LOW_HZ = 10.0
HIGH_HZ = 500e3
FULL_SCALE_V = 0.6

# widest ratio of neighbouring frequencies that the integration accepts
MAX_STEP_RATIO = 1.05

# Each device is classed by the element letter that begins its flattened
# name in ngspice (m.xdut.x27.msky130_fd_pr__nfet_01v8), because that letter
# selects its device model whatever the instance is called. The schematic's
# names and Magic's extracted ones therefore class alike.
KINDS = {"m": "mos", "r": "resistor"}
MOS = "mos"

# Generators that ngspice lists under a device beside the device's own sum:
# BSIM4 names them after a dot (.id, .1overf), the resistor and MOS levels 1
# to 3 after an underscore (_thermal, _1overf).
GENERATORS = frozenset(["id", "1overf", "thermal", "rd", "rs", "rg", "rbps", "rbpd", "rbpb", "rbsb", "rbdb",
                        "igs", "igd", "igb"])

# columns of the contributions file that are no device's contribution
NOT_PARTS = frozenset(["frequency", "inoise_spectrum", "onoise_spectrum"])

# largest gap between the parts' sum and ngspice's total, a fraction of the
# total noise power in the band
SUM_TOLERANCE = 0.01


class NoiseError(ValueError):
    pass


@dataclass
class Noise:
    vn_uv: float
    dr_db: float
    mos_noise_share: float = math.nan
    power_v2: dict = field(default_factory=dict)


# ------------------------------------------------------------------------------
#  Integration and the output spectrum
# ------------------------------------------------------------------------------

def integrate(hz, density):
    """Mean-square voltage of a density in V/sqrt(Hz), trapezoidal in log
    frequency on density^2 f, which is exact for 1/f noise and leaves a
    white floor in error by under 1e-4 at 100 points a decade. A density of
    several columns gives one mean square for each."""
    hz, density = np.asarray(hz, float), np.asarray(density, float)
    across = (-1,) + (1,) * (density.ndim - 1)
    power = density ** 2 * hz.reshape(across)
    steps = np.diff(np.log(hz)).reshape(across)
    found = np.sum((power[1:] + power[:-1]) / 2 * steps, axis=0)
    return float(found) if density.ndim == 1 else found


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


# ------------------------------------------------------------------------------
#  Contributions of each device
# ------------------------------------------------------------------------------

def read_parts(path):
    """Frequencies, column names and densities of every vector that the
    deck wrote with wrdata all, one header before each sweep. The first
    column is the frequency scale."""
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: no noise contributions")
    with open(path) as handle:
        lines = [(number, line.split()) for number, line in enumerate(handle, start=1) if line.strip()]
    if not lines or lines[0][1][:1] != ["frequency"]:
        raise NoiseError(f"{path}: the first line is not a header that begins with frequency")
    header = lines[0][1]
    rows = []
    for number, fields in lines[1:]:
        if fields[:1] == ["frequency"]:
            if fields != header:
                raise NoiseError(f"{path}, line {number}: the header differs from the first one")
            continue
        if len(fields) != len(header):
            raise NoiseError(f"{path}, line {number}: {len(fields)} columns, {len(header)} expected")
        try:
            rows.append(np.array(fields, float))
        except ValueError:
            raise NoiseError(f"{path}, line {number}: not a number")
    if not rows:
        raise NoiseError(f"{path}: no data under the header")
    table = np.array(rows)
    if not np.all(np.isfinite(table)) or np.any(table < 0):
        raise NoiseError(f"{path}: a density is negative or not a number")
    return table[:, 0], header[1:], table[:, 1:]


def devices(names):
    """Index and kind of every device's own sum among the columns. A
    generator's column (the device's name, a dot or underscore, a generator)
    lies inside its device's sum and is passed over."""
    present = set(names)
    found = []
    for index, name in enumerate(names):
        if name in NOT_PARTS:
            continue
        if len(name) < 8 or not name.startswith("onoise") or name[6] not in "._":
            raise NoiseError(f"{name}: not a noise contribution")
        cut = max(name.rfind("."), name.rfind("_"))
        if name[cut + 1:] in GENERATORS and name[:cut] in present:
            continue
        kind = KINDS.get(name[7].lower())
        if kind is None:
            raise NoiseError(f"{name}: a device of element {name[7]}, neither {' nor '.join(sorted(KINDS.values()))}")
        found.append((index, kind))
    if not found:
        raise NoiseError("no device's noise contribution")
    return found


def share(hz, total_density, parts_hz, names, densities):
    """Noise power of each kind of device over the band, and the MOS
    devices' share of ngspice's total."""
    hz, parts_hz = np.asarray(hz, float), np.asarray(parts_hz, float)
    if len(parts_hz) != len(hz) or not np.allclose(parts_hz, hz, rtol=1e-9, atol=0):
        raise NoiseError("the contributions are not on the frequencies of the output spectrum")
    found = devices(names)
    columns = np.asarray(densities, float)[:, [index for index, _ in found]]
    powers = integrate(hz, columns)
    by_kind = {kind: 0.0 for kind in KINDS.values()}
    for (_, kind), power in zip(found, powers):
        by_kind[kind] += float(power)

    total = integrate(hz, total_density)
    parts = sum(by_kind.values())
    if abs(parts - total) > SUM_TOLERANCE * total:
        raise NoiseError(f"the contributions add up to {100 * parts / total:.3f} % of ngspice's total noise power, "
                         f"not within {100 * SUM_TOLERANCE:g} %")
    return by_kind[MOS] / total, by_kind


def measure(path):
    """Figures from the output spectrum and, beside it, the contributions."""
    hz, density = read(path)
    found = judge(hz, density)
    parts_hz, names, densities = read_parts(os.path.join(os.path.dirname(path), PARTS))
    found.mos_noise_share, found.power_v2 = share(hz, density, parts_hz, names, densities)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m glelayout.noise",
                                     description="output noise, dynamic range and the MOS share of the noise "
                                                 "from the noise bench's spectra")
    parser.add_argument("data", nargs="?", help=f"default: $SIGNOFF_DIR/{DATA}, with {PARTS} beside it")
    args = parser.parse_args(argv)
    return post.run("glelayout.noise", args.data,
                    lambda data: {name: getattr(measure(data), name) for name in FIGURES},
                    NoiseError, DATA)


if __name__ == "__main__":
    sys.exit(main())
