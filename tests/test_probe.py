# ==============================================================================
#  test_probe.py    Loop figures from hand-built return ratios
# ==============================================================================

import math
import os
import re
import subprocess
import sys

import pytest

import loops
from glelayout.measure import probe

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+.0-9e]+)$", re.M)


def post(data=None, signoff_dir=None):
    """The bench's post script, as signoff runs it from the project's root."""
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    command = [sys.executable, "-m", "glelayout.measure.probe"] + ([str(data)] if data else [])
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=env)
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}, result


def close(value, expected, rel=1e-4):
    return value == pytest.approx(expected, rel=rel, abs=0)


# ------------------------------------------------------------------------------
#  Middlebrook combination
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gain, source, load", [
    (1000, 1e3, 1e6), (-50 + 20j, 2e4 - 3e4j, 1e3 + 5e2j), (3 - 4j, 1e-3, 1e9)])
def test_combination_gives_the_loop_gain(gain, source, load):
    # A driver -A v_x behind Zs into a load ZL gives tv = A + Zs/ZL and
    # ti = (A + 1) ZL/Zs, and the loop gain is A ZL/(Zs + ZL)
    tv = gain + source / load
    ti = (gain + 1) * load / source
    expected = gain * load / (source + load)
    assert abs(probe.combine(tv, ti) - expected) <= 1e-9 * abs(expected)


def test_combination_without_a_return_ratio():
    with pytest.raises(probe.ProbeError, match="tv \\+ ti \\+ 2 = 0"):
        probe.combine(-1.5, -0.5)


# ------------------------------------------------------------------------------
#  Margins
# ------------------------------------------------------------------------------

def test_three_poles_past_minus_180():
    # Three poles at 10 MHz and a gain of 12.3 cross 0 dB where
    # (1 + x^2)^1.5 = 12.3, x = 2.0805, with a phase of -3 atan(x) = -193.0
    # deg; a wrapped angle would read +167 deg
    x = math.sqrt(12.3 ** (2 / 3) - 1)
    margin = 180 - 3 * math.degrees(math.atan(x))
    assert round(margin, 1) == -13.0
    loop = probe.judge(*loops.poles(12.3, 10e6, 10e6, 10e6))
    assert close(loop.pm_deg, margin, rel=1e-3)
    assert close(loop.ugf_mhz, 10 * x)
    assert close(loop.dc_gain_db, 20 * math.log10(12.3), rel=1e-9)
    # below the UGF the phase reaches -180 deg at x = tan(60 deg), where the
    # gain is 12.3/8
    assert close(loop.gm_db, -20 * math.log10(12.3 / 8), rel=1e-3)


def test_three_poles_stable():
    # a gain of 4: x = 1.2328 and a margin of 27.1 deg; -180 deg at x = 1.732
    # where the gain is 4/8
    x = math.sqrt(4 ** (2 / 3) - 1)
    loop = probe.judge(*loops.poles(4, 10e6, 10e6, 10e6))
    assert close(loop.pm_deg, 180 - 3 * math.degrees(math.atan(x)), rel=1e-3)
    assert close(loop.gm_db, 20 * math.log10(2), rel=1e-3)


def test_one_pole_has_no_phase_crossing():
    # gain 1000, pole at 100 kHz: UGF at sqrt(1000^2 - 1) x 100 kHz, margin
    # 90 deg plus atan(1/999.9995); the gain margin falls back to the gain
    # below 0 dB at 10 GHz, 20 log(1e5/1000) = 40 dB
    loop = probe.judge(*loops.poles(1000, 1e5))
    root = math.sqrt(1000 ** 2 - 1)
    assert close(loop.ugf_mhz, root * 0.1)
    assert close(loop.pm_deg, 90 + math.degrees(math.atan(1 / root)), rel=1e-6)
    assert close(loop.gm_db, 20 * math.log10(math.hypot(1, 1e5) / 1000), rel=1e-9)


def test_positive_feedback():
    loop = probe.judge(*loops.poles(-1000, 1e5))
    assert loop.pm_deg == -180.0
    assert close(loop.ugf_mhz, math.sqrt(1000 ** 2 - 1) * 0.1)
    assert close(loop.gm_db, -60, rel=1e-6)


@pytest.mark.parametrize("phase, positive", [(-89.99, False), (-90.01, True), (89.99, False), (90.01, True)])
def test_sign_just_past_90_deg(phase, positive):
    hz, ratios = loops.drawn([(0, 40), (10, -60)], [(0, phase), (10, phase - 60)])
    assert (probe.judge(hz, ratios).pm_deg == -180.0) is positive


def test_never_crossing_below():
    hz, ratios = loops.poles(0.5, 1e5)
    loop = probe.judge(hz, ratios)
    assert (loop.ugf_mhz, loop.pm_deg) == (0.0, -180.0)
    assert close(loop.dc_gain_db, 20 * math.log10(0.5), rel=1e-6)


def test_never_crossing_above():
    hz, ratios = loops.drawn([(0, 40), (10, 0.01)], [(0, 0), (10, -90)])
    loop = probe.judge(hz, ratios)
    assert (loop.ugf_mhz, loop.pm_deg) == (0.0, -180.0)


@pytest.mark.parametrize("peak_db, crosses", [(0.01, True), (-0.01, False)])
def test_peak_just_past_0_db(peak_db, crosses):
    hz, ratios = loops.drawn([(0, -20), (5, peak_db), (10, -60)], [(0, 0), (10, -90)])
    loop = probe.judge(hz, ratios)
    assert (loop.ugf_mhz > 0) is crosses
    assert (loop.pm_deg == -180.0) is not crosses


# Gain corners of a loop that crosses 0 dB down at 1 MHz, up at 17.8 MHz and
# down again at 100 MHz. The margin is judged at the last crossing.
TWO_CROSSINGS = [(0, 40), (5.5, 10), (6.5, -10), (7, -10), (7.5, 10), (8.5, -10), (10, -60)]


@pytest.mark.parametrize("first, last, phase_crossing", [
    # phase at the first and the last crossing, and the -180 deg crossing
    # above the last: log f = 8.5 + 60/100 for the first case and
    # 8.5 + 10/66.7 for the second, with gains of -30 and -15 dB
    (-170, -120, 9.1),
    (-120, -170, 8.65)])
def test_two_crossings_in_both_orders(first, last, phase_crossing):
    phase = [(0, 0), (5.5, first), (6.5, first), (7.5, last), (8.5, last), (10, -270)]
    loop = probe.judge(*loops.drawn(TWO_CROSSINGS, phase))
    assert close(loop.ugf_mhz, 100)
    assert close(loop.pm_deg, 180 + last)
    assert close(loop.gm_db, -loops.linear(TWO_CROSSINGS, phase_crossing))


def test_last_crossing_upward():
    # down at 1 MHz, up again at 31.6 MHz and above 0 dB to the end
    hz, ratios = loops.drawn([(0, 40), (5.5, 10), (6.5, -10), (7.5, 10), (10, 10)], [(0, 0), (10, -90)])
    loop = probe.judge(hz, ratios)
    assert (loop.ugf_mhz, loop.pm_deg) == (0.0, -180.0)


def test_unstable_gain_margin_below_the_ugf():
    # phase falls through -180 deg at 1 MHz while the gain is still 10 dB
    gain = [(0, 40), (5.5, 10), (6.5, 10), (8, 0), (10, -40)]
    phase = [(0, 0), (5.5, -170), (6.5, -190), (10, -300)]
    loop = probe.judge(*loops.drawn(gain, phase))
    assert loop.pm_deg < 0
    assert close(loop.gm_db, -10)


@pytest.mark.parametrize("hz, ratios, message", [
    ([1.0], [1 + 0j], "at least two"),
    ([1.0, 2.0], [1 + 0j], "at least two"),
    ([1.0, 1.0], [1 + 0j, 1 + 0j], "follows"),
    ([2.0, 1.0], [1 + 0j, 1 + 0j], "follows"),
    ([0.0, 1.0], [1 + 0j, 1 + 0j], "not a positive number"),
    ([1.0, 2.0], [0j, 1 + 0j], "zero or not a number"),
    ([1.0, 2.0], [complex(math.nan, 0), 1 + 0j], "zero or not a number"),
    ([1.0, 2.0], [1 + 0j, complex(0, math.inf)], "zero or not a number")])
def test_refused_data(hz, ratios, message):
    with pytest.raises(probe.ProbeError, match=message):
        probe.judge(hz, ratios)


# ------------------------------------------------------------------------------
#  Post script
# ------------------------------------------------------------------------------

def test_post_prints_minus_13(tmp_path):
    hz, ratios = loops.poles(12.3, 10e6, 10e6, 10e6)
    loops.wrdata(tmp_path / probe.DATA, hz, *loops.as_probed(ratios))
    figures, result = post(signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert list(figures) == list(probe.FIGURES)
    assert round(figures["pm_deg"], 1) == -13.0


def test_post_prints_minus_180_for_positive_feedback(tmp_path):
    hz, ratios = loops.poles(-1000, 1e5)
    loops.wrdata(tmp_path / probe.DATA, hz, *loops.as_probed(ratios))
    figures, result = post(signoff_dir=tmp_path)
    assert figures["pm_deg"] == -180.0, result.stderr


def test_post_prints_zero_ugf(tmp_path):
    hz, ratios = loops.poles(0.5, 1e5)
    loops.wrdata(tmp_path / probe.DATA, hz, *loops.as_probed(ratios))
    figures, result = post(signoff_dir=tmp_path)
    assert (figures["ugf_mhz"], figures["pm_deg"]) == (0.0, -180.0), result.stderr


def garble(tmp_path, how):
    path = tmp_path / probe.DATA
    hz, ratios = loops.poles(1000, 1e5)
    loops.wrdata(path, hz, *loops.as_probed(ratios))
    lines = path.read_text().splitlines(keepends=True)
    if how == "empty":
        lines = []
    elif how == "header only":
        lines = lines[:1]
    elif how == "no header":
        lines = lines[1:]
    elif how == "text":
        lines[500] = " 1.0e+05 abc 0 0 0\n"
    elif how == "nan":
        lines[500] = " ".join(lines[500].split()[:1] + ["nan"] + lines[500].split()[2:]) + "\n"
    elif how == "short row":
        lines[500] = " ".join(lines[500].split()[:4]) + "\n"
    elif how == "cut short":
        lines = lines[:900]
    elif how == "late start":
        lines = lines[:1] + lines[2:]
    elif how == "out of order":
        lines[500], lines[501] = lines[501], lines[500]
    path.write_text("".join(lines))


@pytest.mark.parametrize("how", ["empty", "header only", "no header", "text", "nan", "short row",
                                 "cut short", "late start", "out of order"])
def test_post_refuses_garbled_data(tmp_path, how):
    garble(tmp_path, how)
    figures, result = post(signoff_dir=tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert "glelayout.measure.probe:" in result.stderr


def test_post_untouched_data_passes(tmp_path):
    garble(tmp_path, "none")
    figures, result = post(signoff_dir=tmp_path)
    assert result.returncode == 0 and list(figures) == list(probe.FIGURES), result.stderr


def test_post_without_data(tmp_path):
    figures, result = post(signoff_dir=tmp_path)
    assert result.returncode != 0 and figures == {}
    assert "no AC data" in result.stderr


def test_post_without_signoff_dir():
    figures, result = post()
    assert result.returncode != 0 and figures == {}
    assert "SIGNOFF_DIR is not set" in result.stderr
