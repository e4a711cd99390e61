# ==============================================================================
#  test_noise.py    Noise integration, MOS share and the noise deck
# ==============================================================================

import math
import os
import re
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from decks import CASES, ROOT, figures, run_bench
from glelayout.measure import noise

BOLTZMANN = 1.380649e-23
RECORD = os.path.join(ROOT, "design", "flf_stage1.toml")

# integrated contributions as ngspice names them in the bench's stage
NFET = "onoise_total.m.xdut.x27.msky130_fd_pr__nfet_01v8"
PFET = "onoise_total.m.xdut.x6.msky130_fd_pr__pfet_01v8"
RESISTOR = "onoise_total_r.xdut.x5.x0.rbody"
HEAD = "onoise_total_r.xdut.x7.x0.rhead"
NAN = math.nan


def deck_hz(low=noise.LOW_HZ, high=noise.HIGH_HZ):
    """Frequencies of the deck's two sweeps: 100 points a decade up to
    100 kHz, then 400 points from 101 kHz, 1 kHz apart at 500 kHz."""
    return np.geomspace(low, 100e3, 401), np.linspace(101e3, high, 400)


def write_spectrum(folder, sweeps_hz, densities, header="frequency onoise_spectrum"):
    """noise.dat of both sweeps, each at its own densities."""
    rows = [" " + header]
    for hz, density in zip(sweeps_hz, densities):
        density = np.broadcast_to(density, len(hz))
        rows += [f" {f:.10e} {d:.10e}" for f, d in zip(hz, density)]
    (folder / noise.DATA).write_text("\n".join(rows) + "\n")


def write_parts(folder, sweeps, totals=(None, None)):
    """The integrated plot of each sweep as the deck writes it, in rms
    volts: ngspice's default scale first (a copy of the last column, or of
    onoise_total without one), inoise_total, onoise_total and the columns.
    Each onoise_total is its sweep's columns added in power, or nan where
    one of them is nan as in ngspice, unless given."""
    def text(value):
        return "-nan" if math.isnan(value) else f"{value:.10e}"

    lines = []
    for columns, total in zip(sweeps, totals):
        values = list(columns.values())
        if total is None:
            total = math.sqrt(sum(value ** 2 for value in values))
        names = list(columns)
        scale = (names[-1], values[-1]) if names else ("onoise_total", total)
        lines.append(" " + " ".join([scale[0], "inoise_total", "onoise_total"] + names))
        lines.append(" " + " ".join(text(value) for value in [scale[1], 3e-5, total] + values))
    (folder / noise.PARTS).write_text("\n".join(lines) + "\n")


def write_run(folder, sweeps_hz, density):
    """A spectrum of the given density beside one resistor that makes all of
    each sweep's noise."""
    write_spectrum(folder, sweeps_hz, [density(hz) for hz in sweeps_hz])
    parts = [math.sqrt(noise.integrate(hz, density(hz))) for hz in sweeps_hz]
    write_parts(folder, [{RESISTOR: value} for value in parts])


def flat(value):
    return lambda hz: np.full(len(hz), value)


def refused(folder, words):
    with pytest.raises(noise.NoiseError, match=words):
        noise.measure(str(folder / noise.DATA))


# ------------------------------------------------------------------------------
#  Integration and the spectrum's bounds
# ------------------------------------------------------------------------------

def test_white_noise():
    hz = np.concatenate(deck_hz())
    found = noise.integrate(hz, np.full(len(hz), 1e-7))
    assert found == pytest.approx(1e-14 * (noise.HIGH_HZ - noise.LOW_HZ), rel=1e-4, abs=0)


def test_flicker_noise():
    # 1 uV/sqrt(Hz) at 1 Hz falling as 1/f in power: 1e-12 ln(500 kHz / 10 Hz)
    hz = np.concatenate(deck_hz())
    found = noise.integrate(hz, 1e-6 / np.sqrt(hz))
    assert found == pytest.approx(1e-12 * math.log(noise.HIGH_HZ / noise.LOW_HZ), rel=1e-9, abs=0)


def test_figures_from_a_flat_spectrum(tmp_path):
    # 200 nV/sqrt(Hz) over the band: 141.42 uV and 20 log10(0.42426 V / vn)
    write_run(tmp_path, deck_hz(), flat(2e-7))
    found = noise.measure(str(tmp_path / noise.DATA))
    vn = 2e-7 * math.sqrt(noise.HIGH_HZ - noise.LOW_HZ)
    assert found.vn_uv == pytest.approx(vn * 1e6, rel=1e-4)
    assert found.dr_db == pytest.approx(20 * math.log10(0.6 / math.sqrt(2) / vn), abs=1e-3)
    assert found.mos_noise_share == 0


@pytest.mark.parametrize("low, high, accepted", [
    (10.0, 500e3, True),
    (10.0, 500.001e3, False),
    (10.0, 499.999e3, False),
    (9.9999, 500e3, False),
    (10.0001, 500e3, False)])
def test_band_bounds(tmp_path, low, high, accepted):
    write_run(tmp_path, deck_hz(low, high), flat(1e-7))
    if accepted:
        noise.measure(str(tmp_path / noise.DATA))
    else:
        refused(tmp_path, "not from 10 to 500000 Hz")


def with_gap(sweeps_hz, at, ratio):
    """The first sweep with one step from at to at times ratio."""
    first, second = sweeps_hz
    kept = first[(first < at) | (first > at * ratio)]
    return np.sort(np.concatenate([kept, [at, at * ratio]])), second


@pytest.mark.parametrize("ratio, accepted", [(1.0501, False), (1.0499, True)])
def test_step_just_past_the_limit(tmp_path, ratio, accepted):
    write_run(tmp_path, with_gap(deck_hz(), 1000, ratio), flat(1e-7))
    if accepted:
        noise.measure(str(tmp_path / noise.DATA))
    else:
        refused(tmp_path, "wider than a factor of 1.05")


@pytest.mark.parametrize("first, second, named", [(1.08, 1.06, "from 100 to 108 Hz"),
                                                  (1.06, 1.08, "from 10000 to 10800 Hz")])
def test_widest_step_is_named(tmp_path, first, second, named):
    write_run(tmp_path, with_gap(with_gap(deck_hz(), 100, first), 1e4, second), flat(1e-7))
    refused(tmp_path, named)


@pytest.mark.parametrize("edit, words", [
    (lambda lines: ["frequency inoise_spectrum"] + lines[1:], "not the header"),
    (lambda lines: lines[:100] + [" 1.0e+02 -nan"] + lines[101:], "not a number"),
    (lambda lines: lines[:100] + [" 1.0e+02"] + lines[101:], "1 columns"),
    (lambda lines: lines[:100] + [" 1.0e+02 -1.0e-07"] + lines[101:], "negative"),
    (lambda lines: lines[:100] + lines[101:102] + lines[100:101] + lines[102:], "do not rise"),
    (lambda lines: lines[:1], "at least two")])
def test_garbled_spectrum(tmp_path, edit, words):
    write_run(tmp_path, deck_hz(), flat(1e-7))
    path = tmp_path / noise.DATA
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    refused(tmp_path, words)


def test_missing_spectrum(tmp_path):
    refused(tmp_path, "no noise data")


@pytest.mark.parametrize("below, above, accepted", [
    (2, 400, True), (1, 400, False), (0, 400, False),
    (401, 2, True), (401, 1, False), (401, 0, False)])
def test_sweep_with_too_few_points(below, above, accepted):
    # The band and step limits leave at least 33 points above 100 kHz and
    # 189 below, so measure never gets this far and share is called alone.
    first, second = deck_hz()
    first, second = first[len(first) - below:], second[:above]
    hz = np.concatenate([first, second])
    density = np.full(len(hz), 1e-7)
    sweeps = []
    for points in (first, second):
        rms = math.sqrt(noise.integrate(points, np.full(len(points), 1e-7)))
        sweeps.append({"onoise_total": rms, RESISTOR: rms})
    if accepted:
        assert noise.share(hz, density, sweeps)[0] == 0
    else:
        words = f"the spectrum holds {below} points up to 100000 Hz and {above} above, at least two of each needed"
        with pytest.raises(noise.NoiseError, match=words):
            noise.share(hz, density, sweeps)


# ------------------------------------------------------------------------------
#  MOS share from the contributions
# ------------------------------------------------------------------------------

def measure_parts(folder, first, second=None, totals=(None, None), spectrum_v2=None):
    """The figures of both sweeps' columns, the second like the first unless
    given, beside a spectrum that is flat over each sweep and integrates
    over it to spectrum_v2, by default the sweep's finite columns added in
    power."""
    sweeps = [first, first if second is None else second]
    if spectrum_v2 is None:
        spectrum_v2 = [sum(value ** 2 for value in columns.values() if not math.isnan(value)) for columns in sweeps]
    write_parts(folder, sweeps, totals)
    sweeps_hz = deck_hz()
    densities = [math.sqrt(power / noise.integrate(hz, np.ones(len(hz)))) for hz, power in zip(sweeps_hz, spectrum_v2)]
    write_spectrum(folder, sweeps_hz, densities)
    return noise.measure(str(folder / noise.DATA))


@pytest.mark.parametrize("columns, mos", [
    ({NFET: 3e-6, RESISTOR: 1e-6}, 0.9),
    ({RESISTOR: 1e-6, NFET: 3e-6}, 0.9),
    ({NFET: 1e-6, RESISTOR: 3e-6}, 0.1),
    ({RESISTOR: 3e-6, NFET: 1e-6}, 0.1)])
def test_share_of_two_kinds_in_both_orders(tmp_path, columns, mos):
    found = measure_parts(tmp_path, columns)
    assert found.mos_noise_share == pytest.approx(mos, rel=1e-6)
    assert found.power_v2["resistor"] / found.power_v2["mos"] == pytest.approx((1 - mos) / mos, rel=1e-6)


@pytest.mark.parametrize("first, second", [
    ({NFET: 3e-6, RESISTOR: 1e-6}, {NFET: 1e-6, RESISTOR: 1e-6}),
    ({NFET: 1e-6, RESISTOR: 1e-6}, {NFET: 3e-6, RESISTOR: 1e-6})])
def test_share_weighs_the_sweeps_by_power(tmp_path, first, second):
    # (9 + 1) / (10 + 2), not the mean of 0.9 and 0.5
    assert measure_parts(tmp_path, first, second).mos_noise_share == pytest.approx(10 / 12, rel=1e-6)


def test_share_of_both_fets(tmp_path):
    found = measure_parts(tmp_path, {NFET: 2e-6, PFET: 1e-6, RESISTOR: 2e-6})
    assert found.mos_noise_share == pytest.approx(5 / 9, rel=1e-6)


def test_share_without_mos(tmp_path):
    assert measure_parts(tmp_path, {RESISTOR: 2e-6, HEAD: 1e-6}).mos_noise_share == 0


def test_generators_inside_their_device(tmp_path):
    # each device's generators add up to its own sum, which alone counts
    columns = {NFET: 5e-6, NFET + ".1overf": 4e-6, NFET + ".id": 3e-6,
               RESISTOR: 5e-6, RESISTOR + "_thermal": 5e-6, RESISTOR + "_1overf": 0.0}
    found = measure_parts(tmp_path, columns, totals=(math.sqrt(50) * 1e-6,) * 2, spectrum_v2=(50e-12, 50e-12))
    assert found.mos_noise_share == pytest.approx(0.5, rel=1e-6)


def test_generator_of_a_missing_device_counts_once(tmp_path):
    found = measure_parts(tmp_path, {NFET + ".1overf": 3e-6, RESISTOR: 1e-6})
    assert found.mos_noise_share == pytest.approx(0.9, rel=1e-6)


def test_input_referred_columns_passed_over(tmp_path):
    # a device's noise referred to the input counts nowhere
    input_nfet = "inoise_total" + NFET[len("onoise_total"):]
    found = measure_parts(tmp_path, {NFET: 1e-6, input_nfet: 1e-3, RESISTOR: 1e-6},
                          totals=(math.sqrt(2) * 1e-6,) * 2, spectrum_v2=(2e-12, 2e-12))
    assert found.mos_noise_share == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("sweep", [0, 1])
@pytest.mark.parametrize("power, accepted", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_sweep_against_its_total_at_the_limit(tmp_path, sweep, power, accepted):
    # one sweep's parts carry the given multiple of its onoise_total squared
    columns = {NFET: 2e-6, RESISTOR: 1e-6}
    totals = [None, None]
    totals[sweep] = math.sqrt(5 / power) * 1e-6
    if accepted:
        assert measure_parts(tmp_path, columns, totals=totals).mos_noise_share == pytest.approx(0.8, rel=1e-6)
    else:
        words = f"the {noise.SWEEPS[sweep]} sweep add up to {100 * power:.3f} % of its onoise_total squared, not"
        with pytest.raises(noise.NoiseError, match=words):
            measure_parts(tmp_path, columns, totals=totals)


def test_sweep_without_total(tmp_path):
    with pytest.raises(noise.NoiseError, match="the second sweep add up to 5e-12 V2 and its onoise_total squared is 0"):
        measure_parts(tmp_path, {NFET: 2e-6, RESISTOR: 1e-6}, totals=(None, 0.0))


@pytest.mark.parametrize("sweep", [0, 1])
@pytest.mark.parametrize("power, accepted", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_sweep_against_the_spectrum_at_the_limit(tmp_path, sweep, power, accepted):
    # one sweep's parts and onoise_total squared carry the given multiple of
    # the spectrum's integral over that sweep
    columns = {NFET: 2e-6, RESISTOR: 1e-6}
    spectrum_v2 = [5e-12, 5e-12]
    spectrum_v2[sweep] /= power
    if accepted:
        found = measure_parts(tmp_path, columns, spectrum_v2=spectrum_v2)
        assert found.mos_noise_share == pytest.approx(0.8, rel=1e-6)
    else:
        words = f"the {noise.SWEEPS[sweep]} sweep add up to {100 * power:.3f} % of the integral of onoise_spectrum"
        with pytest.raises(noise.NoiseError, match=words):
            measure_parts(tmp_path, columns, spectrum_v2=spectrum_v2)


def test_sweep_without_spectrum(tmp_path):
    words = "the second sweep add up to 5e-12 V2 and the integral of onoise_spectrum over it is 0"
    with pytest.raises(noise.NoiseError, match=words):
        measure_parts(tmp_path, {NFET: 2e-6, RESISTOR: 1e-6}, spectrum_v2=(5e-12, 0.0))


# ------------------------------------------------------------------------------
#  Contributions that ngspice integrates as nan
# ------------------------------------------------------------------------------

def test_nan_resistor_left_out(tmp_path):
    # The head resistor hides 0.5 % of each sweep and is left out, so the
    # share is that of the rest. It is the last column, so the default scale
    # is a nan copy of it.
    columns = {NFET: 3e-6, RESISTOR: 1e-6, HEAD: NAN}
    found = measure_parts(tmp_path, columns, spectrum_v2=(10.05e-12, 10.05e-12))
    assert found.mos_noise_share == pytest.approx(0.9, rel=1e-8)
    assert found.power_v2 == pytest.approx({"mos": 18e-12, "resistor": 2e-12}, rel=1e-8, abs=0)


@pytest.mark.parametrize("left_out", [{PFET: NAN}, {PFET: NAN, HEAD: NAN}])
@pytest.mark.parametrize("shortfall", [(0.06e-12, 0.02e-12), (0.02e-12, 0.06e-12)])
def test_nan_mos_takes_the_shortfall(tmp_path, left_out, shortfall):
    # each sweep's whole shortfall against the spectrum goes to the MOS
    # devices, also where a resistor is left out beside the pfet
    first = {NFET: 3e-6, RESISTOR: 1e-6, **left_out}
    second = {NFET: 2e-6, RESISTOR: 2e-6, **left_out}
    found = measure_parts(tmp_path, first, second, spectrum_v2=(10e-12 + shortfall[0], 8e-12 + shortfall[1]))
    mos = 13e-12 + sum(shortfall)
    assert found.power_v2 == pytest.approx({"mos": mos, "resistor": 5e-12}, rel=1e-8, abs=0)
    assert found.mos_noise_share == pytest.approx(mos / (mos + 5e-12), rel=1e-8)


def test_nan_mos_with_parts_above_the_spectrum(tmp_path):
    # parts 0.5 % over the spectrum leave no shortfall to give
    columns = {NFET: 3e-6, RESISTOR: 1e-6, PFET: NAN}
    found = measure_parts(tmp_path, columns, spectrum_v2=(10e-12 / 1.005, 10e-12 / 1.005))
    assert found.power_v2 == pytest.approx({"mos": 18e-12, "resistor": 2e-12}, rel=1e-8, abs=0)


@pytest.mark.parametrize("sweep", [0, 1])
@pytest.mark.parametrize("power, accepted", [(0.9901, True), (0.9899, False)])
def test_nan_device_hiding_the_limit(tmp_path, sweep, power, accepted):
    # a nan pfet in one sweep, whose parts carry the given multiple of the
    # spectrum's integral over it
    sweeps = [{NFET: 2e-6, RESISTOR: 1e-6}, {NFET: 2e-6, RESISTOR: 1e-6}]
    sweeps[sweep][PFET] = NAN
    spectrum_v2 = [5e-12, 5e-12]
    spectrum_v2[sweep] /= power
    if accepted:
        found = measure_parts(tmp_path, *sweeps, spectrum_v2=spectrum_v2)
        mos = 8e-12 + spectrum_v2[sweep] - 5e-12
        assert found.mos_noise_share == pytest.approx(mos / (mos + 2e-12), rel=1e-8)
    else:
        words = (f"the {noise.SWEEPS[sweep]} sweep add up to {100 * power:.3f} % of the integral of onoise_spectrum "
                 r"over it, not within 1 % \(1 device left out as nan\)")
        with pytest.raises(noise.NoiseError, match=words):
            measure_parts(tmp_path, *sweeps, spectrum_v2=spectrum_v2)


@pytest.mark.parametrize("sweep", [0, 1])
@pytest.mark.parametrize("power, accepted", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_nan_total_with_finite_devices(tmp_path, sweep, power, accepted):
    # a sweep whose onoise_total is nan is held against the spectrum alone
    columns = {NFET: 2e-6, RESISTOR: 1e-6}
    totals = [None, None]
    totals[sweep] = NAN
    spectrum_v2 = [5e-12, 5e-12]
    spectrum_v2[sweep] /= power
    if accepted:
        found = measure_parts(tmp_path, columns, totals=totals, spectrum_v2=spectrum_v2)
        assert found.mos_noise_share == pytest.approx(0.8, rel=1e-6)
    else:
        words = f"the {noise.SWEEPS[sweep]} sweep add up to {100 * power:.3f} % of the integral of onoise_spectrum"
        with pytest.raises(noise.NoiseError, match=words):
            measure_parts(tmp_path, columns, totals=totals, spectrum_v2=spectrum_v2)


@pytest.mark.parametrize("sweep", [0, 1])
@pytest.mark.parametrize("power, accepted", [(0.9901, True), (0.9899, False)])
def test_finite_total_with_a_nan_device(tmp_path, sweep, power, accepted):
    # ngspice writes no such plot, but a total that is a number is held
    # against the finite parts even where a device is nan
    sweeps = [{NFET: 2e-6, RESISTOR: 1e-6}, {NFET: 2e-6, RESISTOR: 1e-6}]
    sweeps[sweep][PFET] = NAN
    totals = [None, None]
    totals[sweep] = math.sqrt(5 / power) * 1e-6
    if accepted:
        measure_parts(tmp_path, *sweeps, totals=totals)
    else:
        words = (f"the {noise.SWEEPS[sweep]} sweep add up to {100 * power:.3f} % of its onoise_total squared, "
                 r"not within 1 % \(1 device left out as nan\)")
        with pytest.raises(noise.NoiseError, match=words):
            measure_parts(tmp_path, *sweeps, totals=totals)


# ------------------------------------------------------------------------------
#  Columns that cannot be read or classed
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value, accepted", [
    (0.0, True), (-0.0, True), (-1e-30, False),
    (1e300, True), (math.inf, False), (-math.inf, False), (NAN, True)])
def test_value_bounds(tmp_path, value, accepted):
    # the value stands in a generator's column, which no sum counts
    columns = {NFET: 2e-6, RESISTOR: 1e-6, RESISTOR + "_thermal": value}
    if accepted:
        found = measure_parts(tmp_path, columns, totals=(math.sqrt(5) * 1e-6,) * 2, spectrum_v2=(5e-12, 5e-12))
        assert found.mos_noise_share == pytest.approx(0.8, rel=1e-6)
    else:
        with pytest.raises(noise.NoiseError, match="line 2: a noise voltage is negative or infinite"):
            measure_parts(tmp_path, columns, totals=(math.sqrt(5) * 1e-6,) * 2, spectrum_v2=(5e-12, 5e-12))


@pytest.mark.parametrize("name, words", [
    ("onoise_total_d.xdut.x40.d0", "a device of element d, neither mos nor resistor"),
    ("onoise_total.q.xdut.x41.q0", "a device of element q, neither mos nor resistor"),
    ("onoise_total_c1", "a device of element c, neither mos nor resistor"),
    ("vout", "not a noise contribution"),
    ("frequency", "not a noise contribution"),
    ("onoise_spectrum", "not a noise contribution"),
    ("onoise_total_", "not a noise contribution"),
    ("onoise_total-m.xdut.x27", "not a noise contribution")])
def test_contribution_that_cannot_be_classed(tmp_path, name, words):
    with pytest.raises(noise.NoiseError, match=words):
        measure_parts(tmp_path, {NFET: 2e-6, name: 1e-6, RESISTOR: 1e-6})


def test_no_device_among_the_columns(tmp_path):
    # the integrated plots as ngspice writes them without a summary
    write_spectrum(tmp_path, deck_hz(), [1e-7, 1e-7])
    write_parts(tmp_path, [{}, {}], totals=(4e-5, 6e-5))
    refused(tmp_path, "no device's noise contribution")


def parts_lines(tmp_path):
    measure_parts(tmp_path, {NFET: 2e-6, RESISTOR: 1e-6})
    return (tmp_path / noise.PARTS).read_text().splitlines()


def last_value(line, value):
    return line.rsplit(" ", 1)[0] + " " + value


@pytest.mark.parametrize("edit, words", [
    (lambda lines: [], "0 lines, a header and a row for each of 2 sweeps"),
    (lambda lines: lines[:2], "2 lines"),
    (lambda lines: lines[:3], "3 lines"),
    (lambda lines: lines + lines[2:], "6 lines"),
    (lambda lines: [lines[1], lines[0]] + lines[2:], "line 1: no onoise_total in the header"),
    (lambda lines: lines[:2] + [lines[2].replace(" onoise_total ", " onoise_sum ")] + lines[3:],
     "line 3: no onoise_total in the header"),
    (lambda lines: [lines[0], lines[1] + " 1.0e-06"] + lines[2:], "line 2: 6 columns, 5 expected"),
    (lambda lines: [lines[0], lines[1].rsplit(" ", 1)[0]] + lines[2:], "line 2: 4 columns, 5 expected"),
    (lambda lines: lines[:3] + [last_value(lines[3], "1.0e-0x6")], "line 4: not a number"),
    (lambda lines: lines[:3] + [last_value(lines[3], "inf")], "line 4: a noise voltage is negative or infinite"),
    (lambda lines: lines[:3] + [last_value(lines[3], "-1.0e-06")], "line 4: a noise voltage is negative"),
    (lambda lines: [lines[0], " 1.1e-06 " + lines[1].split(" ", 2)[2]] + lines[2:],
     "line 2: .* twice, with 1.1e-06 and 1e-06"),
    (lambda lines: [lines[0], " -nan " + lines[1].split(" ", 2)[2]] + lines[2:],
     "line 2: .* twice, with nan and 1e-06")])
def test_garbled_contributions(tmp_path, edit, words):
    lines = parts_lines(tmp_path)
    (tmp_path / noise.PARTS).write_text("\n".join(edit(lines)) + "\n")
    refused(tmp_path, words)


def test_missing_contributions(tmp_path):
    write_spectrum(tmp_path, deck_hz(), [1e-7, 1e-7])
    refused(tmp_path, "no noise contributions")


# ------------------------------------------------------------------------------
#  noise deck on a stand-in stage
# ------------------------------------------------------------------------------

STAND_IN = ".param vdd=1.8 vcm_v=1.2 ibias_a=10u\n.include {path}\n"


def run(tmp_path, edit=None, case="stage_linear.spice", header=None):
    if header is None:
        header = STAND_IN.format(path=os.path.join(CASES, case))
    spice = run_bench(tmp_path, "noise", header, edit=edit)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    post = subprocess.run([sys.executable, "-m", "glelayout.measure.noise"], capture_output=True, text=True,
                          cwd=ROOT, env=env)
    return figures(post.stdout), spice, post


def resistor_formula_uv(record):
    """Both sides of (1 + K1 + F2' + 10 F3') kT/C, times the share of a
    one-pole spectrum at 1/(2 pi R C) that falls from 10 Hz to 500 kHz."""
    stage, drawn, kelvin = record["stage"], record["drawn"], record["noise"]["temperature_k"]
    weight = 1 + drawn["k1"] + drawn["f2"] + 10 * drawn["f3"]
    tau = stage["r_ohm"] * stage["c_f"]
    share = 2 / math.pi * (math.atan(2 * math.pi * noise.HIGH_HZ * tau) - math.atan(2 * math.pi * noise.LOW_HZ * tau))
    return math.sqrt(2 * weight * BOLTZMANN * kelvin / stage["c_f"] * share) * 1e6


def test_stand_in_against_the_resistor_formula(tmp_path):
    with open(RECORD, "rb") as handle:
        record = tomllib.load(handle)
    found, spice, post = run(tmp_path)
    assert list(found) == list(noise.FIGURES), spice.stdout[-2000:] + post.stderr
    formula = resistor_formula_uv(record)
    assert 20 * math.log10(found["vn_uv"] / formula) == pytest.approx(0, abs=0.5)
    assert 20 * math.log10(found["vn_uv"] / record["noise"]["vn_uv"]) == pytest.approx(0, abs=0.5)
    assert found["dr_db"] == pytest.approx(record["noise"]["dr_db"], abs=0.5)


def test_stand_in_against_ngspice_integration(tmp_path):
    # ngspice's own totals of the two sweeps, with the 100 to 101 kHz gap
    # between them added by the trapezoid rule
    totals = "\nsetplot noise2\nprint onoise_total\nsetplot noise4\nprint onoise_total\n.endc"
    found, spice, post = run(tmp_path, edit=lambda body: body.replace("\n.endc", totals, 1))
    parts = [float(value) for value in re.findall(r"^onoise_total = ([-+.0-9e]+)$", spice.stdout, re.M)]
    assert len(parts) == 2, spice.stdout[-2000:]
    hz, density = noise.read(str(tmp_path / "noise.dat"))
    at = hz.index(100e3)
    gap = noise.integrate(hz[at:at + 2], density[at:at + 2])
    assert found["vn_uv"] == pytest.approx(math.sqrt(parts[0] ** 2 + parts[1] ** 2 + gap) * 1e6, rel=1e-4)


def test_deck_swept_past_500_khz(tmp_path):
    found, _, post = run(tmp_path, edit=lambda body: body.replace("lin 400 101k 500k", "lin 400 101k 600k"))
    assert post.returncode != 0 and found == {}
    assert "not from 10 to 500000 Hz" in post.stderr


def test_deck_without_spectrum(tmp_path):
    found, _, post = run(tmp_path, edit=lambda body: body.replace("wrdata noise.dat", "* "))
    assert post.returncode != 0 and found == {}
    assert "no noise data" in post.stderr


def test_stand_in_with_noiseless_ota(tmp_path):
    found, spice, post = run(tmp_path)
    assert found["mos_noise_share"] == 0, spice.stdout[-2000:] + post.stderr


def test_stand_in_with_known_mos_noise(tmp_path):
    # 8/3 kT gm of the nfet and 4 kT / R of each resistor, at x1p or x1n
    # through the same R and load: gm R / (3 + gm R) with gm R = 1
    found, spice, post = run(tmp_path, case="stage_mos_noise.spice")
    assert found["mos_noise_share"] == pytest.approx(0.25, rel=1e-3), spice.stdout[-2000:] + post.stderr


def test_stand_in_with_a_nan_resistor(tmp_path):
    # the common-mode resistor is left out of the second sweep, where
    # ngspice integrates it as nan
    with open(RECORD, "rb") as handle:
        record = tomllib.load(handle)
    found, spice, post = run(tmp_path, case="stage_common_mode_nan.spice")
    first, second = noise.read_parts(str(tmp_path / noise.PARTS))
    resistor = "onoise_total_r.xdut.rcm"
    assert not math.isnan(first[resistor]) and not math.isnan(first["onoise_total"])
    assert math.isnan(second[resistor]) and math.isnan(second["onoise_total"]), spice.stdout[-2000:]
    assert list(found) == list(noise.FIGURES), post.stderr
    assert found["mos_noise_share"] == 0
    assert 20 * math.log10(found["vn_uv"] / resistor_formula_uv(record)) == pytest.approx(0, abs=0.5)


def test_deck_without_contributions(tmp_path):
    found, _, post = run(tmp_path, edit=lambda body: body.replace("wrdata noise_parts.dat", "* "))
    assert post.returncode != 0 and found == {}
    assert "no noise contributions" in post.stderr


def test_deck_without_summary(tmp_path):
    # without a summary at every point ngspice keeps no device's density
    found, _, post = run(tmp_path, edit=lambda body: body.replace(" 100k 1\n", " 100k\n").replace(" 500k 1\n", " 500k\n"))
    assert post.returncode != 0 and found == {}
    assert "no device's noise contribution" in post.stderr


# ------------------------------------------------------------------------------
#  flf_stage1 at tt against the resistor formula and ngspice's total
# ------------------------------------------------------------------------------

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_LIBRARY = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
STAGE = os.path.join(ROOT, "build", "spice", "flf_stage1.spice")

KIT = """.lib {library} tt
.temp 27
.param vdd=1.8
.include {root}/design/ota_miller.param
.include {stage}
"""


@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory):
    """One noise run of the schematic at tt and 27 C, the post script's
    figures and the run's own reading of its files."""
    for path, what in ((STAGE, "is not built; run make first"), (KIT_LIBRARY, "is missing")):
        if not os.path.isfile(path):
            pytest.fail(f"{path} {what}")
    folder = tmp_path_factory.mktemp("schematic")
    found, spice, post = run(folder, header=KIT.format(library=KIT_LIBRARY, root=ROOT, stage=STAGE))
    assert list(found) == list(noise.FIGURES), spice.stdout[-2000:] + spice.stderr[-2000:] + post.stderr
    return found, noise.measure(str(folder / "noise.dat")), folder


def test_schematic_resistor_part_against_the_formula(schematic_run):
    with open(RECORD, "rb") as handle:
        record = tomllib.load(handle)
    _, result, _ = schematic_run
    resistor_uv = math.sqrt(result.power_v2["resistor"]) * 1e6
    assert 20 * math.log10(resistor_uv / record["noise"]["vn_uv"]) == pytest.approx(0, abs=0.5)


def test_schematic_sweeps_against_the_spectrum(schematic_run):
    # every device a number, and each sweep's devices against its
    # onoise_total squared and the integral of onoise_spectrum over it
    found, result, folder = schematic_run
    hz, density = noise.read(str(folder / noise.DATA))
    sweeps = noise.read_parts(str(folder / noise.PARTS))
    for values, spectrum in zip(sweeps, noise.spans(hz, density)):
        parts = sum(values[name] ** 2 for name, _ in noise.devices(list(values)))
        assert parts == pytest.approx(values["onoise_total"] ** 2, rel=1e-6, abs=0)
        assert parts == pytest.approx(spectrum, rel=1e-4, abs=0)
    power = sum(result.power_v2.values())
    assert found["mos_noise_share"] == pytest.approx(result.power_v2["mos"] / power, rel=1e-5)
