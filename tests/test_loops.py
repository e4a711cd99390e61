# ==============================================================================
#  test_loops.py    loopgain and cmloop decks on stand-ins and on ota_miller
# ==============================================================================

import math
import os
import re
import subprocess
import sys

import pytest

from decks import CASES, ROOT, figures, ngspice, run_bench
from glelayout.measure import probe

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_LIBRARY = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
OTA = os.path.join(ROOT, "build", "spice", "ota_miller.spice")
STAND_IN = ".param vdd=1.8 vcm_v=1.2 ibias_a=10u\n.include {path}\n"


def close(value, expected, rel):
    return value == pytest.approx(expected, rel=rel, abs=0)


def run(tmp_path, bench, header, params="", edit=None):
    """The bench deck under a header of models and cells, then its post
    script as signoff runs it, and the figures that the post printed."""
    spice = run_bench(tmp_path, bench, header, params, edit)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    post = subprocess.run([sys.executable, "-m", "glelayout.measure.probe"], capture_output=True, text=True,
                          cwd=ROOT, env=env)
    return figures(post.stdout), spice, post


def stand_in(case):
    return STAND_IN.format(path=os.path.join(CASES, case))


# ------------------------------------------------------------------------------
#  loopgain on stand-ins
# ------------------------------------------------------------------------------

# one pole: gain 1000 behind 1.6 Mohm into 1 pF
ONE_POLE_GAIN, ONE_POLE_TAU = 1000, 1.6e6 * 1e-12


def one_pole_ugf_mhz():
    return math.sqrt(ONE_POLE_GAIN ** 2 - 1) / (2 * math.pi * ONE_POLE_TAU) / 1e6


def test_loopgain_one_pole(tmp_path):
    # With both sides of the break finite (1.6 Mohm and 1 pF), neither
    # injection alone gives T; the combined ratio is 1000/(1 + s 1.6 us)
    figures, spice, post = run(tmp_path, "loopgain", stand_in("loop_one_pole.spice"))
    assert list(figures) == list(probe.FIGURES), spice.stdout[-2000:] + post.stderr
    root = math.sqrt(ONE_POLE_GAIN ** 2 - 1)
    dc = ONE_POLE_GAIN / math.hypot(1, 2 * math.pi * ONE_POLE_TAU)
    top = ONE_POLE_GAIN / math.hypot(1, 2 * math.pi * 10e9 * ONE_POLE_TAU)
    assert close(figures["dc_gain_db"], 20 * math.log10(dc), rel=1e-5)
    assert close(figures["ugf_mhz"], one_pole_ugf_mhz(), rel=1e-4)
    assert close(figures["pm_deg"], 90 + math.degrees(math.atan(1 / root)), rel=1e-4)
    assert close(figures["gm_db"], -20 * math.log10(top), rel=1e-4)


def test_loopgain_three_poles(tmp_path):
    # three poles at 1/(2 pi 1 kohm 15.9155 pF) = 10.000 MHz and a gain of
    # 12.3: x = 2.0805 at the crossing, a margin of 180 - 3 atan(x) = -13.0
    figures, spice, post = run(tmp_path, "loopgain", stand_in("loop_three_pole.spice"))
    pole = 1 / (2 * math.pi * 1e3 * 15.9155e-12)
    x = math.sqrt(12.3 ** (2 / 3) - 1)
    margin = 180 - 3 * math.degrees(math.atan(x))
    assert round(figures["pm_deg"], 1) == -13.0, spice.stdout[-2000:] + post.stderr
    assert close(figures["pm_deg"], margin, rel=1e-3)
    assert close(figures["ugf_mhz"], x * pole / 1e6, rel=1e-4)
    assert close(figures["gm_db"], -20 * math.log10(12.3 / 8), rel=1e-3)


def test_loopgain_positive_feedback(tmp_path):
    figures, spice, post = run(tmp_path, "loopgain", stand_in("loop_positive.spice"))
    assert figures["pm_deg"] == -180.0, spice.stdout[-2000:] + post.stderr
    assert close(figures["ugf_mhz"], one_pole_ugf_mhz(), rel=1e-4)
    assert close(figures["gm_db"], -60, rel=1e-5)


def test_loopgain_never_crossing(tmp_path):
    figures, spice, post = run(tmp_path, "loopgain", stand_in("loop_below.spice"))
    assert (figures["ugf_mhz"], figures["pm_deg"]) == (0.0, -180.0), spice.stdout[-2000:] + post.stderr
    assert close(figures["dc_gain_db"], 20 * math.log10(0.5), rel=1e-5)


@pytest.mark.parametrize("vicm_mv", [-160, 90])
def test_loopgain_input_common_mode(tmp_path, vicm_mv):
    # the stand-in's outputs sit at vcm = 1.2 V, the inputs vicm_mv above
    show = "op\nlet shift_v = (v(inp)+v(inn))/2-(v(outp)+v(outn))/2\nprint shift_v\n"
    _, spice, _ = run(tmp_path, "loopgain", stand_in("loop_one_pole.spice"), f".param vicm_mv={vicm_mv}",
                      edit=lambda body: body.replace("ac dec 50 1 10g\nalter", show + "ac dec 50 1 10g\nalter", 1))
    shift = float(re.search(r"^shift_v = ([-+.0-9e]+)$", spice.stdout, re.M).group(1))
    assert close(shift, vicm_mv / 1000, rel=1e-6)


def test_loopgain_without_ac_data(tmp_path):
    figures, _, post = run(tmp_path, "loopgain", stand_in("loop_one_pole.spice"),
                           edit=lambda body: body.replace("wrdata loop.dat tv ti", ""))
    assert post.returncode != 0 and figures == {}
    assert "no AC data" in post.stderr


def test_loopgain_sweep_cut_short(tmp_path):
    figures, _, post = run(tmp_path, "loopgain", stand_in("loop_one_pole.spice"),
                           edit=lambda body: body.replace("1 10g", "1 1g"))
    assert post.returncode != 0 and figures == {}
    assert "not from 1 to 1e+10 Hz" in post.stderr


# ------------------------------------------------------------------------------
#  cmloop on stand-ins
# ------------------------------------------------------------------------------

# gain 100, a pole at 1/(2 pi 1.59155 kohm 1 nF) and one at 1/(2 pi 100 kohm 100 fF)
CM_GAIN = 100
CM_POLES = (1 / (2 * math.pi * 1.59155e3 * 1e-9), 1 / (2 * math.pi * 100e3 * 100e-15))


def two_pole_figures():
    """UGF (MHz) and margin of gain/((1 + s/p1)(1 + s/p2)), from the
    quadratic in f^2 of |T| = 1."""
    p1, p2 = CM_POLES
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - CM_GAIN ** 2
    f = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return f / 1e6, 180 - math.degrees(math.atan(f / p1) + math.atan(f / p2))


@pytest.mark.parametrize("tracking", [0, 1])
def test_cmloop_two_poles(tmp_path, tracking):
    figures, spice, post = run(tmp_path, "cmloop", stand_in("cmloop_two_pole.spice"),
                               f".param cm_tracking={tracking}")
    assert list(figures) == list(probe.FIGURES), spice.stdout[-2000:] + post.stderr
    ugf, margin = two_pole_figures()
    assert close(figures["dc_gain_db"], 40, rel=1e-5)
    assert close(figures["ugf_mhz"], ugf, rel=1e-4)
    assert close(figures["pm_deg"], margin, rel=1e-4)


def test_cmloop_positive_feedback(tmp_path):
    figures, spice, post = run(tmp_path, "cmloop", stand_in("cmloop_positive.spice"))
    assert figures["pm_deg"] == -180.0, spice.stdout[-2000:] + post.stderr
    assert close(figures["dc_gain_db"], 40, rel=1e-5)


def test_cmloop_holds_the_input_common_mode(tmp_path):
    # With the input common mode held, the stand-in's input path of gain 64
    # is not in the loop
    figures, spice, post = run(tmp_path, "cmloop", stand_in("cmloop_input_path.spice"))
    ugf, margin = two_pole_figures()
    assert close(figures["ugf_mhz"], ugf, rel=1e-4), spice.stdout[-2000:] + post.stderr
    assert close(figures["pm_deg"], margin, rel=1e-4)


def test_cmloop_tracking_input_reads_positive(tmp_path):
    # With the inputs following the outputs the probe reads the input path in
    # series with the CMFB: T(0) = 100/(1 - 64), so positive feedback
    figures, spice, post = run(tmp_path, "cmloop", stand_in("cmloop_input_path.spice"),
                               ".param cm_tracking=1")
    assert figures["pm_deg"] == -180.0, spice.stdout[-2000:] + post.stderr
    assert close(figures["dc_gain_db"], 20 * math.log10(100 / 63), rel=1e-5)


@pytest.mark.parametrize("vicm_mv", [-160, 90])
def test_cmloop_input_common_mode(tmp_path, vicm_mv):
    show = "op\nlet shift_v = (v(inp)+v(inn))/2-v(vcm)\nprint shift_v\n"
    _, spice, _ = run(tmp_path, "cmloop", stand_in("cmloop_two_pole.spice"), f".param vicm_mv={vicm_mv}",
                      edit=lambda body: body.replace("ac dec 50 1 10g\nalter", show + "ac dec 50 1 10g\nalter", 1))
    shift = float(re.search(r"^shift_v = ([-+.0-9e]+)$", spice.stdout, re.M).group(1))
    assert close(shift, vicm_mv / 1000, rel=1e-6)


def test_cmloop_without_ac_data(tmp_path):
    figures, _, post = run(tmp_path, "cmloop", stand_in("cmloop_two_pole.spice"),
                           edit=lambda body: body.replace("wrdata loop.dat tv ti", ""))
    assert post.returncode != 0 and figures == {}


# ------------------------------------------------------------------------------
#  ota_miller at tt against an open loop closed at DC by 1 GH and 1 F
# ------------------------------------------------------------------------------

KIT = """.lib {library} tt
.temp 27
.param vdd=1.8
.include {root}/design/ota_miller.param
.include {ota}
"""

# Each output returns to the opposite input's source through 1 GH, so the DC
# operating point is that of loopgain, and 1 F grounds the return for AC.
OPEN_LOOP = """* open loop of ota_miller at tt, DC loop closed through 1 GH
Vdd  vdd 0 {vdd}
Vss  vss 0 0
Vcm  vcm 0 {vcm_v}
Iref vdd ibias {ibias_a}
Vdrivep drivep 0 dc 0 ac 0.5
Vdriven driven 0 dc 0 ac 0.5 180
Einp inp drivep fbn 0 1
Einn inn driven fbp 0 1
Lfbp outp fbp 1G
Lfbn outn fbn 1G
Cfbp fbp 0 1
Cfbn fbn 0 1
xdut inp inn outp outn vcm cms cmi ibias vdd vss ota_miller
Vcm_loop cms cmi 0
Cloadp outp 0 1p
Cloadn outn 0 1p
.control
set num_threads=1
ac dec 100 1 10g
let gain = (v(outp)-v(outn))/(v(inp)-v(inn))
{measure}
.endc
.end
"""

# The CMFB loop opened between cms and cmi by 1 GH, with 1 F to the AC drive,
# and the input common mode held at vcm as in cmloop
CM_OPEN_LOOP = """* CMFB open loop of ota_miller at tt, DC loop closed through 1 GH
Vdd  vdd 0 {vdd}
Vss  vss 0 0
Vcm  vcm 0 {vcm_v}
Iref vdd ibias {ibias_a}
Einp inp vcm outn outp 0.5
Einn inn vcm outp outn 0.5
xdut inp inn outp outn vcm cms cmi ibias vdd vss ota_miller
Lbreak cms cmi 1G
Cbreak cmi drive 1
Vdrive drive 0 dc 0 ac 1
Cloadp outp 0 1p
Cloadn outn 0 1p
.control
set num_threads=1
ac dec 100 1 10g
let gain = -v(cms)/v(cmi)
{measure}
.endc
.end
"""

# ngspice's own crossing and continuous phase, not glelayout.measure.probe
MEASURE = """let gain_db = db(gain)
let phase_deg = 180/pi*cph(gain)
meas ac ugf_hz when gain_db=0 fall=last
meas ac phase_at find phase_deg at=ugf_hz
let open_dc_db = gain_db[0]
let open_ugf_mhz = ugf_hz/1e6
let open_pm_deg = 180 + phase_at
print open_dc_db open_ugf_mhz open_pm_deg"""


def open_loop(tmp_path, template):
    deck = tmp_path / "open.sp"
    kit = KIT.format(library=KIT_LIBRARY, root=ROOT, ota=OTA)
    body = template.replace("{measure}", MEASURE)
    deck.write_text(body.replace("\n", "\n" + kit, 1))
    spice = ngspice(deck, tmp_path)
    found = dict(re.findall(r"^(open_\w+) = ([-+.0-9e]+)$", spice.stdout, re.M))
    assert set(found) == {"open_dc_db", "open_ugf_mhz", "open_pm_deg"}, spice.stdout[-2000:] + spice.stderr[-2000:]
    return {name: float(value) for name, value in found.items()}


def against_open_loop(tmp_path, bench, template):
    if not os.path.isfile(OTA):
        pytest.fail(f"{OTA} is not built; run make first")
    if not os.path.isfile(KIT_LIBRARY):
        pytest.fail(f"{KIT_LIBRARY}: the kit's combined library is missing")
    kit = KIT.format(library=KIT_LIBRARY, root=ROOT, ota=OTA)
    (tmp_path / "probe").mkdir()
    figures, spice, post = run(tmp_path / "probe", bench, kit)
    assert list(figures) == list(probe.FIGURES), spice.stdout[-2000:] + post.stderr
    opened = open_loop(tmp_path, template)
    assert close(10 ** (figures["dc_gain_db"] / 20), 10 ** (opened["open_dc_db"] / 20), rel=0.03)
    assert close(figures["ugf_mhz"], opened["open_ugf_mhz"], rel=0.03)
    assert abs(figures["pm_deg"] - opened["open_pm_deg"]) <= 2


def test_loopgain_against_open_loop(tmp_path):
    against_open_loop(tmp_path, "loopgain", OPEN_LOOP)


@pytest.mark.xfail(strict=True, reason="listed miss: the open loop drives cmi from an ideal source and "
                   "leaves cms without the CMFB gate's load (cgg 21 fF at tt), so it reads the UGF "
                   "38.5 MHz against the probe's 35.7 MHz; no load-true open loop of the CMFB exists")
def test_cmloop_against_open_loop(tmp_path):
    against_open_loop(tmp_path, "cmloop", CM_OPEN_LOOP)
