# ==============================================================================
#  test_cells.py    Built cells: ports, grid, gates and patterns
# ==============================================================================

import re
from collections import Counter

import klayout.db as kdb
import pytest

from glelayout.checks import geometry
from glelayout.primitives import cells, diffpair, tech


PASSIVES = {"resistor_array", "mim_array"}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    cells.main(["--out", str(out)])
    return out


def subckt(path):
    text = open(path).read()
    header = re.search(r"^\.subckt (\S+) (.*)$", text, re.M)
    # one line a finger: the count of a device is its number of lines
    lines = re.findall(r"^X\S+ (\S+) (\S+) (\S+) (\S+) \S+ w=(\S+) l=(\S+)$", text, re.M)
    devices = [found + ("1",) for found in lines]
    return header.group(1), header.group(2).split(), devices


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_ports_are_labels_on_metal(built, name):
    top, ports, _ = subckt(built / "spice" / f"{name}.spice")
    assert top == name
    layout, cell = geometry.load(str(built / "gds" / f"{name}.gds"), name)
    found = {}
    for layer in tech.LABELS:
        metal = geometry.region(layout, cell, layer)
        for text, pos in geometry.texts(layout, cell, layer):
            spot = kdb.Region(kdb.Box(pos.x - 1, pos.y - 1, pos.x + 1, pos.y + 1))
            if not (metal & spot).is_empty():
                found[text] = layer
    assert sorted(found) == sorted(ports)


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_on_grid(built, name):
    layout, cell = geometry.load(str(built / "gds" / f"{name}.gds"), name)
    step = round(tech.GRID / layout.dbu)
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            box = shape.bbox()
            assert all(v % step == 0 for v in (box.left, box.bottom, box.right, box.top)), shape


@pytest.mark.parametrize("name", sorted(set(cells.CELLS) - PASSIVES))
def test_gates_match_schematic(built, name):
    layout, cell = geometry.load(str(built / "gds" / f"{name}.gds"), name)
    gates = geometry.region(layout, cell, "poly") & geometry.region(layout, cell, "diff")
    _, _, devices = subckt(built / "spice" / f"{name}.spice")
    assert gates.count() == sum(int(d[6]) for d in devices)

    # every gate drawn at a schematic W and L, as many of each as the m sum
    wanted = Counter()
    for d in devices:
        wanted[(round(float(d[4]), 3), round(float(d[5]), 3))] += int(d[6])
    drawn = Counter()
    for gate in gates.each():
        box = gate.bbox()
        drawn[(round(box.height() * layout.dbu, 3), round(box.width() * layout.dbu, 3))] += 1
    assert drawn == wanted


def test_centroid_gate_count_by_hand(built):
    # 8 fingers a side in two rows, an end dummy at each end of both rows and
    # two dummy rows of 10: 16 + 4 + 20 gates.
    layout, cell = geometry.load(str(built / "gds" / "diffpair_centroid.gds"), "diffpair_centroid")
    gates = geometry.region(layout, cell, "poly") & geometry.region(layout, cell, "diff")
    assert gates.count() == 40


# ------------------------------------------------------------------------------
#  Finger patterns
# ------------------------------------------------------------------------------

def test_abba():
    assert "".join(diffpair.abba(8)) == "ABBAABBA"
    assert "".join(diffpair.abba(2)) == "AB"
    assert "".join(diffpair.swapped(diffpair.abba(6))) == "BAABBA"


@pytest.mark.parametrize("pattern, nets", [
    ("AB", ["da", "s", "db"]),
    ("ABBA", ["da", "s", "db", "s", "da"]),
    ("BAAB", ["db", "s", "da", "s", "db"]),
    ("ABBAAB", ["da", "s", "db", "s", "da", "s", "db"]),
])
def test_source_drain(pattern, nets):
    assert diffpair.source_drain(list(pattern)) == nets


def test_three_alike_refused():
    with pytest.raises(ValueError, match="has no source and drain"):
        diffpair.source_drain(list("AAAB"))


@pytest.mark.parametrize("fingers", [2, 4, 6, 8])
def test_centroid_pattern_balanced(fingers):
    first = diffpair.abba(fingers)
    second = diffpair.swapped(first)
    positions = {"A": [], "B": []}
    for row, pattern in enumerate((first, second)):
        for k, device in enumerate(pattern):
            positions[device].append((k, row))
    for axis in (0, 1):
        mean_a = sum(p[axis] for p in positions["A"]) / fingers
        mean_b = sum(p[axis] for p in positions["B"]) / fingers
        assert mean_a == mean_b


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_built_rings_closed(built, name):
    port = "sub" if name in PASSIVES else "b"
    assert geometry.check_ring(str(built / "gds" / f"{name}.gds"), name, port) == []
