# ==============================================================================
#  test_mirror.py    Mirror finger patterns, centroids and netlists
# ==============================================================================

from collections import Counter

import klayout.db as kdb
import pytest

from glelayout import cells, geometry, mirror, mos, tech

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
    """Every gate finger of a cell as (x, L, source, gate, drain) net names,
    from klayout's device extraction over the drawn layers and labels."""
    layout, cell = geometry.load(path, name)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layers = {key: l2n.make_polygon_layer(layout.layer(*tech.LAYERS[key]), key)
              for key in ("diff", "poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3")}
    gate = layers["diff"] & layers["poly"]
    sd = layers["diff"] - gate
    l2n.register(gate, "gate")
    l2n.register(sd, "sd")
    l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor("MOS"),
                        {"SD": sd, "G": gate, "P": layers["poly"]})

    stack = ["licon", "li", "mcon", "met1", "via", "met2", "via2", "met3"]
    for key in stack + ["poly"]:
        l2n.connect(layers[key])
    l2n.connect(sd)
    l2n.connect(sd, layers["licon"])
    l2n.connect(layers["poly"], layers["licon"])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(layers[lower], layers[upper])
    for key in ("met1", "met2"):
        l2n.connect(layers[key], l2n.make_text_layer(layout.layer(*tech.LABELS[key]), key + "_label"))
    l2n.extract_netlist()

    found = []
    for device in l2n.netlist().circuit_by_name(name).each_device():
        nets = [device.net_for_terminal(t).expanded_name() for t in ("S", "G", "D")]
        found.append((device.trans.disp.x, round(device.parameter("L"), 3), *nets))
    return found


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
    # Two fingers a unit: ref 2, out0 2 and out1 8 fingers in each row, one
    # dummy at each end of both rows.
    found = fingers(str(built / "gds" / "mirror_cascode.gds"), "mirror_cascode")
    rows = branches(found, 1.0)
    assert {k: len(v) for k, v in rows["bottom"].items()} == {"ref": 2, "out0": 2, "out1": 8}
    assert {k: len(v) for k, v in rows["cascode"].items()} == {"ref": 2, "out0": 2, "out1": 8}
    assert sorted(rows["dummy"]) == [0.5, 0.5, 1.0, 1.0]

    # centroids against the docstring: bottom ref and out0 one finger pitch
    # (1.29 um) either side, cascode ref and out0 1.07 um either side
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
    assert [branch for _, branch in order] == [names[k] for k in mirror.finger_pattern((1, 1, 4))]


# ------------------------------------------------------------------------------
#  Schematics
# ------------------------------------------------------------------------------

def test_schematic_cascoded():
    _, netlist = mirror.mirror_cascode("nfet_01v8", 2.0, 1.0, (1, 1, 4), l_casc=0.5)
    lines = netlist.splitlines()
    assert lines[0] == ".subckt mirror_cascode ref out0 out1 casc s b"
    assert "XMREF ref_mid ref s b sky130_fd_pr__nfet_01v8 w=2 l=1 m=2" in lines
    assert "XCREF ref casc ref_mid b sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2" in lines
    assert "XMOUT1 out1_mid ref s b sky130_fd_pr__nfet_01v8 w=2 l=1 m=8" in lines
    assert "XCOUT1 out1 casc out1_mid b sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=8" in lines


def test_schematic_plain():
    shapes, netlist = mirror.mirror_cascode("pfet_01v8", 1.0, 0.5, (1, 3), cascode=False,
                                            name="mirror_plain")
    lines = netlist.splitlines()
    assert lines[0] == ".subckt mirror_plain ref out0 s b"
    assert "XMREF ref ref s b sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=2" in lines
    assert "XMOUT0 out0 ref s b sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=6" in lines
    assert "XDUMMY b b b b sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=2" in lines
    assert sorted(text for text, *_ in shapes.labels) == ["b", "out0", "ref", "s"]
