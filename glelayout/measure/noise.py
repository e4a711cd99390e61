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

# integrated plot of each sweep
TOTAL = "onoise_total"
INPUT_TOTAL = "inoise_total"
SWEEPS = ("first", "second")

# Generators that ngspice lists under a device beside the device's own sum:
# BSIM4 names them after a dot (.id, .1overf), the resistor and MOS levels 1
# to 3 after an underscore (_thermal, _1overf).
GENERATORS = frozenset(["id", "1overf", "thermal", "rd", "rs", "rg", "rbps", "rbpd", "rbpb", "rbsb", "rbdb",
                        "igs", "igd", "igb"])

# Largest gap between the devices' noise power and a total, a fraction of
# the total. It holds for each sweep against the integral of onoise_spectrum
# over that sweep and, where it is a number, against ngspice's onoise_total.
SUM_TOLERANCE = 0.01

# the deck's first sweep ends here and the second starts one step above
SPLIT_HZ = 100e3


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


# ------------------------------------------------------------------------------
#  Contributions of each device
# ------------------------------------------------------------------------------

def read_parts(path):
    """Integrated output noise of each sweep by column name, in rms volts,
    from the two header and row pairs that the deck wrote with wrdata all.
    The first column is ngspice's default scale of the plot, a copy of some
    other column, so only the names are relied on. A nan is kept, as share
    decides what it means."""
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: no noise contributions")
    with open(path) as handle:
        lines = [(number, line.split()) for number, line in enumerate(handle, start=1) if line.strip()]
    if len(lines) != 2 * len(SWEEPS):
        raise NoiseError(f"{path}: {len(lines)} lines, a header and a row for each of {len(SWEEPS)} sweeps expected")

    sweeps = []
    for (_, header), (number, row) in zip(lines[0::2], lines[1::2]):
        if TOTAL not in header:
            raise NoiseError(f"{path}, line {number - 1}: no {TOTAL} in the header")
        if len(row) != len(header):
            raise NoiseError(f"{path}, line {number}: {len(row)} columns, {len(header)} expected")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise NoiseError(f"{path}, line {number}: not a number")
        if not all(math.isnan(value) or (math.isfinite(value) and value >= 0) for value in values):
            raise NoiseError(f"{path}, line {number}: a noise voltage is negative or infinite")
        found = {}
        for name, value in zip(header, values):
            first = found.setdefault(name, value)
            if first != value and not (math.isnan(first) and math.isnan(value)):
                raise NoiseError(f"{path}, line {number}: {name} twice, with {first:g} and {value:g}")
        sweeps.append(found)
    return sweeps


def devices(names):
    """Name and kind of every device's own sum among the columns. A
    generator's column (the device's name, a dot or underscore, a generator)
    lies inside its device's sum and is passed over."""
    present = set(names)
    found = []
    for name in names:
        if name == TOTAL or name == INPUT_TOTAL or name.startswith((INPUT_TOTAL + ".", INPUT_TOTAL + "_")):
            continue
        start = len(TOTAL) + 1
        if len(name) <= start or not name.startswith(TOTAL) or name[start - 1] not in "._":
            raise NoiseError(f"{name}: not a noise contribution")
        cut = max(name.rfind("."), name.rfind("_"))
        if name[cut + 1:] in GENERATORS and name[:cut] in present:
            continue
        kind = KINDS.get(name[start].lower())
        if kind is None:
            raise NoiseError(f"{name}: a device of element {name[start]}, neither {' nor '.join(sorted(KINDS.values()))}")
        found.append((name, kind))
    if not found:
        raise NoiseError("no device's noise contribution")
    return found


def spans(hz, density):
    """The integral of onoise_spectrum over the points of each sweep, the
    first up to SPLIT_HZ and the second above it. The step between the two
    lies in neither, as in ngspice's integrals."""
    hz, density = np.asarray(hz, float), np.asarray(density, float)
    first = hz <= SPLIT_HZ * (1 + 1e-9)
    below, above = int(first.sum()), int((~first).sum())
    if below < 2 or above < 2:
        raise NoiseError(f"the spectrum holds {below} points up to {SPLIT_HZ:g} Hz and {above} above, "
                         f"at least two of each needed")
    return integrate(hz[first], density[first]), integrate(hz[~first], density[~first])


def hold(parts, total, sweep, against, note=""):
    if abs(parts - total) > SUM_TOLERANCE * total:
        found = f"{100 * parts / total:.3f} % of {against}" if total > 0 else f"{parts:.4g} V2 and {against} is 0"
        raise NoiseError(f"the devices of the {sweep} sweep add up to {found}, "
                         f"not within {100 * SUM_TOLERANCE:g} %{note}")


def share(hz, density, sweeps):
    """Noise power of each kind of device over both sweeps, and the MOS
    devices' share of it.

    ngspice integrates each contribution between neighbouring points as a
    power of frequency fitted to its two densities. A device that reaches
    the differential output through an almost exactly zero gain has a tiny
    density that jumps from point to point, the fitted power overflows and
    the integral comes out nan, and onoise_total with it. Such a device is
    left out, and each sweep's finite parts must match this script's own
    integral of onoise_spectrum over the sweep, so the devices left out
    carry at most the tolerance. Where a MOS device is left out, the whole
    shortfall of the parts against that integral is given to the MOS
    devices, so the share errs high. A resistor left out is missing from
    the whole alone, which also errs high. Where onoise_total is nan, only
    the check against the spectrum is made."""
    by_kind = {kind: 0.0 for kind in KINDS.values()}
    for sweep, values, spectrum in zip(SWEEPS, sweeps, spans(hz, density)):
        parts = 0.0
        left_out = []
        for name, kind in devices(list(values)):
            if math.isnan(values[name]):
                left_out.append(kind)
                continue
            by_kind[kind] += values[name] ** 2
            parts += values[name] ** 2

        note = ""
        if left_out:
            note = f" ({len(left_out)} device{'s' if len(left_out) > 1 else ''} left out as nan)"
        hold(parts, spectrum, sweep, "the integral of onoise_spectrum over it", note)
        if not math.isnan(values[TOTAL]):
            hold(parts, values[TOTAL] ** 2, sweep, f"its {TOTAL} squared", note)

        if MOS in left_out:
            by_kind[MOS] += max(spectrum - parts, 0.0)
    return by_kind[MOS] / sum(by_kind.values()), by_kind


def measure(path):
    """Figures from the output spectrum and, beside it, the contributions."""
    hz, density = read(path)
    found = judge(hz, density)
    sweeps = read_parts(os.path.join(os.path.dirname(path), PARTS))
    found.mos_noise_share, found.power_v2 = share(hz, density, sweeps)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m glelayout.measure.noise",
                                     description="output noise, dynamic range and the MOS share of the noise "
                                                 "from the noise bench's spectra")
    parser.add_argument("data", nargs="?", help=f"default: $SIGNOFF_DIR/{DATA}, with {PARTS} beside it")
    args = parser.parse_args(argv)
    return post.run("glelayout.measure.noise", args.data,
                    lambda data: {name: getattr(measure(data), name) for name in FIGURES},
                    NoiseError, DATA)


if __name__ == "__main__":
    sys.exit(main())
