# ==============================================================================
#  rejection.py    CMRR and PSRR from a bench's AC gains
# ==============================================================================

import argparse
import cmath
import math
import os
import sys

from . import post

# A gain under 1e-10 of the reference prints as this ceiling. The symmetric
# schematic gives no common-mode or supply path to the differential output
# at all, and a zero gain must still print a finite figure.
CEILING_DB = 200.0

# bench -> data file, its gain columns and the frequencies it must hold
BENCHES = {
    "cmrr": ("cmrr.dat", ("adm", "acm"), (1e6,)),
    "psrr": ("psrr.dat", ("sdm", "sp", "sn"), (1e3, 1e6)),
}

FREQUENCY_TOLERANCE = 1e-6


class RejectionError(ValueError):
    pass


# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------

def rejection_db(gain, reference=1.0):
    """20 log10(|reference| / |gain|), at most CEILING_DB. A zero gain reads
    the ceiling."""
    for name, value in (("gain", gain), ("reference", reference)):
        if not cmath.isfinite(value):
            raise RejectionError(f"{name} {value} is not a number")
    if reference == 0:
        raise RejectionError("the reference gain is zero")
    if gain == 0:
        return CEILING_DB
    return min(CEILING_DB, 20 * math.log10(abs(reference) / abs(gain)))


def cmrr(rows):
    """cmrr_db from the differential gain adm and the common-mode to
    differential gain acm at 1 MHz."""
    (_, (adm, acm)), = rows
    if adm == 0:
        raise RejectionError("the differential gain is zero")
    return {"cmrr_db": rejection_db(acm, adm)}


def psrr(rows):
    """psrr_dm_db, the least rejection from vdd to the differential output,
    and psrr_se_db, the least to either output, over the frequencies."""
    dm = [rejection_db(sdm) for _, (sdm, _, _) in rows]
    se = [rejection_db(gain) for _, (_, sp, sn) in rows for gain in (sp, sn)]
    return {"psrr_dm_db": min(dm), "psrr_se_db": min(se)}


MEASURES = {"cmrr": cmrr, "psrr": psrr}


# ------------------------------------------------------------------------------
#  Bench data
# ------------------------------------------------------------------------------

def read(path, columns, frequencies):
    """(frequency, gains) rows that a bench wrote with wrdata
    (wr_singlescale, wr_vecnames), one real and one imaginary column a gain."""
    if not os.path.isfile(path):
        raise RejectionError(f"{path}: no AC data")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    header = ["frequency"] + [name for name in columns for _ in (0, 1)]
    if not lines or lines[0] != header:
        raise RejectionError(f"{path}: the first line is not the header {' '.join(header)}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RejectionError(f"{path}, line {number}: not a number in {' '.join(fields)}")
        if len(values) != len(header):
            raise RejectionError(f"{path}, line {number}: {len(values)} columns, {len(header)} expected")
        if not all(math.isfinite(value) for value in values):
            raise RejectionError(f"{path}, line {number}: a value is not finite")
        gains = tuple(complex(values[k], values[k + 1]) for k in range(1, len(values), 2))
        rows.append((values[0], gains))

    found = [hz for hz, _ in rows]
    if len(found) != len(frequencies) or any(
            abs(hz - want) > FREQUENCY_TOLERANCE * want for hz, want in zip(found, frequencies)):
        listed = ", ".join(f"{hz:g}" for hz in found) or "none"
        wanted = ", ".join(f"{hz:g}" for hz in frequencies)
        raise RejectionError(f"{path}: frequencies {listed}, not {wanted} Hz")
    return rows


def measure(bench, folder):
    data, columns, frequencies = BENCHES[bench]
    return MEASURES[bench](read(os.path.join(folder, data), columns, frequencies))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m glelayout.measure.rejection",
                                     description="CMRR or PSRR from a bench's AC gains")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", help="default: $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    return post.run("glelayout.measure.rejection", args.folder,
                    lambda folder: measure(args.bench, folder), RejectionError)


if __name__ == "__main__":
    sys.exit(main())
