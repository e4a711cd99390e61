# ==============================================================================
#  test_geometry_blocks.py    Geometry check on blocks of primitive instances
# ==============================================================================

import os
import shutil
import subprocess
import sys

import gdstk
import klayout.db as kdb
import pytest

import blocks
from glelayout.blocks import ota, stage
from glelayout.checks import geometry
from glelayout.primitives.draw import to_cell, write_gds

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def written(tmp_path, block):
    return blocks.write(block, str(tmp_path / f"{block.name}.gds"))


def checked(tmp_path, block):
    return geometry.check_cell(written(tmp_path, block), block.name)


def traced(path, name):
    layout, cell = geometry.load(path, name)
    return layout, geometry.trace(layout, cell)


# ------------------------------------------------------------------------------
#  A pair placed off the origin
# ------------------------------------------------------------------------------

PLACEMENTS = [((0.0, 20.0), 0, False), ((-6.61, 0.0), 0, False), ((-6.61, 20.0), 0, True),
              ((-6.61, 20.0), 180, False), ((-6.61, 20.0), 180, True)]


@pytest.mark.parametrize("origin, rotation, mirror", PLACEMENTS)
def test_pair_off_origin(tmp_path, origin, rotation, mirror):
    block = blocks.pair_off_origin(origin, rotation, mirror)
    assert checked(tmp_path, block) == ([], ["tap rings", "input pair on ga/gb"])


@pytest.mark.parametrize("origin, rotation, mirror", PLACEMENTS)
def test_centroid_follows_the_instance(tmp_path, origin, rotation, mirror):
    # A's centroid in the primitive's own frame, taken through the
    # reference's transform (y negated for x_reflection, then both negated for
    # 180 degrees, then shifted), is where the flattened trace finds it
    path = str(tmp_path / "pair.gds")
    write_gds(path, to_cell("pair", blocks.input_pair()))
    layout, fingers = traced(path, "pair")
    x, y = geometry.centroid(geometry.select_pair(fingers)[1]["A"])
    if mirror:
        y = -y
    if rotation == 180:
        x, y = -x, -y
    x, y = x * layout.dbu + origin[0], y * layout.dbu + origin[1]

    layout, fingers = traced(written(tmp_path, blocks.pair_off_origin(origin, rotation, mirror)), "block")
    names, pair, failure = geometry.select_pair(fingers)
    assert failure is None and len(pair["A"]) == len(pair["B"]) == 10
    bx, by = geometry.centroid(pair["A"])
    assert (bx * layout.dbu, by * layout.dbu) == (pytest.approx(x, abs=0.001), pytest.approx(y, abs=0.001))


def test_placed_cell_missing_from_file(tmp_path, capsys):
    block = blocks.pair_off_origin()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(block.cell())
    path = str(tmp_path / "block.gds")
    library.write_gds(path)
    assert geometry.main([path, written(tmp_path, blocks.ota_like())]) == 1
    assert "FAIL block: " in capsys.readouterr().out
    with pytest.raises(geometry.GeometryError, match="cell 'block_pair' is placed in 'block' but not defined"):
        geometry.check_cell(path, "block")


# ------------------------------------------------------------------------------
#  The OTA's pairs
# ------------------------------------------------------------------------------

def test_ota_judges_the_inputs(tmp_path):
    assert checked(tmp_path, blocks.ota_like()) == ([], ["tap rings", "input pair on inp/inn"])


def test_ota_gate_labels(tmp_path):
    layout, fingers = traced(written(tmp_path, blocks.ota_like()), "ota_miller")
    names, pair, failure = geometry.select_pair(fingers)
    assert failure is None and names == ("inp", "inn")
    assert {f.gate_labels for f in pair["A"]} == {frozenset({"ga", "inp"})}
    assert {f.gate_labels for f in pair["B"]} == {frozenset({"gb", "inn"})}
    assert len(pair["A"]) == len(pair["B"]) == 10

    # the other pairs carry the labels of the OTA's CMFB, stage-two and
    # pull-down pairs
    others = {f.gate_labels for f in fingers if not f.dummy and not f.side}
    assert others == {frozenset(s) for s in ({"ga", "cmi"}, {"gb", "vcm"}, {"ga"}, {"gb"},
                                             {"ga", "gb", "ibias"})}


@pytest.mark.parametrize("skew, failed", [(None, False), ("stage2", False), ("pair", True)])
def test_asymmetry_judged_in_the_input_pair_only(tmp_path, skew, failed):
    failures, judged = checked(tmp_path, blocks.ota_like(skew=skew))
    assert judged == ["tap rings", "input pair on inp/inn"]
    if failed:
        assert len(failures) == 1 and failures[0].startswith(geometry.CENTROID), failures
    else:
        assert failures == []


def test_skewed_stage_two_fails_alone(tmp_path):
    # the planted asymmetry is real: the same pair alone fails the centroid
    path = str(tmp_path / "stage2.gds")
    write_gds(path, to_cell("stage2", blocks.stage_two(skew=True)))
    failures, _ = geometry.check_cell(path, "stage2")
    assert len(failures) == 1 and failures[0].startswith(geometry.CENTROID), failures


def test_several_pairs_without_inputs(tmp_path):
    failures, _ = checked(tmp_path, blocks.ota_like(inputs=False))
    assert failures == ["pair: 4 gate nets carry ga and 4 carry gb and none carries inp or inn, "
                        "so the input pair is not decided"]


def test_inputs_on_one_net(tmp_path):
    block = blocks.ota_like(inputs=False)
    block.label("inp", "met3", block.placed[0].pad("ga"))
    block.label("inn", "met3", block.placed[0].pad("ga"))
    assert checked(tmp_path, block)[0] == ["pair: inp and inn label one gate net"]


def test_inn_on_no_gate(tmp_path):
    block = blocks.ota_like(inputs=False)
    block.label("inp", "met3", block.placed[0].pad("ga"))
    block.label("inn", "met1", (-50.0, -50.0))
    assert checked(tmp_path, block)[0] == ["pair: no gate finger on inp and inn (10 and 0 found)"]


def test_open_ring_inside_closed_block_ring(tmp_path):
    failures, _ = checked(tmp_path, blocks.ota_like(open_ring="pair"))
    assert f"{geometry.PAIR_RING} (the tap ring nearest the pair is open)" in failures
    assert any(f.startswith(geometry.TAP_RING) and "encloses no area" in f for f in failures)


def test_open_ring_of_another_pair(tmp_path):
    failures, _ = checked(tmp_path, blocks.ota_like(open_ring="cmfb"))
    assert len(failures) == 1 and failures[0].startswith(geometry.TAP_RING), failures
    assert "encloses no area" in failures[0]


# ------------------------------------------------------------------------------
#  flf_stage1 naming
# ------------------------------------------------------------------------------

def test_flf_judges_the_ota_inputs(tmp_path):
    path = written(tmp_path, blocks.flf_like())
    assert geometry.check_cell(path, "flf_stage1") == ([], ["tap rings", "input pair on inp/inn"])

    # the top's own inp and inn lie on the resistors' metal, the OTA's on
    # its gates
    layout, cell = geometry.load(path, "flf_stage1")
    on_metal = []
    for name in ("met1", "met2", "met3"):
        metal = geometry.region(layout, cell, name)
        on_metal += geometry.labels_on(layout, cell, metal, name)
    assert on_metal.count("inp") == on_metal.count("inn") == 2
    assert {"a1", "a2", "iip", "iin"} <= set(on_metal)
    _, fingers = traced(path, "flf_stage1")
    _, pair, _ = geometry.select_pair(fingers)
    assert {f.gate_labels for f in pair["A"]} == {frozenset({"ga", "inp", "iip"})}
    assert {f.gate_labels for f in pair["B"]} == {frozenset({"gb", "inn", "iin"})}


@pytest.mark.parametrize("skew, failed", [("stage2", False), ("pair", True)])
def test_flf_asymmetry(tmp_path, skew, failed):
    failures, _ = checked(tmp_path, blocks.flf_like(skew=skew))
    assert any(f.startswith(geometry.CENTROID) for f in failures) == failed, failures


# ------------------------------------------------------------------------------
#  Two capacitor arrays
# ------------------------------------------------------------------------------

def test_capacitor_arrays_judged_each(tmp_path):
    failures, judged = checked(tmp_path, blocks.capacitor_block())
    assert failures == []
    assert [j.split(" at ")[0] for j in judged] == ["tap rings", "capacitor pair in ota_miller_miller",
                                                    "capacitor pair in ota_miller_bypass"]


@pytest.mark.parametrize("skew, other", [("miller", "bypass"), ("bypass", "miller")])
def test_capacitor_asymmetry_named(tmp_path, skew, other):
    failures, _ = checked(tmp_path, blocks.capacitor_block(skew=skew))
    assert len(failures) == 1 and failures[0].startswith(geometry.CENTROID)
    assert f"in ota_miller_{skew} at" in failures[0] and f"ota_miller_{other}" not in failures[0]


def test_capacitor_label_missing(tmp_path):
    block = blocks.capacitor_block()
    path = written(tmp_path, block)
    shapes = blocks.mim.mim_array(**blocks.record("bypass")).shapes
    shapes.labels = [label for label in shapes.labels if label[0] != "bb"]
    write_gds(path, to_cell("mim_array", shapes))
    failures, _ = geometry.check_cell(path, "mim_array")
    assert failures == ["capacitors: mim_array has 0 labels bb, not one"]


def test_command_line_on_blocks(tmp_path, capsys):
    paths = [written(tmp_path, blocks.ota_like()), written(tmp_path, blocks.flf_like())]
    assert geometry.main(paths) == 0
    out = capsys.readouterr().out
    assert out == ("PASS ota_miller: tap rings, input pair on inp/inn\n"
                   "PASS flf_stage1: tap rings, input pair on inp/inn\n")


# ------------------------------------------------------------------------------
#  Cell order in the file
# ------------------------------------------------------------------------------

def first_cell(path):
    layout = kdb.Layout()
    layout.read(path)
    return layout.cell(0).name


def test_pair_written_after_its_instance(tmp_path):
    path = blocks.write_placed_first(blocks.pair_off_origin(), str(tmp_path / "block.gds"))
    assert first_cell(path) == "block_pair"
    assert geometry.check_cell(path, "block") == ([], ["tap rings", "input pair on ga/gb"])


def test_ota_rewritten_by_klayout(tmp_path):
    source = str(tmp_path / "drawn.gds")
    write_gds(source, ota.ota_miller().gds)
    path = blocks.rewritten(source, "ota_miller", str(tmp_path / "ota_miller.gds"))
    assert first_cell(source) == "ota_miller" and first_cell(path) != "ota_miller"

    failures, judged = geometry.check_cell(path, "ota_miller")
    assert failures == []
    assert judged[:2] == ["tap rings", "input pair on inp/inn"]
    assert sum(item.startswith("capacitor pair") for item in judged) == 2

    _, drawn = traced(source, "ota_miller")
    _, read = traced(path, "ota_miller")
    assert sorted(f.box.center().to_s() for f in read) == sorted(f.box.center().to_s() for f in drawn)


@pytest.mark.parametrize("kept", [0, -1])
def test_gates_without_devices_fail(tmp_path, monkeypatch, capsys, kept):
    # a trace that finds no circuit, or a circuit short of one device, for
    # the drawn gates must fail and not read as a pair without fingers
    path = written(tmp_path, blocks.pair_off_origin())
    count = len(traced(path, "block")[1])
    found = geometry.top_devices
    monkeypatch.setattr(geometry, "top_devices", lambda l2n: list(found(l2n))[:kept])
    message = f"{count} gates are drawn but {count + kept if kept else 0} devices are traced"
    with pytest.raises(geometry.GeometryError, match=message):
        geometry.check_cell(path, "block")
    assert geometry.main([path]) == 1
    assert f"FAIL block: {message}" in capsys.readouterr().out


# ------------------------------------------------------------------------------
#  Planted faults on the blocks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("fault, rule", [("centroid_finger_moved", geometry.CENTROID),
                                         ("dummy_removed", geometry.DUMMIES),
                                         ("ring_opened", geometry.PAIR_RING)])
def test_fault_fails_the_blocks(tmp_path, fault, rule):
    # each fault patches the primitive in a copy, so the blocks built there
    # hold the patched pair
    for folder in ("glelayout", "design", os.path.join("tests", "cases")):
        shutil.copytree(os.path.join(ROOT, folder), tmp_path / folder)
    with open(os.path.join(ROOT, "tests", "faults", f"{fault}.patch")) as patch:
        subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path)], stdin=patch, check=True)
    env = dict(os.environ, PYTHONPATH=str(tmp_path))
    build = ("import sys; sys.path.insert(0, 'tests/cases'); import blocks; "
             "blocks.write(blocks.ota_like(), 'ota_miller.gds'); "
             "blocks.write(blocks.flf_like(), 'flf_stage1.gds')")
    subprocess.run([sys.executable, "-c", build], cwd=tmp_path, env=env, check=True)
    run = subprocess.run([sys.executable, "-m", "glelayout.checks.geometry", "ota_miller.gds", "flf_stage1.gds"],
                         cwd=tmp_path, env=env, capture_output=True, text=True)
    assert run.returncode == 1
    for name in ("ota_miller", "flf_stage1"):
        assert f"FAIL {name}: {rule}" in run.stdout, run.stdout


def test_built_stage_is_judged_on_the_ota_pair(tmp_path):
    # flf_stage1 joins its nets through resistor bodies and capacitor plates;
    # read as wires, they made one net of inp and inn, and the check refused
    # the stage with "inp and inn label one gate net"
    cell = stage.layout(stage.read())
    path = str(tmp_path / "flf_stage1.gds")
    write_gds(path, cell.gds)
    failures, judged = geometry.check_cell(path, "flf_stage1")
    assert failures == []
    assert "input pair on inp/inn" in judged
    assert sum(item.startswith("capacitor pair") for item in judged) == 3
