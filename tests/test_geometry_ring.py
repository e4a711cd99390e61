# ==============================================================================
#  test_geometry_ring.py    Guard-ring check on good and broken rings
# ==============================================================================

import gdstk
import pytest

import rings
from glelayout.checks import geometry
from glelayout.primitives.draw import to_cell, write_gds


def written(tmp_path, shapes, name="guard_ring"):
    path = str(tmp_path / f"{name}.gds")
    write_gds(path, to_cell(name, shapes))
    return path


@pytest.mark.parametrize("case", sorted(rings.CASES))
def test_ring_cases(tmp_path, case):
    make, clean = rings.CASES[case]
    failures = geometry.check_ring(written(tmp_path, make()), "guard_ring")
    assert (failures == []) == clean, failures


def test_gap_names_the_layer(tmp_path):
    failures = geometry.check_ring(written(tmp_path, rings.gap("met1", 0.005)), "guard_ring")
    assert failures == ["guard ring: met1 over the tap is not a closed ring",
                        "guard ring: no mcon joins the ring on its bottom side",
                        "guard ring: no mcon joins the ring on its top side",
                        "guard ring: no mcon joins the ring on its left side",
                        "guard ring: no mcon joins the ring on its right side",
                        "guard ring: label 'ring' is not on the met1 ring"]


def test_missing_file(tmp_path):
    with pytest.raises(geometry.GeometryError, match="no such GDS file"):
        geometry.check_ring(str(tmp_path / "none.gds"), "guard_ring")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    with pytest.raises(geometry.GeometryError, match="empty"):
        geometry.check_ring(str(path), "guard_ring")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(geometry.GeometryError, match="cannot be read"):
        geometry.check_ring(str(path), "guard_ring")


def test_library_without_cells(tmp_path):
    path = str(tmp_path / "nocell.gds")
    gdstk.Library().write_gds(path)
    with pytest.raises(geometry.GeometryError, match="holds no cell"):
        geometry.check_ring(path, "guard_ring")


def test_wrong_cell_name(tmp_path):
    path = written(tmp_path, rings.clean())
    with pytest.raises(geometry.GeometryError, match="no cell named 'nokit_ring'"):
        geometry.check_ring(path, "nokit_ring")


def test_command_line(tmp_path, capsys):
    # a lone ring holds no pair, so the run fails after passing its ring
    good = written(tmp_path, rings.clean())
    assert geometry.main([good]) == 1
    out = capsys.readouterr().out
    assert "PASS guard_ring: tap rings" in out and "no cell holds an input pair" in out


@pytest.mark.parametrize("case", sorted(rings.CASES))
def test_every_ring_rule(tmp_path, case):
    make, clean = rings.CASES[case]
    layout, cell = geometry.load(written(tmp_path, make()), "guard_ring")
    failures = geometry.check_rings(layout, cell)
    assert (failures == []) == clean, failures
