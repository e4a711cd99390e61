# ==============================================================================
#  test_mirror.py    Mirror finger patterns, centroids and netlists
# ==============================================================================

from collections import Counter

import pytest

from glelayout.checks import geometry
from glelayout.primitives import cells, mirror, mos, tech
from glelayout.primitives.draw import to_cell, write_gds

PITCH = mos.pitch(1.0)
STEP = tech.GRID


# ------------------------------------------------------------------------------
#  Slots
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("counts, slots, offsets", [
    ((1, 1, 2), [2, 0, 1, 2], [-0.5, 0.5, 0.0]),
    ((1, 2), [1, 0, 1], [0.0, 0.0]),
    ((2, 1), [0, 1, 0], [0.0, 0.0]),
    ((1, 1, 1), [1, 0, 2], [0.0, -1.0, 1.0]),
    ((1, 3), [1, 0, 1, 1], [-0.5, 0.5 / 3]),
    ((3, 1), [0, 1, 0, 0], [0.5 / 3, -0.5]),
    ((2, 2, 8), [2, 2, 2, 2, 1, 0, 0, 1, 2, 2, 2, 2], [0.0, 0.0, 0.0]),
    ((1, 1), [0, 1], [-0.5, 0.5]),
])
def test_spread(counts, slots, offsets):
    assert mirror.spread(list(counts)) == slots
    assert mirror.offsets(slots, len(counts)) == pytest.approx(offsets)


@pytest.mark.parametrize("counts", [(1, 1, 4), (3, 5, 2, 1), (1, 2, 3, 4, 5), (7, 1), (4, 4)])
def test_spread_places_every_pair(counts):
    slots = mirror.spread(list(counts))
    assert Counter(slots) == {k: c for k, c in enumerate(counts)}
    found = mirror.offsets(slots, len(counts))
    for count, offset in zip(counts, found):
        if count % 2 == 0:
            assert offset == 0


def test_finger_pattern_one_one_four():
    assert mirror.finger_pattern((1, 1, 4), 2) == [2, 2, 2, 2, 0, 0, 1, 1, 2, 2, 2, 2]
    assert mirror.finger_pattern((1, 1, 4), 4) == [2] * 8 + [1, 1, 0, 0, 0, 0, 1, 1] + [2] * 8


# ------------------------------------------------------------------------------
#  Built cells, traced from the GDS
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    cells.main(["--out", str(out), "mirror_cascode", "mirror_cascode_pfet"])
    return out


def fingers(path, name):
    """Every gate finger of a cell as (x, L, source, gate, drain), traced by
    the geometry check from the drawn layers and labels."""
    layout, cell = geometry.load(path, name)
    return [(f.box.center().x * layout.dbu, round(f.box.width() * layout.dbu, 3),
             f.source, f.gate, f.drain) for f in geometry.trace(layout, cell)]


def branches(found, bottom_l):
    """Fingers of each branch by row: the bottom drain is named after the
    cascode that it feeds."""
    cascode = [f for f in found if f[1] != bottom_l and f[3] == "casc"]
    above = {}
    for _, _, source, _, drain in cascode:
        above[source] = drain
        above[drain] = source
    rows = {"bottom": {}, "cascode": {}, "dummy": []}
    for f in found:
        x, length, source, gate, drain = f
        if {source, gate, drain} == {"b"}:
            rows["dummy"].append(length)
        elif gate == "casc":
            branch = source if drain.startswith("$") else drain
            rows["cascode"].setdefault(branch, []).append(x)
        else:
            assert gate == "ref" and "s" in (source, drain) and length == bottom_l
            mid = drain if source == "s" else source
            rows["bottom"].setdefault(above[mid], []).append(x)
    return rows


def test_one_one_four_by_hand(built):
    # Four fingers a unit: ref 4, out0 4 and out1 16 fingers in each row, one
    # dummy at each end of both rows, every centroid on the row centre.
    found = fingers(str(built / "gds" / "mirror_cascode.gds"), "mirror_cascode")
    rows = branches(found, 1.0)
    for row in ("bottom", "cascode"):
        assert {k: len(v) for k, v in rows[row].items()} == {"ref": 4, "out0": 4, "out1": 16}
        xs = [x for group in rows[row].values() for x in group]
        centre = (min(xs) + max(xs)) / 2
        for group in rows[row].values():
            assert sum(group) / len(group) == pytest.approx(centre, abs=STEP)
    assert sorted(rows["dummy"]) == [0.5, 0.5, 1.0, 1.0]


def test_two_fingers_a_unit_offsets(tmp_path):
    # Two fingers a unit: ref and out0 one finger pitch (1.29 um) either
    # side of the centre in the bottom row, 1.07 um in the cascode row.
    shapes = mirror.mirror_cascode("nfet_01v8", w=2.0, l=1.0, ratios=(1, 1, 4),
                                      unit_fingers=2, l_casc=0.5, name="two").shapes
    path = str(tmp_path / "two.gds")
    write_gds(path, to_cell("two", shapes))
    rows = branches(fingers(path, "two"), 1.0)
    assert {k: len(v) for k, v in rows["bottom"].items()} == {"ref": 2, "out0": 2, "out1": 8}
    for row, side in (("bottom", PITCH), ("cascode", 1.07)):
        xs = [x for group in rows[row].values() for x in group]
        centre = (min(xs) + max(xs)) / 2
        centroid = {k: sum(v) / len(v) - centre for k, v in rows[row].items()}
        assert centroid["ref"] == pytest.approx(-side, abs=STEP)
        assert centroid["out0"] == pytest.approx(side, abs=STEP)
        assert centroid["out1"] == pytest.approx(0, abs=STEP)


def test_pfet_one_two_by_hand(built):
    found = fingers(str(built / "gds" / "mirror_cascode_pfet.gds"), "mirror_cascode_pfet")
    rows = branches(found, 1.0)
    for row in ("bottom", "cascode"):
        assert {k: len(v) for k, v in rows[row].items()} == {"ref": 2, "out0": 4}
        xs = [x for group in rows[row].values() for x in group]
        centre = (min(xs) + max(xs)) / 2
        for group in rows[row].values():
            assert sum(group) / len(group) == pytest.approx(centre, abs=STEP)
    assert sorted(rows["dummy"]) == [0.5, 0.5, 1.0, 1.0]


def test_bottom_fingers_in_pattern_order(built):
    found = fingers(str(built / "gds" / "mirror_cascode.gds"), "mirror_cascode")
    rows = branches(found, 1.0)
    order = sorted((x, branch) for branch, xs in rows["bottom"].items() for x in xs)
    names = mirror.branch_names(3)
    assert [branch for _, branch in order] == [names[k] for k in mirror.finger_pattern((1, 1, 4), 4)]


# ------------------------------------------------------------------------------
#  Schematics
# ------------------------------------------------------------------------------

def devices(lines):
    """Device lines by name less the finger suffix: (nodes and sizes, count)."""
    found = {}
    for line in lines[1:-1]:
        name, rest = line.split(" ", 1)
        base = name.rsplit("_", 1)[0]
        text, count = found.get(base, (rest, 0))
        assert text == rest, line
        found[base] = (rest, count + 1)
    return found


def test_schematic_cascoded():
    netlist = mirror.mirror_cascode("nfet_01v8", 2.0, 1.0, (1, 1, 4), l_casc=0.5).netlist
    lines = netlist.splitlines()
    assert lines[0] == ".subckt mirror_cascode ref out0 out1 casc s b"
    found = devices(lines)
    assert found["XMREF"] == ("ref_mid ref s b sky130_fd_pr__nfet_01v8 w=2 l=1", 2)
    assert found["XCREF"] == ("ref casc ref_mid b sky130_fd_pr__nfet_01v8 w=2 l=0.5", 2)
    assert found["XMOUT1"] == ("out1_mid ref s b sky130_fd_pr__nfet_01v8 w=2 l=1", 8)
    assert found["XCOUT1"] == ("out1 casc out1_mid b sky130_fd_pr__nfet_01v8 w=2 l=0.5", 8)


def test_schematic_plain():
    drawn = mirror.mirror_cascode("pfet_01v8", 1.0, 0.5, (1, 3), cascode=False,
                                  name="mirror_plain")
    shapes, netlist = drawn.shapes, drawn.netlist
    lines = netlist.splitlines()
    assert lines[0] == ".subckt mirror_plain ref out0 s b"
    found = devices(lines)
    assert found["XMREF"] == ("ref ref s b sky130_fd_pr__pfet_01v8 w=1 l=0.5", 2)
    assert found["XMOUT0"] == ("out0 ref s b sky130_fd_pr__pfet_01v8 w=1 l=0.5", 6)
    assert found["XDUMMY"] == ("b b b b sky130_fd_pr__pfet_01v8 w=1 l=0.5", 2)
    assert sorted(text for text, *_ in shapes.labels) == ["b", "out0", "ref", "s"]
