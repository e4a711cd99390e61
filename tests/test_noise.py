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
from glelayout import noise

BOLTZMANN = 1.380649e-23
RECORD = os.path.join(ROOT, "design", "flf_stage1.toml")

# contributions as ngspice names them in the bench's stage
NFET = "onoise.m.xdut.x27.msky130_fd_pr__nfet_01v8"
PFET = "onoise.m.xdut.x6.msky130_fd_pr__pfet_01v8"
RESISTOR = "onoise_r.xdut.x5.x0.rbody"


def dense_hz(low=noise.LOW_HZ, high=noise.HIGH_HZ, per_decade=100):
    count = int(round(per_decade * math.log10(high / low)))
    return np.geomspace(low, high, count + 1)


def write_spectrum(path, hz, density, header="frequency onoise_spectrum", parts=True):
    """The output spectrum and, unless parts is false, one resistor beside
    it that makes all of its noise."""
    lines = [" " + header] + [f" {f:.10e} {d:.10e}" for f, d in zip(hz, density)]
    path.write_text("\n".join(lines) + "\n")
    if parts:
        write_parts(path.parent / noise.PARTS, hz, {RESISTOR: density})


def write_parts(path, hz, columns, split_hz=100e3):
    """Contributions as the deck writes them, the header again at the
    second sweep."""
    header = " frequency " + " ".join(columns)
    lines = [header]
    for row, f in enumerate(hz):
        if f > split_hz and hz[row - 1] <= split_hz:
            lines.append(header)
        lines.append(" " + " ".join(f"{value:.10e}" for value in [f] + [column[row] for column in columns.values()]))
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
#  MOS share from the contributions
# ------------------------------------------------------------------------------

def measure_parts(tmp_path, columns, total=None):
    """The figures of a flat spectrum whose contributions are flat densities
    in V/sqrt(Hz); the total is their sum in power unless given."""
    hz = dense_hz()
    if total is None:
        total = math.sqrt(sum(value ** 2 for value in columns.values()))
    write_spectrum(tmp_path / "noise.dat", hz, np.full(len(hz), total), parts=False)
    write_parts(tmp_path / noise.PARTS, hz, {name: np.full(len(hz), value) for name, value in columns.items()})
    return noise.measure(str(tmp_path / "noise.dat"))


@pytest.mark.parametrize("columns, mos", [
    ({NFET: 3e-7, RESISTOR: 1e-7}, 0.9),
    ({RESISTOR: 1e-7, NFET: 3e-7}, 0.9),
    ({NFET: 1e-7, RESISTOR: 3e-7}, 0.1),
    ({RESISTOR: 3e-7, NFET: 1e-7}, 0.1)])
def test_share_of_two_kinds_in_both_orders(tmp_path, columns, mos):
    found = measure_parts(tmp_path, columns)
    assert found.mos_noise_share == pytest.approx(mos, rel=1e-6)
    assert found.power_v2["resistor"] / found.power_v2["mos"] == pytest.approx((1 - mos) / mos, rel=1e-6)


def test_share_of_both_fets(tmp_path):
    found = measure_parts(tmp_path, {NFET: 2e-7, PFET: 1e-7, RESISTOR: 2e-7})
    assert found.mos_noise_share == pytest.approx(5 / 9, rel=1e-6)


def test_share_without_mos(tmp_path):
    assert measure_parts(tmp_path, {RESISTOR: 2e-7, "onoise_r.xdut.x7.x0.rhead": 1e-7}).mos_noise_share == 0


def test_generators_inside_their_device(tmp_path):
    # each device's generators add up to its own sum, which alone counts
    columns = {NFET: 5e-7, NFET + ".1overf": 4e-7, NFET + ".id": 3e-7,
               RESISTOR: 5e-7, RESISTOR + "_thermal": 5e-7, RESISTOR + "_1overf": 0.0}
    found = measure_parts(tmp_path, columns, total=math.sqrt(5e-7 ** 2 + 5e-7 ** 2))
    assert found.mos_noise_share == pytest.approx(0.5, rel=1e-6)


def test_generator_of_a_missing_device_counts_once(tmp_path):
    found = measure_parts(tmp_path, {NFET + ".1overf": 3e-7, RESISTOR: 1e-7})
    assert found.mos_noise_share == pytest.approx(0.9, rel=1e-6)


@pytest.mark.parametrize("power, accepted", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_sum_against_total_at_the_limit(tmp_path, power, accepted):
    # the parts carry the given multiple of the total's noise power
    columns = {NFET: 2e-7 * math.sqrt(power), RESISTOR: 1e-7 * math.sqrt(power)}
    total = math.sqrt(2e-7 ** 2 + 1e-7 ** 2)
    if accepted:
        assert measure_parts(tmp_path, columns, total).mos_noise_share == pytest.approx(0.8 * power, rel=1e-6)
    else:
        with pytest.raises(noise.NoiseError, match=f"add up to {100 * power:.3f} % of ngspice's total"):
            measure_parts(tmp_path, columns, total)


@pytest.mark.parametrize("name, words", [
    ("onoise_d.xdut.x40.d0", "a device of element d, neither mos nor resistor"),
    ("onoise.q.xdut.x41.q0", "a device of element q, neither mos nor resistor"),
    ("onoise_c1", "a device of element c, neither mos nor resistor"),
    ("vout", "not a noise contribution"),
    ("onoise", "not a noise contribution"),
    ("onoise-m.xdut.x27", "not a noise contribution")])
def test_contribution_that_cannot_be_classed(tmp_path, name, words):
    with pytest.raises(noise.NoiseError, match=words):
        measure_parts(tmp_path, {NFET: 2e-7, name: 1e-7, RESISTOR: 1e-7})


def test_no_device_among_the_columns(tmp_path):
    with pytest.raises(noise.NoiseError, match="no device's noise contribution"):
        measure_parts(tmp_path, {"onoise_spectrum": 1e-7}, total=1e-7)


def parts_lines(tmp_path):
    measure_parts(tmp_path, {NFET: 2e-7, RESISTOR: 1e-7})
    return (tmp_path / noise.PARTS).read_text().splitlines()


@pytest.mark.parametrize("edit, words", [
    (lambda lines: [line.replace(" frequency ", " freq ", 1) for line in lines], "not a header that begins"),
    (lambda lines: [lines[0].replace("x27", "x28")] + lines[1:], "differs from the first one"),
    (lambda lines: lines[:100] + [lines[100] + " 1.0e-07"] + lines[101:], "4 columns, 3 expected"),
    (lambda lines: lines[:100] + [lines[100].rsplit(" ", 1)[0]] + lines[101:], "2 columns, 3 expected"),
    (lambda lines: lines[:100] + [lines[100].rsplit(" ", 1)[0] + " 1.0e-0x7"] + lines[101:], "not a number"),
    (lambda lines: lines[:100] + [lines[100].rsplit(" ", 1)[0] + " nan"] + lines[101:], "negative or not a number"),
    (lambda lines: lines[:100] + [lines[100].rsplit(" ", 1)[0] + " -1.0e-07"] + lines[101:], "negative or not a number"),
    (lambda lines: lines[:100] + lines[101:], "not on the frequencies of the output spectrum"),
    (lambda lines: lines[:1], "no data under the header"),
    (lambda lines: [], "not a header that begins")])
def test_garbled_contributions(tmp_path, edit, words):
    lines = parts_lines(tmp_path)
    (tmp_path / noise.PARTS).write_text("\n".join(edit(lines)) + "\n")
    refused(tmp_path / "noise.dat", words)


def test_contributions_on_other_frequencies(tmp_path):
    parts_lines(tmp_path)
    hz = dense_hz()
    hz[200] *= 1.001
    write_parts(tmp_path / noise.PARTS, hz, {NFET: np.full(len(hz), 2e-7), RESISTOR: np.full(len(hz), 1e-7)})
    refused(tmp_path / "noise.dat", "not on the frequencies of the output spectrum")


def test_missing_contributions(tmp_path):
    hz = dense_hz()
    write_spectrum(tmp_path / "noise.dat", hz, np.full(len(hz), 1e-7), parts=False)
    refused(tmp_path / "noise.dat", "no noise contributions")


# ------------------------------------------------------------------------------
#  noise deck on a stand-in stage
# ------------------------------------------------------------------------------

STAND_IN = ".param vdd=1.8 vcm_v=1.2 ibias_a=10u\n.include {path}\n"


def run(tmp_path, edit=None, case="stage_linear.spice", header=None):
    if header is None:
        header = STAND_IN.format(path=os.path.join(CASES, case))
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


def test_stand_in_with_noiseless_ota(tmp_path):
    found, spice, post = run(tmp_path)
    assert found["mos_noise_share"] == 0, spice.stdout[-2000:] + post.stderr


def test_stand_in_with_known_mos_noise(tmp_path):
    # 8/3 kT gm of the nfet and 4 kT / R of each resistor, at x1p or x1n
    # through the same R and load: gm R / (3 + gm R) with gm R = 1
    found, spice, post = run(tmp_path, case="stage_mos_noise.spice")
    assert found["mos_noise_share"] == pytest.approx(0.25, rel=1e-3), spice.stdout[-2000:] + post.stderr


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


def test_schematic_parts_against_the_total(schematic_run):
    found, result, folder = schematic_run
    hz, density = noise.read(str(folder / "noise.dat"))
    total = noise.integrate(hz, density)
    assert sum(result.power_v2.values()) == pytest.approx(total, rel=0.01)
    assert found["mos_noise_share"] == pytest.approx(result.power_v2["mos"] / total, rel=1e-5)
