# ==============================================================================
#  test_geometry_pair.py    Centroid, dummy and ring rules on hand-built pairs
# ==============================================================================

import pytest

import capacitors
import pairs
from glelayout.checks import geometry
from glelayout.primitives import cells
from glelayout.primitives.draw import to_cell, write_gds

RULES = {
    "centroid":   geometry.CENTROID,
    "dummies":    geometry.DUMMIES,
    "guard ring": geometry.PAIR_RING,
    "tap ring":   geometry.TAP_RING,
}


def written(tmp_path, shapes, name="pair"):
    path = str(tmp_path / f"{name}.gds")
    write_gds(path, to_cell(name, shapes))
    return path


def judged(tmp_path, shapes):
    failures, judged = geometry.check_cell(written(tmp_path, shapes), "pair")
    assert "input pair on ga/gb" in judged
    return failures


@pytest.mark.parametrize("case", sorted(pairs.CASES))
def test_pair_cases(tmp_path, case):
    make, rule = pairs.CASES[case]
    failures = judged(tmp_path, make())
    if rule is None:
        assert failures == []
    else:
        assert any(f.startswith(RULES[rule]) for f in failures), failures


def test_centroid_by_hand(tmp_path):
    # Four a row on a 1.2 um pitch, gate centre at 0.4 um into each island.
    # A sits at fingers 1 and 4 of row one and 2 and 3 of row two, so its
    # centroid is at x = 2.5 x 1.2 + 0.4 = 3.4 um and, with rows at 0 and
    # 8 um and the gate centre 0.5 um up, y = 4.5 um.
    layout, cell = geometry.load(written(tmp_path, pairs.clean()), "pair")
    fingers = geometry.trace(layout, cell)
    assert geometry.select_pair(fingers)[2] is None
    for device in "AB":
        x, y = geometry.centroid([f for f in fingers if geometry.device_of(f) == device])
        assert (x * layout.dbu, y * layout.dbu) == (pytest.approx(3.4), pytest.approx(4.5))
    assert sum(f.dummy for f in fingers) == 4


@pytest.mark.parametrize("shift, axis", [((0.010, 0.005), "x"), ((0.005, 0.010), "y"),
                                         ((0.015, 0.010), "x"), ((0.010, 0.015), "y")])
def test_worst_axis_named(tmp_path, shift, axis):
    failures = judged(tmp_path, pairs.clean(shift={"A": shift}))
    assert len(failures) == 1 and f"{axis} over the 5 nm limit" in failures[0]


@pytest.mark.parametrize("shift", [(0.005, 0.005), (-0.005, 0.005), (0.005, -0.005)])
def test_one_step_both_axes(tmp_path, shift):
    assert judged(tmp_path, pairs.clean(shift={"A": shift})) == []


def test_either_symmetry(tmp_path):
    # 4k fingers a row keep each device under the reflection, 4k + 2 under
    # the rotation; both must pass
    assert judged(tmp_path, pairs.clean(pairs.FOUR)) == []
    assert judged(tmp_path, pairs.clean(pairs.SIX)) == []


def test_closed_outer_ring_does_not_hide_open_inner(tmp_path):
    failures = judged(tmp_path, pairs.open_inner_in_closed_outer())
    assert f"{geometry.PAIR_RING} (the tap ring nearest the pair is open)" in failures


def test_two_closed_rings_judge_the_inner(tmp_path):
    shapes = pairs.pair(pairs.FOUR)
    pairs.ring(shapes)
    pairs.ring(shapes, margin=1.0)
    assert judged(tmp_path, shapes) == []


def test_no_pair_is_not_judged(tmp_path):
    shapes = pairs.pair(["DDD"])
    pairs.ring(shapes)
    assert geometry.check_cell(written(tmp_path, shapes), "pair") == ([], ["tap rings"])


def test_one_device_only(tmp_path):
    shapes = pairs.clean(["DAAD"])
    shapes.label("gb", "met2", 0.0, 0.0)
    failures = judged(tmp_path, shapes)
    assert failures == ["pair: no gate finger on ga and gb (2 and 0 found)"]


@pytest.mark.parametrize("overrides", [dict(fingers=2), dict(w=1.825, l=2.0, fingers=2),
                                       dict(w=1.825, l=2.0, fingers=12)])
def test_interdigitated_pair_drawn_clean(tmp_path, overrides):
    # the smallest pair that diffpair_interdigitated draws, and the size at
    # which an odd count of 11 was drawn with centroids 208.2 nm apart
    shapes = cells.draw("diffpair_interdigitated", overrides).shapes
    path = written(tmp_path, shapes, "diffpair_interdigitated")
    assert geometry.check_cell(path, "diffpair_interdigitated") == ([], ["tap rings", "input pair on ga/gb"])


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def test_command_line(tmp_path, capsys):
    good = written(tmp_path, pairs.clean(), "good")
    bad = written(tmp_path, pairs.clean(["ABBAD", "DBAABD"]), "bad")
    assert geometry.main([good]) == 0
    assert geometry.main([good, bad]) == 1
    out = capsys.readouterr().out
    assert "PASS good: tap rings, input pair on ga/gb" in out
    assert f"FAIL bad: {geometry.DUMMIES}" in out


def test_command_line_without_pair(tmp_path, capsys):
    shapes = pairs.pair(["DDD"])
    pairs.ring(shapes)
    assert geometry.main([written(tmp_path, shapes, "dummies")]) == 1
    assert "no cell holds an input pair" in capsys.readouterr().out


@pytest.mark.parametrize("content, message", [(None, "no such GDS file"), (b"", "empty"),
                                              (bytes(range(256)) * 4, "cannot be read")])
def test_command_line_bad_file(tmp_path, capsys, content, message):
    path = tmp_path / "pair.gds"
    if content is not None:
        path.write_bytes(content)
    assert geometry.main([str(path), written(tmp_path, pairs.clean(), "good")]) == 1
    assert message in capsys.readouterr().out


def test_command_line_cell_not_in_file(tmp_path, capsys):
    path = written(tmp_path, pairs.clean(), "pair")
    renamed = tmp_path / "nokit_pair.gds"
    renamed.write_bytes(open(path, "rb").read())
    assert geometry.main([str(renamed)]) == 1
    assert "no cell named 'nokit_pair'" in capsys.readouterr().out


# ------------------------------------------------------------------------------
#  Capacitor pair
# ------------------------------------------------------------------------------

CAP_RULES = {"centroid": geometry.CENTROID, "dummies": geometry.CAP_DUMMIES}


@pytest.mark.parametrize("case", sorted(capacitors.CASES))
def test_capacitor_cases(tmp_path, case):
    make, rule = capacitors.CASES[case]
    failures, judged = geometry.check_cell(written(tmp_path, make(), "mim_array"), "mim_array")
    assert "capacitor pair" in judged
    if rule is None:
        assert failures == []
    else:
        assert any(f.startswith(CAP_RULES[rule]) for f in failures), failures


def test_capacitor_units_traced(tmp_path):
    # four columns, two rows a capacitor: 8 units each and a ring of
    # 6 x 6 - 4 x 4 = 20 dummies
    layout, cell = geometry.load(written(tmp_path, capacitors.array(), "mim_array"), "mim_array")
    plates = geometry.trace_plates(layout, cell)
    kinds = sorted((p.top, p.bottom) for p in plates if not p.dummy)
    assert kinds == [("ta", "ba")] * 8 + [("tb", "bb")] * 8
    assert sum(p.dummy for p in plates) == 20
