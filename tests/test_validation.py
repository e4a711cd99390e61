# ==============================================================================
#  test_validation.py    Refused parameters name the value and the limit
# ==============================================================================

import os

import pytest

from glelayout.primitives import cells, diffpair, guard_ring, mirror, mos, tech

MAKERS = [mos.transistor, diffpair.diffpair_interdigitated, diffpair.diffpair_centroid]


# ------------------------------------------------------------------------------
#  Device limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("maker", MAKERS)
def test_width_just_under_limit(maker):
    with pytest.raises(ValueError, match=r"finger width 0\.415 um is below 0\.42 um \(rule difftap\.2\)"):
        maker("nfet_01v8", w=0.415, l=0.5, fingers=2)


@pytest.mark.parametrize("maker", MAKERS)
def test_width_at_limit(maker):
    maker("nfet_01v8", w=0.42, l=0.5, fingers=2)


@pytest.mark.parametrize("maker", MAKERS)
def test_length_just_under_limit(maker):
    with pytest.raises(ValueError, match=r"gate length 0\.145 um is below 0\.15 um \(rule poly\.1a\)"):
        maker("pfet_01v8", w=1.0, l=0.145, fingers=2)


def test_length_at_limit():
    mos.transistor("pfet_01v8", w=1.0, l=0.15, fingers=2)


@pytest.mark.parametrize("name, w, l", [("finger width", 1.002, 0.5), ("gate length", 1.0, 0.502)])
def test_off_grid(name, w, l):
    with pytest.raises(ValueError, match=f"{name} = {w if name == 'finger width' else l} um is off the 5 nm grid"):
        diffpair.diffpair_centroid("nfet_01v8", w=w, l=l, fingers=4)


@pytest.mark.parametrize("maker", MAKERS)
@pytest.mark.parametrize("fingers", [0, -2])
def test_no_fingers(maker, fingers):
    with pytest.raises(ValueError, match=f"finger count {fingers} is below the limit of 1"):
        maker("nfet_01v8", w=1.0, l=0.5, fingers=fingers)


def test_fractional_fingers():
    with pytest.raises(ValueError, match=r"finger count 2\.0 is not an integer"):
        mos.transistor("nfet_01v8", w=1.0, l=0.5, fingers=2.0)


@pytest.mark.parametrize("fingers", [1, 3, 7])
def test_odd_centroid(fingers):
    with pytest.raises(ValueError, match=f"finger count {fingers} per side is odd"):
        diffpair.diffpair_centroid("nfet_01v8", w=2.0, l=0.5, fingers=fingers)


@pytest.mark.parametrize("fingers", [1, 3, 11])
def test_odd_interdigitated(fingers):
    with pytest.raises(ValueError, match=f"finger count {fingers} per side is odd; one row has a "
                                         f"common centroid only with an even count"):
        diffpair.diffpair_interdigitated("nfet_01v8", w=2.0, l=0.5, fingers=fingers)


@pytest.mark.parametrize("fingers", [2, 4])
def test_even_interdigitated_is_drawn(fingers):
    diffpair.diffpair_interdigitated("nfet_01v8", w=2.0, l=0.5, fingers=fingers)


def test_centroid_without_room_for_tracks():
    with pytest.raises(ValueError, match="leave no room for the source track"):
        diffpair.diffpair_centroid("nfet_01v8", w=1.0, l=0.15, fingers=2)


@pytest.mark.parametrize("maker", MAKERS)
@pytest.mark.parametrize("kind", ["nfet_5v0", "nokit_nfet", ""])
def test_unknown_device(maker, kind):
    with pytest.raises(ValueError, match=f"device type {kind!r} is unknown"):
        maker(kind, w=1.0, l=0.5, fingers=2)


# ------------------------------------------------------------------------------
#  Guard ring
# ------------------------------------------------------------------------------

def test_ring_too_small():
    with pytest.raises(ValueError, match=r"ring box 0\.995 x 4\.000 um is below 1\.0 um a side"):
        guard_ring.draw_ring("ptap", (0.0, 0.0, 0.995, 4.0))


def test_ring_at_limit():
    guard_ring.draw_ring("ntap", (0.0, 0.0, 1.0, 1.0))


def test_ring_off_grid():
    with pytest.raises(ValueError, match=r"ring box x1 = 4\.001 um is off the 5 nm grid"):
        guard_ring.draw_ring("ptap", (0.0, 0.0, 4.001, 4.0))


def test_ring_kind():
    with pytest.raises(ValueError, match="ring kind 'ptub' is unknown"):
        guard_ring.draw_ring("ptub", (0.0, 0.0, 4.0, 4.0))


# ------------------------------------------------------------------------------
#  Current mirror
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["nfet_5v0", "nokit_nfet", ""])
def test_mirror_unknown_device(kind):
    with pytest.raises(ValueError, match=f"device type {kind!r} is unknown"):
        mirror.mirror_cascode(kind)


@pytest.mark.parametrize("keys, message", [
    ({"w": 0.415}, r"^finger width 0\.415 um is below 0\.42 um \(rule difftap\.2\)"),
    ({"l": 0.145}, r"^gate length 0\.145 um is below 0\.15 um \(rule poly\.1a\)"),
    ({"w_casc": 0.415}, r"^cascode finger width 0\.415 um is below 0\.42 um \(rule difftap\.2\)"),
    ({"l_casc": 0.145}, r"^cascode gate length 0\.145 um is below 0\.15 um \(rule poly\.1a\)"),
    ({"l_casc": 0.502}, r"^cascode gate length = 0\.502 um is off the 5 nm grid"),
    ({"w": 2.001}, r"^finger width = 2\.001 um is off the 5 nm grid"),
])
@pytest.mark.parametrize("kind", ["nfet_01v8", "pfet_01v8"])
def test_mirror_device_limits(kind, keys, message):
    with pytest.raises(ValueError, match=message):
        mirror.mirror_cascode(kind, **keys)


def test_mirror_at_limits():
    mirror.mirror_cascode("pfet_01v8", w=0.42, l=0.15, ratios=(1, 1), w_casc=0.42, l_casc=0.15)


@pytest.mark.parametrize("ratios, message", [
    ((1, 0), r"ratio 0 of out0 is below the limit of 1"),
    ((-1, 2), r"ratio -1 of ref is below the limit of 1"),
    ((1, 1, 1.5), r"ratio 1\.5 of out1 is not an integer"),
    ((1, True), r"ratio True of out0 is not an integer"),
    ((2,), r"ratios \(2,\) give 0 outputs; the limit is at least 1 output"),
    ((), r"ratios \(\) give 0 outputs; the limit is at least 1 output"),
    ("14", r"ratios '14' are not a list of integers"),
    (None, r"ratios None are not a list of integers"),
])
def test_mirror_ratios(ratios, message):
    with pytest.raises(ValueError, match=message):
        mirror.mirror_cascode("nfet_01v8", ratios=ratios)


def test_mirror_one_output():
    mirror.mirror_cascode("nfet_01v8", ratios=[1, 1])


@pytest.mark.parametrize("unit, message", [
    (3, r"unit finger count 3 is odd"),
    (1, r"unit finger count 1 is below the limit of 2"),
    (0, r"unit finger count 0 is below the limit of 2"),
    (2.0, r"unit finger count 2\.0 is not an integer"),
])
def test_mirror_unit_fingers(unit, message):
    with pytest.raises(ValueError, match=message):
        mirror.mirror_cascode("nfet_01v8", unit_fingers=unit)


@pytest.mark.parametrize("keys, message", [
    ({"cascode": False, "l_casc": 0.5}, r"l_casc = 0\.5 um is given without cascodes"),
    ({"cascode": False, "w_casc": 1.0}, r"w_casc = 1\.0 um is given without cascodes"),
    ({"cascode": "no"}, r"cascode 'no' is not True or False"),
])
def test_mirror_cascode_options(keys, message):
    with pytest.raises(ValueError, match=message):
        mirror.mirror_cascode("nfet_01v8", **keys)


def test_refused_mirror_writes_nothing(tmp_path, capsys):
    assert cells.main(["--out", str(tmp_path), "mirror_cascode", "--param", "ratios=(1, 1, 0)"]) == 2
    assert "ratio 0 of out1" in capsys.readouterr().err
    assert os.listdir(tmp_path) == []


# ------------------------------------------------------------------------------
#  Kit and output
# ------------------------------------------------------------------------------

def test_wrong_kit():
    with pytest.raises(ValueError, match="kit 'nokit' is not supported; the only kit is sky130A"):
        tech.check_kit("nokit")


def test_kit_from_environment(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(ValueError, match="nokit"):
        tech.check_kit()
    monkeypatch.setenv("PDK", "sky130A")
    assert tech.check_kit() == "sky130A"


@pytest.mark.parametrize("w", ["wide", None, True])
def test_width_not_a_number(w):
    with pytest.raises(ValueError, match=f"finger width {w!r} is not a number of um"):
        mos.transistor("nfet_01v8", w=w, l=0.5, fingers=2)


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

REFUSED = [
    (["--kit", "nokit"], "kit 'nokit' is not supported; the only kit is sky130A"),
    (["mos_nfet", "nocell"], "cell 'nocell' is unknown"),
    (["mos_nfet", "--param", "w=0.415"], "finger width 0.415 um is below 0.42 um (rule difftap.2)"),
    (["mos_nfet", "--param", "w=wide"], "finger width 'wide' is not a number of um"),
    (["diffpair_centroid", "--param", "fingers=7"], "finger count 7 per side is odd"),
    (["mos_nfet", "diffpair_centroid", "--param", "fingers=7"], "finger count 7 per side is odd"),
    (["diffpair_interdigitated", "--param", "fingers=3"], "finger count 3 per side is odd"),
    (["mos_nfet", "--param", "colour=red"], "parameter 'colour' is unknown for mos_nfet"),
    (["mos_nfet", "--param", "w"], "parameter 'w' is not KEY=VALUE"),
]


@pytest.mark.parametrize("args, message", REFUSED)
def test_command_line_refusal(tmp_path, capsys, args, message):
    status = cells.main(["--out", str(tmp_path)] + args)
    err = capsys.readouterr().err
    assert status == 2
    assert err.count("\n") == 1 and err.startswith("glelayout.primitives.cells: ") and message in err
    assert os.listdir(tmp_path) == []


def test_command_line_refusal_in_process(tmp_path):
    # a refused value from the shell: status 2, one line, no traceback
    import subprocess
    import sys
    run = subprocess.run([sys.executable, "-m", "glelayout.primitives.cells", "--out", str(tmp_path),
                          "--kit", "nokit"], capture_output=True, text=True)
    assert run.returncode == 2
    assert run.stdout == "" and run.stderr.strip().count("\n") == 0
    assert "Traceback" not in run.stderr
    assert os.listdir(tmp_path) == []


def test_command_line_one_cell(tmp_path):
    assert cells.main(["--out", str(tmp_path), "mos_nfet", "--param", "fingers=2"]) == 0
    assert sorted(os.listdir(tmp_path / "gds")) == ["mos_nfet.gds"]
    text = open(tmp_path / "spice" / "mos_nfet.spice").read()
    assert text.count("XM_") == 2 and "XM_2" not in text
