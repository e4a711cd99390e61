# ==============================================================================
#  test_model.py    Verilog-A OTA model, its fit and its check
# ==============================================================================

import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

import views
from glelayout.views import measured, model, spice

ROOT = views.ROOT
OSDI = os.path.join(ROOT, model.OSDI)
STAGE = os.path.join(ROOT, model.STAGE)

# a model of round figures: the loops of the case runs, 100 fF inputs,
# outputs 0.1 V and 0.2 V inside the rails, 10 nV/rtHz white and a 1/f part
# of 100 nV/rtHz at 1 kHz
PARAMETERS = dict(
    gain=views.LOOP["gain"], pole1_hz=views.LOOP["pole1_hz"], pole2_hz=views.LOOP["pole2_hz"], zero_tau=0.0,
    cm_gain=views.CM_LOOP["gain"], cm_pole1_hz=views.CM_LOOP["pole1_hz"], cm_pole2_hz=views.CM_LOOP["pole2_hz"],
    cm_zero_tau=0.0, cin=100e-15, margin_low=0.1, margin_high=0.2, noise_white=1e-16,
    noise_flicker=1e-11, flicker_exp=1.0, supply=0.5e-3)


def need(path):
    if not os.path.isfile(path):
        pytest.fail(f"{path} is not built; run make first")


def deck(tmp_path, bench, parameters=PARAMETERS, edit=None):
    need(OSDI)
    include = model.write_include(parameters, str(tmp_path / "model.spice"))
    body = spice.bench(bench, ROOT)
    if edit:
        body = edit(body)
    return spice.run(bench, spice.header([include], osdi=OSDI) + body, str(tmp_path))


# ------------------------------------------------------------------------------
#  The model in the project's benches
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bench, loop", [("loopgain", views.LOOP), ("cmloop", views.CM_LOOP)])
def test_model_loop_in_its_bench(tmp_path, bench, loop):
    deck(tmp_path, bench)
    found = model.loop_figures(str(tmp_path / "loop.dat"))
    dc, ugf, pm = views.loop_figures(loop)
    assert found["dc_gain_db"] == pytest.approx(dc, abs=1e-3)
    assert found["ugf_mhz"] == pytest.approx(ugf, rel=2e-3)
    assert found["pm_deg"] == pytest.approx(pm, abs=0.5)


def test_model_supply_and_output_common_mode(tmp_path):
    # the model has no tail node, so op's tail voltage is left out
    found = deck(tmp_path, "op", edit=lambda body: body.replace("let tail_vds_v = v(xdut.tail)-v(vss)\n", "")
                 .replace(" tail_vds_v\n", "\n"))
    bias = model.ota_params(os.path.join(ROOT, model.OTA_PARAM))
    assert found["idd_ma"] == pytest.approx((PARAMETERS["supply"] + bias["ibias_a"]) * 1e3, rel=1e-4)
    assert found["vcm_out_v"] == pytest.approx(bias["vcm_v"], abs=1e-3)
    assert abs(found["vos_mv"]) < 1e-3


OPEN_LOOP = """Vdd  vdd 0 {vdd}
Vss  vss 0 0
Vcm  vcm 0 {vcm_v}
Iref vdd ibias {ibias_a}
Vdrive drive 0 dc {drive} ac 1
Einp inp vcm drive 0 0.5
Einn inn vcm drive 0 -0.5
xdut inp inn outp outn vcm cm cm ibias vdd vss ota_miller
.control
option sparse
set num_threads=1
op
print v(outp) v(outn)
noise v(outp,outn) vdrive dec 10 100 10k 1
setplot noise1
let in_1k = inoise_spectrum[10]
print in_1k
.endc
"""


def open_loop(tmp_path, drive):
    need(OSDI)
    include = model.write_include(PARAMETERS, str(tmp_path / "model.spice"))
    text = spice.header([include], osdi=OSDI) + OPEN_LOOP.replace("{drive}", str(drive))
    found = spice.run("open loop", text, str(tmp_path))
    log = (tmp_path / "run.log").read_text()
    outputs = [float(v) for v in re.findall(r"^v\(out[pn]\) = ([-+.0-9e]+)", log, re.M)]
    return found, outputs


def test_model_input_noise(tmp_path):
    found, _ = open_loop(tmp_path, 0)
    expected = math.sqrt(PARAMETERS["noise_white"] + PARAMETERS["noise_flicker"] / 1e3)
    assert found["in_1k"] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("drive", [0.2, -0.2])
def test_model_differential_limit(tmp_path, drive):
    # one output at its rail, and the common-mode loop holds the other
    _, outputs = open_loop(tmp_path, drive)
    high = spice.VDD - PARAMETERS["margin_high"]
    vcm = model.ota_params(os.path.join(ROOT, model.OTA_PARAM))["vcm_v"]
    assert sorted(outputs) == pytest.approx([2 * vcm - high, high], abs=1e-3)
    assert (outputs[0] > outputs[1]) == (drive > 0)


def test_model_through_the_characterisation(tmp_path):
    need(OSDI)
    (tmp_path / "netlists").mkdir()
    model.write_include(PARAMETERS, str(tmp_path / "netlists" / "ota_miller.spice"))
    found = measured.characterise(str(tmp_path), str(tmp_path / "work"), osdi=OSDI)
    assert found["cin_ff"] == pytest.approx(PARAMETERS["cin"] * 1e15, rel=1e-4)
    assert found["low_v"] == pytest.approx(PARAMETERS["margin_low"], abs=1e-3)
    assert found["high_v"] == pytest.approx(spice.VDD - PARAMETERS["margin_high"], abs=1e-3)


def test_missing_osdi(tmp_path):
    with pytest.raises(spice.SpiceError, match="no compiled model"):
        spice.header([], osdi=str(tmp_path / "ota_miller.osdi"))


# ------------------------------------------------------------------------------
#  Fit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("zero_tau", [0.0, 2e-10, -2e-10])
def test_fit_loop_recovers_poles_and_zero(zero_tau):
    loop = dict(views.LOOP, zero_tau=zero_tau)
    hz = 10 ** (np.arange(101) / 10)
    ratio = views.response(hz, **loop)
    dc, ugf, _ = views.loop_figures(dict(views.LOOP))
    curve = {"frequency_hz": list(hz), "gain_db": list(20 * np.log10(np.abs(ratio))),
             "phase_deg": list(np.degrees(np.unwrap(np.angle(ratio)))), "dc_gain_db": dc, "ugf_mhz": ugf}
    found = model.fit_loop(curve)
    assert found["pole1_hz"] == pytest.approx(loop["pole1_hz"], rel=1e-3)
    assert found["pole2_hz"] == pytest.approx(loop["pole2_hz"], rel=1e-2)
    assert found["zero_tau"] == pytest.approx(zero_tau, abs=1e-12)


def test_fit_loop_refuses_a_loop_without_crossing():
    curve = {"frequency_hz": [1, 10], "gain_db": [0, 0], "phase_deg": [0, 0], "dc_gain_db": 0.0, "ugf_mhz": 0.0}
    with pytest.raises(model.ModelError, match="no poles to fit"):
        model.fit_loop(curve)


def test_committed_parameters_equal_a_fresh_fit(tmp_path):
    need(OSDI)
    need(STAGE)
    record = measured.read(os.path.join(ROOT, measured.RECORD))
    parameters, split = model.fit(record, str(tmp_path), OSDI, STAGE, os.path.join(ROOT, model.OTA_PARAM))
    with open(os.path.join(ROOT, model.PARAMETERS)) as handle:
        assert model.parameters_text(parameters, split) == handle.read()


def test_stage_with_model():
    text = (".subckt s_ota inp inn outp outn vcm cms cmi ibias vdd vss\nm1 a b c d nfet\n.ends s_ota\n"
            ".subckt s inp inn\nx1 inp inn s_ota\n.ends s\n")
    found = model.stage_with_model(text)
    assert "m1 a b c d nfet" not in found
    assert "xmodel inp inn outp outn vcm cms cmi ibias vdd vss ota_miller\n.ends s_ota" in found
    assert "x1 inp inn s_ota" in found


def test_stage_without_the_ota():
    with pytest.raises(model.ModelError, match="no subcircuit with the ports"):
        model.stage_with_model(".subckt s a b\n.ends s\n")


@pytest.mark.parametrize("text, message", [
    ("[model]\ngain = 1.0\n", "no number for pole1_hz"),
    ("[model\n", "cannot be read"),
])
def test_garbled_parameters(tmp_path, text, message):
    path = tmp_path / "parameters.toml"
    path.write_text(text)
    with pytest.raises(model.ModelError, match=message):
        model.read_parameters(str(path))


def test_missing_parameters(tmp_path):
    with pytest.raises(model.ModelError, match="no model parameter file"):
        model.read_parameters(str(tmp_path / "parameters.toml"))


# ------------------------------------------------------------------------------
#  Check limits
# ------------------------------------------------------------------------------

EXTRACTED = {"loop": {"dc_gain_db": 68.0, "ugf_mhz": 90.0, "pm_deg": 80.0},
             "cm_loop": {"dc_gain_db": 67.0, "ugf_mhz": 30.0, "pm_deg": 77.0},
             "noise_1k_nv": 9000.0, "noise_100k_nv": 1000.0, "dr_db": 53.0}


def moved(path, value):
    found = {key: dict(value) if isinstance(value, dict) else value for key, value in EXTRACTED.items()}
    if len(path) == 2:
        found[path[0]][path[1]] = value
    else:
        found[path[0]] = value
    return found


def db_ratio(fraction):
    return 20 * math.log10(1 + fraction)


CASES = []
for loop in ("loop", "cm_loop"):
    base = EXTRACTED[loop]
    CASES += [((loop, "dc_gain_db"), base["dc_gain_db"] + db_ratio(sign * share), missed)
              for sign in (1, -1) for share, missed in ((0.099, False), (0.101, True))]
    CASES += [((loop, "ugf_mhz"), base["ugf_mhz"] * (1 + sign * share), missed)
              for sign in (1, -1) for share, missed in ((0.099, False), (0.101, True))]
    CASES += [((loop, "pm_deg"), base["pm_deg"] + sign * step, missed)
              for sign in (1, -1) for step, missed in ((4.9, False), (5.1, True))]
for key in ("noise_1k_nv", "noise_100k_nv"):
    CASES += [((key,), EXTRACTED[key] * 10 ** (sign * step / 20), missed)
              for sign in (1, -1) for step, missed in ((0.99, False), (1.01, True))]
CASES += [(("dr_db",), EXTRACTED["dr_db"] + sign * step, missed)
          for sign in (1, -1) for step, missed in ((0.99, False), (1.01, True))]


@pytest.mark.parametrize("path, value, missed", CASES)
def test_check_limits(path, value, missed):
    lines, misses = model.judge(moved(path, value), EXTRACTED)
    assert len(lines) == 9
    assert len(misses) == int(missed)


def test_check_equal_figures_hold():
    assert model.judge(EXTRACTED, EXTRACTED)[1] == []


@pytest.mark.parametrize("misses, listed, status, start", [
    ([], False, 0, "PASS"), (["x"], True, 0, "OPEN"), (["x"], False, 1, "FAIL model check: x"),
    ([], True, 1, "FAIL model check: every figure holds")])
def test_check_verdict(misses, listed, status, start):
    lines, found = model.verdict([], misses, listed)
    assert found == status and lines[-1].startswith(start)


def test_pending_row(tmp_path):
    path = tmp_path / "pending"
    path.write_text("a:b   reason\nunbuilt:view:veriloga   the model misses\n")
    assert model.pending(str(path))
    path.write_text("unbuilt:view:veriloga_other   x\n")
    assert not model.pending(str(path))
    with pytest.raises(model.ModelError, match="no pending list"):
        model.pending(str(tmp_path / "none"))


def test_check_without_osdi(tmp_path):
    with pytest.raises(model.ModelError, match="no compiled model"):
        model.check(str(tmp_path), str(tmp_path / "work"), os.path.join(ROOT, model.PARAMETERS),
                    osdi=str(tmp_path / "none.osdi"))


def test_check_without_values_table(tmp_path):
    run = tmp_path / "run"
    views.write_loop(str(run / "spec" / "loopgain" / views.POINT), views.LOOP)
    views.write_loop(str(run / "spec" / "cmloop" / views.POINT), views.CM_LOOP)
    views.write_noise(str(run / "spec" / "noise" / views.POINT))
    with pytest.raises(measured.MeasuredError, match="no values table"):
        model.extracted_figures(str(run))


def test_check_command_fails_with_one_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "glelayout.views.model", "check", "--run", str(tmp_path)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1 and result.stderr.count("\n") == 1
    assert "no AC data" in result.stderr or "no values table" in result.stderr
