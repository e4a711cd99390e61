# ==============================================================================
#  test_sizing.py    OTA sizing: inputs, hand checks and the simulated bias
# ==============================================================================

import math
import re
import shutil
import subprocess

import pytest

from glelayout.blocks import ota
from glelayout.design import sizing

LIB = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"


# ------------------------------------------------------------------------------
#  Inputs
# ------------------------------------------------------------------------------

LIMITS = """
[[spec]]
name = "ugf"
min = 60
[[spec]]
name = "phase_margin"
min = 60
[[spec]]
name = "dc_gain"
min = 60
[[spec]]
name = "supply_current"
max = 1.5
"""


def test_limits_read(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    assert sizing.limits(str(path)) == {"ugf": 60.0, "phase_margin": 60.0, "dc_gain": 60.0,
                                        "supply_current": 1.5}


def test_limits_of_the_project():
    assert sizing.limits()["supply_current"] == 1.5


@pytest.mark.parametrize("text, message", [
    (LIMITS.replace('name = "dc_gain"', 'name = "gain"'), "has no row 'dc_gain'"),
    (LIMITS.replace("max = 1.5", 'max = "1.5"'), "row 'supply_current' has no number for max"),
    (LIMITS.replace("min = 60\n[[spec]]\nname = \"phase_margin\"", "min = 60\n[[spec]]\nname = \"phase_margin\"\nmax = 1", 1).replace(
        'name = "phase_margin"\nmax = 1\nmin = 60', 'name = "phase_margin"\nmax = 1'), "row 'phase_margin' has no number for min"),
    ("[[spec]\nname = 'ugf'", "cannot be read"),
])
def test_limits_refused(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match=re.escape(message)):
        sizing.limits(str(path))


def test_limits_missing(tmp_path):
    with pytest.raises(ValueError, match="no limits file"):
        sizing.limits(str(tmp_path / "none.toml"))


def test_filter_record_without_a_key(tmp_path):
    path = tmp_path / "flf.toml"
    path.write_text("[feedback]\nr_summing_ohm = 7000.0\n")
    with pytest.raises(ValueError, match="has no 'drawn'"):
        sizing.summing_node(str(path))


# ------------------------------------------------------------------------------
#  Hand checks
# ------------------------------------------------------------------------------

def test_input_range_by_hand():
    # 100 mV on the filter input reaches the summing node as 20 / 22.636 of
    # it; 10 uA through 7066.77 ohm takes another 70.67 mV at tt, 27 C
    node = sizing.Summing(ohms=7066.77, input_share=20 / 22.636, width=0.69, length=7.375)
    low, high = sizing.input_range("tt", 27, 1.16, node)
    assert low == pytest.approx(1.16 - 0.1 * 20 / 22.636 - 0.0706677, rel=1e-9, abs=0)
    assert high == pytest.approx(1.16 + 0.0883548, rel=1e-6, abs=0)


def test_input_range_follows_the_resistor_corner():
    node = sizing.summing_node()
    low_ss = sizing.input_range("ss", 125, 1.16, node)[0]
    low_ff = sizing.input_range("ff", -40, 1.16, node)[0]
    assert low_ss < sizing.input_range("tt", 27, 1.16, node)[0] < low_ff


def test_supply_by_hand():
    # reference 10, pair 130, pull-downs 2 x 5, CMFB 70, load bias 20 and
    # stage two 2 x 14 x 20 uA
    design = sizing.Design(pair_fingers=10, stage2_fingers=8, load2_ratio=14, miller_columns=4)
    assert design.supply == pytest.approx(800e-6, rel=1e-9, abs=0)
    assert design.i_cmfb == pytest.approx(70e-6, rel=1e-9, abs=0)
    assert sizing.cells_of(design, 1.0)["tail"]["ratios"] == [2, 26, 14, 4]


def test_pulldown_is_one_tail_unit_a_side():
    # 2 fingers of 1 um x 1 um a side, as one unit of the tail mirror
    design = sizing.Design(pair_fingers=10, stage2_fingers=8, load2_ratio=14, miller_columns=4)
    found = sizing.cells_of(design, 1.0)
    assert found["pulldown"] == dict(kind="nfet_01v8", w=1.0, l=1.0, fingers=2)
    assert (found["pulldown"]["w"], found["pulldown"]["l"]) == (found["tail"]["w"], found["tail"]["l"])
    assert found["pulldown"]["fingers"] == found["tail"]["unit_fingers"]


def half(**changes):
    values = dict(gm1=1e-3, g1=1e-3 / 50, c1=0.0, gm6=0.1, g2=0.1 / 40, cl=1e-12,
                  cc=1.5e-12, cgd6=0.0, rz=10.0)
    values.update(changes)
    return sizing.HalfCircuit(**values)


def test_one_pole_loop_by_hand():
    # With the second pole far out, Rz = 1/gm6 and stage two's gain high at
    # the UGF, the loop has one pole: gain 50 x 400 = 86.02 dB, UGF
    # gm1 / (2 pi Cc) = 106.1 MHz, margin 90 deg
    gain, ugf, margin = half(g2=0.1 / 400).loop()
    assert gain == pytest.approx(20 * math.log10(20000), abs=0.01)
    assert ugf == pytest.approx(1e-3 / (2 * math.pi * 1.5e-12), rel=0.01, abs=0)
    assert margin == pytest.approx(90, abs=2)


def test_second_pole_takes_margin():
    # Stage two of gm6 = 2 mS into 1 pF and 0.2 pF on stage one puts the
    # second pole near 2 mS x 1.5 / (2 pi (0.3 + 0.2 + 1.5) pF) = 239 MHz,
    # which takes about atan(106 / 239) = 24 deg at the UGF
    _, ugf, margin = half(gm6=2e-3, g2=2e-3 / 40, c1=0.2e-12, rz=1 / 2e-3).loop()
    second = half(gm6=2e-3, c1=0.2e-12, rz=1 / 2e-3).pole2()
    assert second == pytest.approx(2e-3 * 1.5e-12 / (2 * math.pi * 2.0e-24), rel=1e-9, abs=0)
    assert 55 < margin < 75


def test_no_crossing_reads_zero_and_minus_180():
    assert half(gm1=1e-15).loop()[1:] == (0.0, -180.0)


# ------------------------------------------------------------------------------
#  Prediction against the schematic
# ------------------------------------------------------------------------------

DECK = """* tail and gm1 of ota_miller at fs, -40 C
.lib {lib} fs
.temp -40
.include design/ota_miller.param
.include build/spice/ota_miller.spice
Vdd vdd 0 1.8
Vss vss 0 0
Vcm vcm 0 {{vcm_v}}
Iref vdd ibias {{ibias_a}}
Vshift shift 0 0
Einp inp shift outn 0 1
Einn inn shift outp 0 1
xdut inp inn outp outn vcm cms cmi ibias vdd vss ota_miller
Vloop cms cmi 0
.control
set num_threads=1
op
print v(xdut.tail)
print @m.xdut.xpair.xa_0.msky130_fd_pr__nfet_01v8[gm]
.endc
.end
"""


def test_predicted_bias_at_the_slowest_nfet(tmp_path):
    # The op bench's circuit at fs and -40 C, with the inputs at the output
    # common mode; the record predicts the tail and gm1 there at vcm. Each
    # finger is a device of its own, so gm1 is one finger's times their count.
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    record = ota.read()
    predicted = record["predicted"]["fs_m40c_mid"]
    deck = tmp_path / "fs.sp"
    deck.write_text(DECK.format(lib=LIB))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=".")
    tail = re.search(r"^v\(xdut\.tail\) = (\S+)", run.stdout, re.M)
    gm1 = re.search(r"\[gm\] = (\S+)", run.stdout)
    assert tail and gm1, run.stdout[-2000:]
    assert float(tail.group(1)) == pytest.approx(predicted["tail_v"], rel=0.10, abs=0)
    fingers = record["cells"]["pair"]["fingers"]
    assert fingers * float(gm1.group(1)) == pytest.approx(predicted["gm1_s"], rel=0.10, abs=0)


@pytest.mark.parametrize("order", [1, -1])
def test_pick_least_current_then_most_gain(order):
    found = [((800e-6, -63.5), "lean"), ((800e-6, -65.0), "best"), ((840e-6, -70.0), "rich")]
    assert sizing.pick(found[::order])[1] == "best"


class FixedPool:
    def __init__(self, values):
        self.values = values

    def map(self, function, jobs):
        return list(self.values)


@pytest.mark.parametrize("values", [[1.12, 1.16, 1.14], [1.16, 1.14, 1.12]])
def test_vcm_is_the_greatest_of_the_points(monkeypatch, values):
    monkeypatch.setattr(sizing, "pool", lambda: FixedPool(values))
    assert sizing.choose_vcm(sizing.Design(10, 8, 14, 4), None) == 1.16


def test_vcm_out_of_reach_at_one_point(monkeypatch):
    monkeypatch.setattr(sizing, "pool", lambda: FixedPool([1.16, None, 1.12]))
    with pytest.raises(ValueError, match="no vcm up to 1.49 V keeps the tail at 0.16 V"):
        sizing.choose_vcm(sizing.Design(10, 8, 14, 4), None)


def test_digest_follows_contents(tmp_path):
    first, second = tmp_path / "a.txt", tmp_path / "b.txt"
    first.write_text("one")
    second.write_text("two")
    before = sizing.digest([str(first), str(second)])
    assert sizing.digest([str(second), str(first)]) != before
    first.write_text("one ")
    assert sizing.digest([str(first), str(second)]) != before


def test_record_kept_when_inputs_are_unchanged(tmp_path, monkeypatch, capsys):
    source = tmp_path / "input.txt"
    source.write_text("limits")
    monkeypatch.setattr(sizing, "inputs", lambda limits, filt: [str(source)])
    for name in ("ota_miller.toml", "ota_miller.param"):
        (tmp_path / name).write_text("kept")
    (tmp_path / "inputs.sha256").write_text(sizing.digest([str(source)]) + "\n")
    assert sizing.main(["--out", str(tmp_path)]) == 0
    assert "record kept" in capsys.readouterr().out

    # a changed input runs the sizing, which here fails on the missing limits
    source.write_text("limits changed")
    assert sizing.main(["--out", str(tmp_path), "--limits", str(tmp_path / "none.toml")]) == 2
    assert "no limits file" in capsys.readouterr().err


def test_predicted_ugf_at_the_slowest_point(tmp_path):
    # the loopgain bench on the schematic at ss, 125 C and cap high, against
    # the record's half-circuit prediction at vcm
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on the path")
    run = subprocess.run(["signoff", "sim", "signoff/integrator_1v8.toml", "loopgain", "--schematic",
                          "--corner", "ss", "--at", "temp=125", "--samples", "0",
                          "--out", str(tmp_path / "sim")], capture_output=True, text=True)
    found = re.search(r"^loopgain ss temp=125\.0: .*ugf_mhz=([-0-9.e+]+)", run.stdout, re.M)
    assert found, run.stdout[-2000:] + run.stderr[-2000:]
    predicted = ota.read()["predicted"]["ss_125c_mid"]["ugf_mhz"]
    assert float(found.group(1)) == pytest.approx(predicted, rel=0.10, abs=0)
