# ==============================================================================
#  test_units.py    Unit values against hand calculation and the kit
# ==============================================================================

import os
import re
import shutil
import subprocess

import pytest

from glelayout.primitives import units

KIT_MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A", "libs.tech", "combined", "continuous")


# ------------------------------------------------------------------------------
#  Hand calculations
# ------------------------------------------------------------------------------

def test_resistor_by_hand():
    # 0.69 um x 51.9 um at tt and 27 C: weff = 0.69 - 0.001, leff = 51.9 + 0.247,
    # body 325 ohm/sq with tc1, tc2 about 30 C, head 345.8312 / (weff + 0.1558)
    body = 325.0 * 52.147 / 0.689 * (1 - 3 * 0.514e-3 + 9 * 0.122e-5)
    head = 345.8312 / 0.8448
    assert body == pytest.approx(24559.98, abs=0.05)
    assert head == pytest.approx(409.364, abs=0.001)
    assert units.res_high_po_ohms(0.69, 51.9) == pytest.approx(body + head, rel=1e-9, abs=0)
    assert units.res_high_po_ohms(0.69, 51.9) == pytest.approx(24969.3, abs=0.1)


def test_resistor_slow_corner_by_hand():
    # ss: sw_polycd 5.5 nm widens weff by 0.011 um, rsh 370, head factor 1.125
    weff = 0.69 - 0.001 + 0.011 + 2 * 5.5e-9
    expected = 370.0 * 10.247 / weff + 345.8312 * 1.125 / (weff + 0.1558)
    assert units.res_high_po_ohms(0.69, 10.0, "ss", temp=30.0) == pytest.approx(expected, rel=1e-9, abs=0)
    assert expected == pytest.approx(5870.9, abs=0.1)


def test_resistor_narrow_width_term():
    # below 0.69 um the kit narrows weff by 0.0672 per um of shortfall
    weff = 0.35 - 0.001 - 0.0672 * 0.34
    expected = 325.0 * 2.247 / weff + 345.8312 / (weff + 0.1558)
    assert units.res_high_po_ohms(0.35, 2.0, temp=30.0) == pytest.approx(expected, rel=1e-9, abs=0)


def test_mim_by_hand():
    # 9.53 um square at tt: 2 fF/um2 over (9.53 + 0.15) um a side
    assert units.mim_farads(9.53, 9.53) == pytest.approx(2e-15 * 9.68 * 9.68, rel=1e-9, abs=0)
    assert units.mim_farads(9.53, 9.53) == pytest.approx(187.40e-15, abs=0.01e-15)


def test_mim_fast_corner_by_hand():
    # ff takes the low capacitor set: 1.78 fF/um2 and 0.055 um of grow
    assert units.mim_farads(4.0, 10.0, "ff") == pytest.approx(1.78e-15 * 4.055 * 10.055, rel=1e-9, abs=0)


def test_corners_order():
    # high and low sets bracket the nominal one in both orders of comparison
    r = {c: units.res_high_po_ohms(0.69, 20.0, c) for c in units.CORNERS}
    assert r["ff"] < r["tt"] < r["ss"]
    c = {k: units.mim_farads(5.0, 5.0, k) for k in units.CORNERS}
    assert c["ff"] < c["tt"] < c["ss"]


def test_pitches():
    assert units.resistor_unit_pitch(0.69, 51.9) == (pytest.approx(1.17, rel=1e-9, abs=0), pytest.approx(56.06, rel=1e-9, abs=0))
    assert units.mim_unit_pitch(9.53, 9.53) == (pytest.approx(10.37, rel=1e-9, abs=0), pytest.approx(11.01, rel=1e-9, abs=0))


def test_model_names():
    assert [units.model_name(w) for w in units.WIDTHS] == [
        "sky130_fd_pr__res_high_po_0p35", "sky130_fd_pr__res_high_po_0p69",
        "sky130_fd_pr__res_high_po_1p41", "sky130_fd_pr__res_high_po_2p85",
        "sky130_fd_pr__res_high_po_5p73"]


# ------------------------------------------------------------------------------
#  Refused parameters
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("width", [0.7, 0.68, 1.0, 0.0])
def test_resistor_width_not_in_kit(width):
    message = f"resistor width {width} um is not one of the kit's widths 0.35, 0.69, 1.41, 2.85, 5.73 um"
    with pytest.raises(ValueError, match=re.escape(message)):
        units.res_high_po_ohms(width, 10.0)
    with pytest.raises(ValueError, match=re.escape(message)):
        units.resistor_unit_pitch(width, 10.0)


def test_resistor_too_short():
    with pytest.raises(ValueError, match=r"resistor length 0\.505 um is below 0\.51 um"):
        units.res_high_po_ohms(0.69, 0.505)
    units.res_high_po_ohms(0.69, 0.51)


def test_resistor_length_off_grid():
    with pytest.raises(ValueError, match=r"resistor length = 10\.002 um is off the 5 nm grid"):
        units.res_high_po_ohms(0.69, 10.002)


@pytest.mark.parametrize("width, height, name, value", [
    (0.995, 5.0, "width", 0.995), (5.0, 0.995, "height", 0.995)])
def test_mim_under_capm_1(width, height, name, value):
    message = f"MIM unit {name} {value} um is below 1.0 um (rule capm.1)"
    with pytest.raises(ValueError, match=re.escape(message)):
        units.mim_farads(width, height)
    with pytest.raises(ValueError, match=re.escape(message)):
        units.mim_unit_pitch(width, height)


def test_mim_at_capm_1():
    assert units.mim_farads(1.0, 1.0) == pytest.approx(2e-15 * 1.15 * 1.15, rel=1e-9, abs=0)


@pytest.mark.parametrize("corner", ["nokit", "TT", "", "hh"])
def test_unknown_corner(corner):
    with pytest.raises(ValueError, match=f"corner {corner!r} is unknown"):
        units.res_high_po_ohms(0.69, 10.0, corner)
    with pytest.raises(ValueError, match=f"corner {corner!r} is unknown"):
        units.mim_farads(5.0, 5.0, corner)


# ------------------------------------------------------------------------------
#  Table against the kit's files
# ------------------------------------------------------------------------------

def kit_param(filename, name):
    """Value of `.param name = {a+corner_factor*b}` with corner_factor 1."""
    path = os.path.join(KIT_MODELS, filename)
    with open(path) as handle:
        text = handle.read()
    found = re.search(rf"^\.param {re.escape(name)} = \{{([-+.0-9e]+)\+corner_factor\*([-+.0-9e]+)\}}",
                      text, re.M)
    assert found, f"{path}: no .param {name} in the expected form"
    return float(found.group(1)) + float(found.group(2))


@pytest.mark.parametrize("passive", ["nom", "high", "low"])
def test_resistor_table_matches_kit(passive):
    name = f"parameters_res_{passive}.spice"
    assert kit_param(name, "sw_sky130_fd_pr__res_high_po_rs") == pytest.approx(units.RES_SHEET[passive], rel=1e-9, abs=0)
    assert kit_param(name, "sw_poly_head_res") == pytest.approx(units.HEAD_FACTOR[passive], rel=1e-9, abs=0)


@pytest.mark.parametrize("passive", ["nom", "high", "low"])
def test_mim_table_matches_kit(passive):
    name = f"parameters_cap_{passive}.spice"
    assert kit_param(name, "sw_cap_mim_ca") == pytest.approx(units.MIM_AREA[passive], rel=1e-9, abs=0)
    assert kit_param(name, "sw_cap_mim_dw") * 1e6 == pytest.approx(units.MIM_GROW[passive], rel=1e-9, abs=0)


@pytest.mark.parametrize("corner", sorted(units.POLY_CD))
def test_poly_cd_matches_kit(corner):
    value = kit_param(f"parameters_fet_{corner}.spice", "sw_polycd")
    assert value == pytest.approx(units.POLY_CD[corner], abs=1e-12)


def test_model_constants_match_kit():
    with open(os.path.join(KIT_MODELS, "models_resistors.spice")) as handle:
        text = handle.read()
    body = re.search(r"^\.subckt\s+sky130_fd_pr__res_high_po r0 r1 b.*?^\.ends", text, re.M | re.S)
    assert body, "models_resistors.spice: no subckt sky130_fd_pr__res_high_po"
    body = body.group(0)
    assert f"rhead_ps = {units.HEAD_SHEET}" in body
    assert f"w = {{weff+{units.HEAD_WIDTH}}}" in body
    assert f"leff = {{l+{units.LENGTH_GROW}}}" in body
    assert "rbody_dw = {-0.001+sw_polycd*2e6}" in body
    assert "weff = {w+rbody_dw-0.0672*max(0.69-w,0)+2*sw_polycd}" in body
    assert f"tnom = {units.BODY_TNOM:g}" in body
    for name, value in (("tc1", units.BODY_TC1), ("tc2", units.BODY_TC2)):
        found = re.search(rf"{name}sky130_fd_pr__res_generic_pobody= ?([-.0-9e]+)", text)
        assert found and float(found.group(1)) == pytest.approx(value, rel=1e-9, abs=0)
    with open(os.path.join(KIT_MODELS, "models_capacitors.spice")) as handle:
        text = handle.read()
    cap = re.search(r"^\.subckt\s+sky130_fd_pr__cap_mim_m3_1 .*?^\.ends", text, re.M | re.S)
    assert cap, "models_capacitors.spice: no subckt sky130_fd_pr__cap_mim_m3_1"
    assert "wc = {w+sw_cap_mim_dw*1e6}" in cap.group(0)
    assert "carea = {sw_cap_mim_ca*wc*lc" in cap.group(0)


def test_missing_kit_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(__import__(__name__), "KIT_MODELS", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        kit_param("parameters_res_nom.spice", "sw_poly_head_res")


def test_garbled_kit_line_fails(tmp_path, monkeypatch):
    (tmp_path / "parameters_res_nom.spice").write_text(".param sw_poly_head_res = 1.0\n")
    monkeypatch.setattr(__import__(__name__), "KIT_MODELS", str(tmp_path))
    with pytest.raises(AssertionError, match="no .param sw_poly_head_res"):
        kit_param("parameters_res_nom.spice", "sw_poly_head_res")


# ------------------------------------------------------------------------------
#  Against a simulation of the kit's models
# ------------------------------------------------------------------------------

DECK = """* units: one res_high_po_0p69 and one cap_mim_m3_1 at tt
.lib {root}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {root}/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice
.temp 27
Vr a 0 1
Xr a 0 0 sky130_fd_pr__res_high_po_0p69 l=51.9
Vc c 0 dc 0 ac 1
Xc c 0 sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
.control
set num_threads=1
op
let ohms = 1/abs(i(vr))
print ohms
ac lin 1 1e6 1e6
let farads = abs(i(vc))/(2*pi*1e6)
print farads
.endc
.end
"""


def test_values_match_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = tmp_path / "units.sp"
    deck.write_text(DECK.format(root=os.environ.get("PDK_ROOT", "/opt/pdk")))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True)
    found = dict(re.findall(r"^(ohms|farads) = ([-+.0-9e]+)$", run.stdout, re.M))
    assert set(found) == {"ohms", "farads"}, run.stdout[-2000:] + run.stderr[-2000:]
    assert float(found["ohms"]) == pytest.approx(units.res_high_po_ohms(0.69, 51.9), rel=1e-5, abs=0)
    assert float(found["farads"]) == pytest.approx(units.mim_farads(9.53, 9.53), rel=1e-5, abs=0)
