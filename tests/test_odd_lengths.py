# ==============================================================================
#  test_odd_lengths.py    Alike fingers at odd gate lengths, DRC and LVS
# ==============================================================================

import json
import os
import subprocess
import tomllib
from collections import Counter

import klayout.db as kdb
import pytest

import odd_lengths
from glelayout.checks import geometry
from glelayout.primitives import cells, mos, tech
from glelayout.primitives.tech import rule

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("odd_lengths")
    odd_lengths.build(out)
    return out


# ------------------------------------------------------------------------------
#  Finger geometry, read from the GDS
# ------------------------------------------------------------------------------

def touching(polygons, box):
    probe = kdb.Region(box)
    return [p for p in polygons if not (kdb.Region(p) & probe).is_empty()]


def fingers(layout, cell):
    """Each gate with its poly outline and pad licons, in offsets from the
    gate's left edge, and the diffusion island it lies on."""
    poly = geometry.region(layout, cell, "poly")
    diff = geometry.region(layout, cell, "diff")
    licon = geometry.region(layout, cell, "licon")
    poly_pieces = list(poly.each())
    islands = list(diff.each())
    cuts = [c.bbox() for c in licon.each()]
    found = []
    for gate in (poly & diff).each():
        box = gate.bbox()
        outline = touching(poly_pieces, box)
        island = touching(islands, box)
        assert len(outline) == 1 and len(island) == 1, box
        outline, island = outline[0], island[0]
        extent = outline.bbox()
        pad_cuts = [c for c in cuts
                    if extent.contains(c.center()) and not island.bbox().contains(c.center())]
        found.append({
            "gate": box,
            "island": island.bbox(),
            "xs": tuple(sorted({p.x - box.left for p in outline.each_point_hull()})),
            "endcap": min(extent.top - box.top, box.bottom - extent.bottom),
            "cuts": tuple(sorted((c.left - box.left, c.right - box.left) for c in pad_cuts)),
        })
    return found


def source_drain(layout, cell):
    """Width of every diffusion piece between gates and the offsets of its
    licons from its left edge, by the island it lies on."""
    poly = geometry.region(layout, cell, "poly")
    diff = geometry.region(layout, cell, "diff")
    licon = geometry.region(layout, cell, "licon")
    islands = list(diff.each())
    found = []
    for piece in (diff - poly).each():
        box = piece.bbox()
        island = touching(islands, box)[0].bbox()
        inside = [c.bbox() for c in (licon & kdb.Region(box)).each()]
        found.append((island, box.width(), tuple(sorted({c.left - box.left for c in inside}))))
    return found


def signature(finger):
    return (finger["gate"].width(), finger["gate"].height(), finger["xs"], finger["endcap"], finger["cuts"])


def load(built, name):
    return geometry.load(str(built / "gds" / f"{name}.gds"), name)


def sizes(params):
    """(W, L) of every row of a case, in um."""
    found = {(params["w"], params["l"])}
    if params.get("cascode"):
        found.add((params.get("w_casc") or params["w"], params.get("l_casc") or params["l"]))
    return found


def grid(value, layout):
    return round(value / layout.dbu)


# ------------------------------------------------------------------------------
#  Alike fingers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(odd_lengths.CASES))
def test_fingers_alike(built, name):
    layout, cell = load(built, name)
    wanted = {(grid(l, layout), grid(w, layout)) for w, l in sizes(odd_lengths.CASES[name][1])}
    kinds = Counter(signature(f) for f in fingers(layout, cell))
    assert len(kinds) == len(wanted), kinds
    assert {kind[:2] for kind in kinds} == wanted


@pytest.mark.parametrize("name", sorted(odd_lengths.CASES))
def test_one_pitch(built, name):
    layout, cell = load(built, name)
    by_island = {}
    for finger in fingers(layout, cell):
        by_island.setdefault(finger["island"], []).append(finger["gate"])
    for gates in by_island.values():
        lefts = sorted(gate.left for gate in gates)
        length = gates[0].width() * layout.dbu
        steps = {b - a for a, b in zip(lefts, lefts[1:])}
        assert steps <= {grid(mos.pitch(length), layout)}


@pytest.mark.parametrize("name", sorted(odd_lengths.CASES))
def test_source_drain_alike(built, name):
    layout, cell = load(built, name)
    length = {f["island"]: f["gate"].width() * layout.dbu for f in fingers(layout, cell)}
    kinds = {}
    for island, width, cuts in source_drain(layout, cell):
        kinds.setdefault(grid(length[island], layout), set()).add((width, cuts))
    for steps, found in kinds.items():
        assert len(found) == 1, found
        assert next(iter(found))[0] == grid(mos.sd_length(steps * layout.dbu), layout)


@pytest.mark.parametrize("name", sorted(odd_lengths.CASES))
def test_on_grid(built, name):
    layout, cell = load(built, name)
    step = round(tech.GRID / layout.dbu)
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            box = shape.bbox()
            assert all(v % step == 0 for v in (box.left, box.bottom, box.right, box.top)), shape


@pytest.mark.parametrize("name", sorted(odd_lengths.CASES))
def test_rings_pairs_and_pins(built, name):
    path = str(built / "gds" / f"{name}.gds")
    failures, _ = geometry.check_cell(path, name)
    assert failures == []
    assert geometry.pin_faults(odd_lengths.draw(name), path) == []


# One length a grid step either side of where the gate pad stops being wider
# than the gate, and the shortest odd length
@pytest.mark.parametrize("l", [0.155, 0.265, 0.27, 0.275, 0.505])
def test_single_device_lengths(tmp_path, l):
    drawn = mos.transistor(kind="nfet_01v8", w=0.42, l=l, fingers=4, name="sweep")
    cells.write(str(tmp_path), drawn)
    layout, cell = geometry.load(str(tmp_path / "gds" / "sweep.gds"), "sweep")
    kinds = Counter(signature(f) for f in fingers(layout, cell))
    assert len(kinds) == 1, kinds
    assert next(iter(kinds))[0] == grid(l, layout)


def test_unlike_fingers_are_found(built):
    # one gate of the built nfet widened by a grid step must split the kinds
    layout, cell = load(built, "odd_mos_nfet")
    number, datatype = tech.LAYERS["poly"]
    index = layout.find_layer(number, datatype)
    gate = next((geometry.region(layout, cell, "poly") & geometry.region(layout, cell, "diff")).each()).bbox()
    step = round(tech.GRID / layout.dbu)
    cell.shapes(index).insert(kdb.Box(gate.right, gate.bottom, gate.right + step, gate.top))
    assert len(Counter(signature(f) for f in fingers(layout, cell))) == 2


# ------------------------------------------------------------------------------
#  Offsets from a finger's edge
# ------------------------------------------------------------------------------

LENGTHS = [round(0.15 + 0.005 * k, 3) for k in range(80)] + [1.005, 2.865, 10.005]


@pytest.mark.parametrize("l", LENGTHS)
def test_frame_on_grid_and_in_rules(l):
    offsets = mos.frame(l)
    sd = mos.sd_length(l)
    half = rule("licon.1") / 2
    for value in (offsets.sd_contact, offsets.pad_left, offsets.pad_width):
        assert tech.on_grid(value)
    for centre in offsets.licon_x:
        assert tech.on_grid(centre - half)

    # licon.11 from the gates either side of a source/drain contact
    assert offsets.sd_contact - half >= rule("licon.11") - 1e-9
    assert sd - offsets.sd_contact - half >= rule("licon.11") - 1e-9

    # the pad covers the gate and holds its licons by licon.8
    assert offsets.pad_left <= 0 and offsets.pad_left + offsets.pad_width >= l - 1e-9
    assert offsets.licon_x[0] - half - offsets.pad_left >= rule("licon.8") - 1e-9
    assert offsets.pad_left + offsets.pad_width - offsets.licon_x[-1] - half >= rule("licon.8") - 1e-9

    # pads of neighbouring fingers keep poly.2
    assert l + sd - offsets.pad_width >= rule("poly.2") - 1e-9


# ------------------------------------------------------------------------------
#  Sign-off
# ------------------------------------------------------------------------------

def test_config_lists_every_case():
    with open(odd_lengths.CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    assert sorted(config["library"]["cells"]) == sorted(odd_lengths.CASES)


def test_signoff_drc_lvs(built, tmp_path):
    config = os.path.relpath(odd_lengths.CONFIG, ROOT)
    report = tmp_path / "signoff"
    run = subprocess.run(["signoff", "run", config, "-D", f"out={built}", "--only", "drc,lvs",
                          "--out", str(report), "-j", "2"],
                         cwd=ROOT, capture_output=True, text=True)
    assert (report / "report.json").is_file(), run.stdout + run.stderr
    with open(report / "report.json") as handle:
        checks = json.load(handle)["checks"]
    for check in ("drc", "lvs"):
        items = {item["name"]: item for item in checks[check]["items"]}
        assert sorted(items) == sorted(odd_lengths.CASES), run.stdout
        failed = [f"{name}: {item['text']}" for name, item in items.items() if item["status"] != "pass"]
        assert not failed, f"{check}: " + "; ".join(failed)
        assert checks[check]["status"] == "pass", run.stdout
