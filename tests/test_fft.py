# ==============================================================================
#  test_fft.py    HD3 post script and the hd3 deck
# ==============================================================================

import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from decks import CASES, ROOT, figures, run_bench
from glelayout.measure import fft

F_HZ = 500e3


# ------------------------------------------------------------------------------
#  Synthetic captures
# ------------------------------------------------------------------------------

def tones_at(time, tones):
    return sum(peak * np.sin(2 * math.pi * hz * time + 0.3 * number)
               for number, (hz, peak) in enumerate(tones.items()))


def uneven_times(end_s, steps_per_period):
    """Time points from 0 to end_s whose steps swing by 30 % about the mean,
    as a simulator's do."""
    mean = 1 / F_HZ / steps_per_period
    count = int(round(end_s / mean))
    steps = mean * (1 + 0.3 * np.sin(1.7 * np.arange(count)))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time * end_s / time[-1]


def write_capture(folder, tones, periods=4, settle_us=7.0, target_vpp=1.0, end_us=None, time=None):
    if time is None:
        end_s = (end_us if end_us is not None else settle_us + periods / F_HZ * 1e6) * 1e-6
        time = uneven_times(end_s, 400)
    lines = [" time vout"] + [f" {t:.12e} {v:.12e}" for t, v in zip(time, tones_at(time, tones))]
    (folder / fft.DATA).write_text("\n".join(lines) + "\n")
    (folder / fft.SETUP).write_text(f"f_hz = {F_HZ:g}\nperiods = {periods:g}\n"
                                    f"settle_us = {settle_us:g}\ntarget_vpp = {target_vpp:g}\n")


def tones(hd2_dbc=-90.0, hd3_dbc=-80.0, **more):
    """0.5 V peak at 500 kHz with its second and third harmonics, and more
    tones given as bin=dBc in a four-period window."""
    found = {F_HZ: 0.5, 2 * F_HZ: 0.5 * 10 ** (hd2_dbc / 20), 3 * F_HZ: 0.5 * 10 ** (hd3_dbc / 20)}
    for name, level in more.items():
        found[int(name[3:]) * F_HZ / 4] = 0.5 * 10 ** (level / 20)
    return found


def refused(folder, words):
    with pytest.raises(fft.FftError, match=words):
        fft.measure(str(folder))


# ------------------------------------------------------------------------------
#  Post script on synthetic captures
# ------------------------------------------------------------------------------

def test_known_harmonics(tmp_path):
    write_capture(tmp_path, tones(hd2_dbc=-97.0, hd3_dbc=-83.0))
    result = fft.measure(str(tmp_path))
    assert result.hd3_dbc == pytest.approx(-83.0, abs=0.01)
    assert result.hd2_dbc == pytest.approx(-97.0, abs=0.01)
    assert result.vout_vpp == pytest.approx(1.0, rel=1e-6)


def test_third_harmonic_far_down(tmp_path):
    write_capture(tmp_path, tones(hd3_dbc=-110.0))
    assert fft.measure(str(tmp_path)).hd3_dbc == pytest.approx(-110.0, abs=0.05)


def test_non_coherent_four_periods(tmp_path):
    # the signal at 510 kHz in the window of four 500 kHz periods
    write_capture(tmp_path, {1.02 * F_HZ: 0.5, 3.06 * F_HZ: 0.5e-4})
    refused(tmp_path, "not coherent")


def test_slightly_off_frequency(tmp_path):
    # 1e-4 off: the leakage beside the third harmonic is about -98 dBc
    write_capture(tmp_path, {1.0001 * F_HZ: 0.5, 3.0003 * F_HZ: 0.5 * 10 ** (-90 / 20)})
    refused(tmp_path, "not coherent or not settled")


@pytest.mark.parametrize("name", ["bin11", "bin13"])
@pytest.mark.parametrize("below, accepted", [(24.9, False), (25.1, True)])
def test_neighbour_of_the_third_harmonic(tmp_path, name, below, accepted):
    write_capture(tmp_path, tones(hd3_dbc=-80.0, **{name: -80.0 - below}))
    if accepted:
        assert fft.measure(str(tmp_path)).hd3_dbc == pytest.approx(-80.0, abs=0.01)
    else:
        refused(tmp_path, "not coherent or not settled")


@pytest.mark.parametrize("high, low", [("bin11", "bin13"), ("bin13", "bin11")])
def test_larger_neighbour_decides(tmp_path, high, low):
    write_capture(tmp_path, tones(hd3_dbc=-80.0, **{high: -104.9, low: -140.0}))
    refused(tmp_path, "only 24.9 dB above")


@pytest.mark.parametrize("name", ["bin7", "bin8"])
@pytest.mark.parametrize("level, accepted", [(0.1, False), (-0.1, True)])
def test_fundamental_must_be_the_largest_tone(tmp_path, name, level, accepted):
    # bin 8 is the second harmonic, bin 7 a tone beside it
    more = {"hd2_dbc": level} if name == "bin8" else {name: level}
    write_capture(tmp_path, tones(**more), target_vpp=1.0)
    if accepted:
        assert fft.measure(str(tmp_path)).hd3_dbc == pytest.approx(-80.0, abs=0.01)
    else:
        refused(tmp_path, f"largest tone is in bin {name[3:]}")


@pytest.mark.parametrize("vpp, accepted", [(1.0101, False), (1.0099, True), (0.9899, False), (0.9901, True)])
def test_amplitude_against_the_deck(tmp_path, vpp, accepted):
    write_capture(tmp_path, {F_HZ: vpp / 2, 3 * F_HZ: vpp / 2 * 1e-4})
    if accepted:
        assert fft.measure(str(tmp_path)).vout_vpp == pytest.approx(vpp, rel=1e-6)
    else:
        refused(tmp_path, "Vpp, not within 1%")


@pytest.mark.parametrize("periods", [3, 4.5])
def test_window_of_too_few_or_part_periods(tmp_path, periods):
    write_capture(tmp_path, tones(), periods=periods)
    refused(tmp_path, "whole number of at least 4")


@pytest.mark.parametrize("gap, accepted", [(1.002, False), (0.998, True)])
def test_widest_step(tmp_path, gap, accepted):
    # even steps of a 400th of a period, and one of about a 50th at 11 us
    period = 1 / F_HZ
    before = np.arange(0, 11e-6, period / 400)
    after = np.arange(before[-1] + gap * period / 50, 15e-6, period / 400)
    time = np.concatenate([before, after, [15e-6]])
    write_capture(tmp_path, tones(hd3_dbc=-60.0), time=time)
    if accepted:
        assert fft.measure(str(tmp_path)).hd3_dbc == pytest.approx(-60.0, abs=0.05)
    else:
        refused(tmp_path, "more than a 50th of the")


def test_capture_ending_before_the_window(tmp_path):
    write_capture(tmp_path, tones(), end_us=14.9)
    refused(tmp_path, "not over the window from 7 to 15 us")


@pytest.mark.parametrize("first_us, accepted", [(7.001, False), (6.99, True)])
def test_capture_starting_inside_the_window(tmp_path, first_us, accepted):
    time = uneven_times(15e-6, 400)
    write_capture(tmp_path, tones(), time=time[time >= first_us * 1e-6])
    if accepted:
        assert fft.measure(str(tmp_path)).hd3_dbc == pytest.approx(-80.0, abs=0.01)
    else:
        refused(tmp_path, "not over the window from 7 to 15 us")


def test_missing_data(tmp_path):
    write_capture(tmp_path, tones())
    (tmp_path / fft.DATA).unlink()
    refused(tmp_path, "no transient data")


def test_missing_setup(tmp_path):
    write_capture(tmp_path, tones())
    (tmp_path / fft.SETUP).unlink()
    refused(tmp_path, "no capture settings")


@pytest.mark.parametrize("text, words", [
    ("f_hz = 500000\nperiods = 4\nsettle_us = 7\n", "no target_vpp"),
    ("f_hz = 500000\nf_hz = 500000\nperiods = 4\nsettle_us = 7\ntarget_vpp = 1\n", "given once"),
    ("f_hz = 500000\nperiods = 4\nsettle_us = 7\ntarget_vpp = 1\nstep = 5n\n", "given once"),
    ("f_hz = 500k\nperiods = 4\nsettle_us = 7\ntarget_vpp = 1\n", "not a number"),
    ("f_hz = 500000\nperiods = nan\nsettle_us = 7\ntarget_vpp = 1\n", "not a number"),
    ("f_hz = 500000\nperiods = 4\nsettle_us = 7\ntarget_vpp = 0\n", "not positive")])
def test_garbled_setup(tmp_path, text, words):
    write_capture(tmp_path, tones())
    (tmp_path / fft.SETUP).write_text(text)
    refused(tmp_path, words)


@pytest.mark.parametrize("edit, words", [
    (lambda lines: ["time v(x1p)"] + lines[1:], "not the header"),
    (lambda lines: lines[:500] + [" 5.0e-06 nan(ind)"] + lines[501:], "not a number"),
    (lambda lines: lines[:500] + [" 5.0e-06"] + lines[501:], "1 columns"),
    (lambda lines: lines[:1], "no time points")])
def test_garbled_data(tmp_path, edit, words):
    write_capture(tmp_path, tones())
    path = tmp_path / fft.DATA
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    refused(tmp_path, words)


def test_post_without_data_prints_nothing(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    post = subprocess.run([sys.executable, "-m", "glelayout.measure.fft"], capture_output=True, text=True, cwd=ROOT, env=env)
    assert post.returncode != 0 and figures(post.stdout) == {}


# ------------------------------------------------------------------------------
#  hd3 deck on stand-in stages
# ------------------------------------------------------------------------------

STAND_IN = ".param vdd=1.8 vcm_v=1.2 ibias_a=10u ota_a1={a1} ota_a3={a3}\n.include {path}\n"

# stand-in resistors: feedback, input, x2 and the tee seen from the summing node
R_F, R_IN, R_X2 = 159966.0, 7998.29, 227951.0
R_TEE = 163965.0 + 71984.6 * 7998.29 / (71984.6 + 7998.29)


def run(tmp_path, case, params="", edit=None, a1=1000, a3=0):
    header = STAND_IN.format(a1=a1, a3=a3, path=os.path.join(CASES, case))
    spice = run_bench(tmp_path, "hd3", header, params, edit)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    post = subprocess.run([sys.executable, "-m", "glelayout.measure.fft"], capture_output=True, text=True, cwd=ROOT, env=env)
    return figures(post.stdout), spice, post


def cubic_hd3_dbc(a1, a3, vout_pk):
    """HD3 of y = a1 e + a3 e^3 in the stand-in's resistive loop.

    The summing nodes give e = alpha v - beta y, with alpha = G_in / sum G and
    beta = G_f / sum G, so to third order y = c1 v + c3 v^3 with
    c1 = a1 alpha / (1 + a1 beta) and c3 = a3 alpha^3 / (1 + a1 beta)^4.
    The deck drives v = V sin(w t) with V = vout_pk / c1 from its AC pass, and
    HD3 = (c3 V^3 / 4) / (c1 V + 3 c3 V^3 / 4)."""
    total = 1 / R_F + 1 / R_IN + 1 / R_X2 + 1 / R_TEE
    alpha, beta = 1 / R_IN / total, 1 / R_F / total
    c1 = a1 * alpha / (1 + a1 * beta)
    c3 = a3 * alpha ** 3 / (1 + a1 * beta) ** 4
    drive = vout_pk / c1
    return 20 * math.log10(c3 * drive ** 3 / 4 / (c1 * drive + 0.75 * c3 * drive ** 3))


@pytest.mark.parametrize("a3", [7.2e6, 2.3e6])
def test_cubic_stand_in_by_hand(tmp_path, a3):
    found, spice, post = run(tmp_path, "stage_cubic.spice", a3=a3)
    assert list(found) == list(fft.FIGURES), spice.stdout[-2000:] + post.stderr
    assert found["hd3_dbc"] == pytest.approx(cubic_hd3_dbc(1000, a3, 0.5), abs=0.5)
    assert found["vout_vpp"] == pytest.approx(1.0, rel=1e-3)
    # an odd nonlinearity in a balanced loop has no second harmonic
    assert found["hd2_dbc"] < -200


def test_deck_with_a_non_coherent_source(tmp_path):
    # the source at 510 kHz, the window still four 500 kHz periods
    found, spice, post = run(tmp_path, "stage_cubic.spice", a3=7.2e6,
                             edit=lambda body: body.replace("sin(0 {drive_pk} {f_hz}", "sin(0 {drive_pk} 510k"))
    assert post.returncode != 0 and found == {}, spice.stdout[-2000:]
    assert "not coherent" in post.stderr


def test_deck_cut_short(tmp_path):
    found, _, post = run(tmp_path, "stage_cubic.spice", a3=7.2e6,
                         edit=lambda body: body.replace("tran 10n $&tstop", "tran 10n 12u"))
    assert post.returncode != 0 and found == {}
    assert "not over the window" in post.stderr


def test_deck_without_data(tmp_path):
    found, _, post = run(tmp_path, "stage_cubic.spice", a3=7.2e6,
                         edit=lambda body: body.replace("wrdata hd3.dat vout", ""))
    assert post.returncode != 0 and found == {}
    assert "no transient data" in post.stderr


def start_up_residue_dbc(folder):
    """Largest bin beside the harmonics over the first four periods of the
    capture, from t = 0."""
    time, value = fft.read_data(os.path.join(folder, fft.DATA))
    grid = np.arange(4 * fft.GRID_PER_PERIOD) / (fft.GRID_PER_PERIOD * F_HZ)
    amplitude = fft.amplitudes(fft.resample(time, value, grid))
    beside = [amplitude[k] for k in range(1, len(amplitude)) if k % 4]
    return 20 * math.log10(max(beside) / amplitude[4])


def test_start_phase_leaves_no_step(tmp_path):
    # With R C = 1.297 us the slow pole's step from a sine started at zero
    # phase reads -13 dBc over the first four periods, and -105 dBc from the
    # deck's start phase
    run(tmp_path, "stage_linear.spice")
    assert start_up_residue_dbc(tmp_path) < -90
    zero = tmp_path / "zero"
    zero.mkdir()
    run(zero, "stage_linear.spice", edit=lambda body: body.replace("alterparam drive_deg", "* "))
    assert start_up_residue_dbc(zero) > -40


@pytest.mark.parametrize("vin_cm_mv, idac_ua", [(-100, 10), (100, 0), (0, 10)])
def test_input_common_mode_and_dac_current(tmp_path, vin_cm_mv, idac_ua):
    # Each summing node sits alpha vin_cm - idac / sum G off vcm, with the
    # stand-in's outputs held at vcm
    show = "op\nlet sum_cm_mv = ((v(iip)+v(iin))/2-v(vcm))*1000\nprint sum_cm_mv\n"
    _, spice, _ = run(tmp_path, "stage_linear.spice", f".param vin_cm_mv={vin_cm_mv} idac_ua={idac_ua}",
                      edit=lambda body: body.replace("* gain at 1 Hz", show))
    total = 1 / R_F + 1 / R_IN + 1 / R_X2 + 1 / R_TEE
    expected = (vin_cm_mv / 1000 / R_IN - idac_ua * 1e-6) / total * 1000
    shift = float(re.search(r"^sum_cm_mv = ([-+.0-9e]+)$", spice.stdout, re.M).group(1))
    assert shift == pytest.approx(expected, rel=1e-4)


# ------------------------------------------------------------------------------
#  flf_stage1 at tt against ngspice's fourier on the same run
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

# harmonic, frequency, magnitude, phase, normalised magnitude and phase
FOURIER_ROW = re.compile(r"^\s*(\d+)\s+[-+.0-9e]+\s+([-+.0-9e]+)\s+[-+.0-9e]+\s+[-+.0-9e]+\s+[-+.0-9e]+\s*$", re.M)


@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory):
    """One hd3 run of flf_stage1 at tt and 27 C with ngspice's fourier of
    the last period, and the post script's figures of the same run."""
    for path, what in ((STAGE, "is not built; run make first"), (KIT_LIBRARY, "is missing")):
        if not os.path.isfile(path):
            pytest.fail(f"{path} {what}")
    folder = tmp_path_factory.mktemp("schematic")
    header = KIT.format(library=KIT_LIBRARY, root=ROOT, stage=STAGE)
    spice = run_bench(folder, "hd3", header,
                      edit=lambda body: body.replace("wrdata hd3.dat vout", "wrdata hd3.dat vout\nfourier $&f_hz vout"))
    magnitude = {int(k): float(m) for k, m in FOURIER_ROW.findall(spice.stdout)}
    assert {1, 2, 3} <= set(magnitude), spice.stdout[-3000:] + spice.stderr[-2000:]
    return magnitude, fft.measure(str(folder))


def test_schematic_against_fourier(schematic_run):
    # fourier reads the last period alone, interpolated linearly onto 200
    # points, where glelayout.measure.fft reads all four
    magnitude, result = schematic_run
    assert result.hd3_dbc == pytest.approx(20 * math.log10(magnitude[3] / magnitude[1]), abs=1.0)


@pytest.mark.xfail(strict=True, reason="listed miss: 6 us after the start the residue of the distortion "
                   "products' own start-up lies near -133 dBc in the bins around the second harmonic, so "
                   "the balanced stage's HD2 reads -133.5 dBc where fourier over the last period reads "
                   "-163 dBc; HD2 is no row, and HD3 stands 30 dB or more above the same residue")
def test_schematic_hd2_against_fourier(schematic_run):
    magnitude, result = schematic_run
    assert result.hd2_dbc == pytest.approx(20 * math.log10(magnitude[2] / magnitude[1]), abs=1.0)
