# ==============================================================================
#  test_noise.py    Noise integration and the noise deck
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
from glelayout import noise

BOLTZMANN = 1.380649e-23
RECORD = os.path.join(ROOT, "design", "flf_stage1.toml")


def dense_hz(low=noise.LOW_HZ, high=noise.HIGH_HZ, per_decade=100):
    count = int(round(per_decade * math.log10(high / low)))
    return np.geomspace(low, high, count + 1)


def write_spectrum(path, hz, density, header="frequency onoise_spectrum"):
    lines = [" " + header] + [f" {f:.10e} {d:.10e}" for f, d in zip(hz, density)]
    path.write_text("\n".join(lines) + "\n")


def refused(path, words):
    with pytest.raises(noise.NoiseError, match=words):
        noise.measure(str(path))


# ------------------------------------------------------------------------------
#  Integration against the formula
# ------------------------------------------------------------------------------

def test_white_noise():
    hz = dense_hz()
    found = noise.integrate(hz, np.full(len(hz), 1e-7))
    assert found == pytest.approx(1e-14 * (noise.HIGH_HZ - noise.LOW_HZ), rel=1e-4)


def test_flicker_noise():
    # 1 uV/sqrt(Hz) at 1 Hz falling as 1/f in power: 1e-12 ln(500 kHz / 10 Hz)
    hz = dense_hz()
    found = noise.integrate(hz, 1e-6 / np.sqrt(hz))
    assert found == pytest.approx(1e-12 * math.log(noise.HIGH_HZ / noise.LOW_HZ), rel=1e-9)


def test_figures_from_a_flat_spectrum(tmp_path):
    # 200 nV/sqrt(Hz) over the band: 141.42 uV and 20 log10(0.42426 V / vn)
    hz = dense_hz()
    write_spectrum(tmp_path / "noise.dat", hz, np.full(len(hz), 2e-7))
    found = noise.measure(str(tmp_path / "noise.dat"))
    vn = 2e-7 * math.sqrt(noise.HIGH_HZ - noise.LOW_HZ)
    assert found.vn_uv == pytest.approx(vn * 1e6, rel=1e-4)
    assert found.dr_db == pytest.approx(20 * math.log10(0.6 / math.sqrt(2) / vn), abs=1e-3)


@pytest.mark.parametrize("low, high, accepted", [
    (10.0, 500e3, True),
    (10.0, 500.001e3, False),
    (10.0, 499.999e3, False),
    (9.9999, 500e3, False),
    (10.0001, 500e3, False)])
def test_band_bounds(tmp_path, low, high, accepted):
    hz = dense_hz(low, high)
    write_spectrum(tmp_path / "noise.dat", hz, np.full(len(hz), 1e-7))
    if accepted:
        noise.measure(str(tmp_path / "noise.dat"))
    else:
        refused(tmp_path / "noise.dat", "not from 10 to 500000 Hz")


def with_gap(hz, at, ratio):
    """The sweep with one step from at to at times ratio."""
    kept = hz[(hz < at) | (hz > at * ratio)]
    return np.sort(np.concatenate([kept, [at, at * ratio]]))


@pytest.mark.parametrize("ratio, accepted", [(1.0501, False), (1.0499, True)])
def test_step_just_past_the_limit(tmp_path, ratio, accepted):
    hz = with_gap(dense_hz(), 1000, ratio)
    write_spectrum(tmp_path / "noise.dat", hz, np.full(len(hz), 1e-7))
    if accepted:
        noise.measure(str(tmp_path / "noise.dat"))
    else:
        refused(tmp_path / "noise.dat", "wider than a factor of 1.05")


@pytest.mark.parametrize("first, second, named", [(1.08, 1.06, "from 100 to 108 Hz"),
                                                  (1.06, 1.08, "from 10000 to 10800 Hz")])
def test_widest_step_is_named(tmp_path, first, second, named):
    hz = with_gap(with_gap(dense_hz(), 100, first), 1e4, second)
    write_spectrum(tmp_path / "noise.dat", hz, np.full(len(hz), 1e-7))
    refused(tmp_path / "noise.dat", named)


@pytest.mark.parametrize("edit, words", [
    (lambda lines: ["frequency inoise_spectrum"] + lines[1:], "not the header"),
    (lambda lines: lines[:100] + [" 1.0e+02 -nan"] + lines[101:], "not a number"),
    (lambda lines: lines[:100] + [" 1.0e+02"] + lines[101:], "1 columns"),
    (lambda lines: lines[:100] + [" 1.0e+02 -1.0e-07"] + lines[101:], "negative"),
    (lambda lines: lines[:100] + lines[101:102] + lines[100:101] + lines[102:], "do not rise"),
    (lambda lines: lines[:1], "at least two")])
def test_garbled_spectrum(tmp_path, edit, words):
    hz = dense_hz()
    path = tmp_path / "noise.dat"
    write_spectrum(path, hz, np.full(len(hz), 1e-7))
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    refused(path, words)


def test_missing_spectrum(tmp_path):
    refused(tmp_path / "noise.dat", "no noise data")


# ------------------------------------------------------------------------------
#  noise deck on a stand-in stage
# ------------------------------------------------------------------------------

STAND_IN = ".param vdd=1.8 vcm_v=1.2 ibias_a=10u\n.include {path}\n"


def run(tmp_path, edit=None):
    header = STAND_IN.format(path=os.path.join(CASES, "stage_linear.spice"))
    spice = run_bench(tmp_path, "noise", header, edit=edit)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    post = subprocess.run([sys.executable, "-m", "glelayout.noise"], capture_output=True, text=True,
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
