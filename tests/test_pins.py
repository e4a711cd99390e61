# ==============================================================================
#  test_pins.py    Every pin of every built cell reachable from outside
# ==============================================================================

import klayout.db as kdb
import pytest

import blocks
from glelayout.blocks import block, ota, route
from glelayout.checks import geometry
from glelayout.primitives import cells
from glelayout.primitives.cell import Pin


def written(tmp_path, drawn):
    cells.write(str(tmp_path), drawn)
    return str(tmp_path / "gds" / f"{drawn.name}.gds")


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_built_cells(tmp_path, name):
    drawn = cells.draw(name)
    assert geometry.pin_faults(drawn, written(tmp_path, drawn)) == []


@pytest.mark.parametrize("instance", sorted(ota.INSTANCES))
def test_ota_instances(tmp_path, instance):
    drawn = block.instances("ota_miller", ota.INSTANCES, ota.read()["cells"])[instance]
    assert geometry.pin_faults(drawn, written(tmp_path, drawn)) == []


def test_cell_not_first_in_the_file(tmp_path):
    drawn = cells.draw("diffpair_centroid")
    path = blocks.rewritten(written(tmp_path, drawn), drawn.name, str(tmp_path / "rewritten.gds"))
    layout = kdb.Layout()
    layout.read(path)
    assert layout.cell(0).name == "other"
    assert geometry.pin_faults(drawn, path) == []


def test_pin_under_a_track_fails(tmp_path):
    # the mirror's gate track runs on met3 from the gate pad up to the ref
    # bus; the ref bus under it is no pin
    drawn = cells.draw("mirror_cascode_pfet", {"cascode": False, "l_casc": None})
    track = next(r for r in drawn.shapes.rects if r[0] == "met3")
    bus = next(b for b in (p.box for p in drawn.pins["ref"]))
    under = (track[1] - 0.1, bus[1], track[3] + 0.1, bus[3])
    drawn.pins["ref"] = [Pin("met2", under, "above")]
    assert ("ref", "covered") in geometry.pin_faults(drawn, written(tmp_path, drawn))


def test_edge_pin_inside_the_ring_fails(tmp_path):
    drawn = cells.draw("diffpair_centroid")
    x0, y0, x1, y1 = drawn.pins["ga"][0].box
    drawn.pins["ga"] = [Pin("met3", (x0, y0 + 0.5, x1, y1 + 0.5), "edge")]
    assert ("ga", "ring") in geometry.pin_faults(drawn, written(tmp_path, drawn))


def test_pin_on_another_net_fails(tmp_path):
    drawn = cells.draw("diffpair_interdigitated")
    drawn.pins["da"] = list(drawn.pins["db"])
    assert ("da", "net") in geometry.pin_faults(drawn, written(tmp_path, drawn))


def test_port_without_pin_fails(tmp_path):
    drawn = cells.draw("mos_nfet")
    drawn.pins["g"] = []
    assert ("g", "none") in geometry.pin_faults(drawn, written(tmp_path, drawn))


def test_missing_gds_fails(tmp_path):
    drawn = cells.draw("mos_nfet")
    with pytest.raises(geometry.GeometryError, match="no such GDS file"):
        geometry.pin_faults(drawn, str(tmp_path / "none.gds"))


def test_router_refuses_an_edge_pin_inside_the_ring():
    # a stub that does not leave the ring has no side to be reached from
    grid = route.Grid((0.0, 0.0, 20.0, 20.0))
    inside = Pin("met3", (5.0, 5.0, 5.33, 6.0), "edge")
    with pytest.raises(route.RouteError, match="lies on or inside the ring"):
        route.edge_access(grid, inside, (4.0, 4.0, 10.0, 10.0))
    below = Pin("met3", (5.0, 3.0, 5.33, 4.0), "edge")
    assert route.edge_access(grid, below, (4.0, 4.0, 10.0, 10.0))


@pytest.mark.parametrize("centre, found", [
    (3.25, {4, 5, 6}),              # on track 5: it and both neighbours
    (3.0, {4, 5}),                  # between tracks 4 and 5
    (3.3, {5, 6}),
    (0.0, {-1, 0, 1}),
])
def test_tracks_of_a_stub(centre, found):
    lines = [round(k * route.PITCH, 3) for k in range(10)]
    assert route.tracks(lines, centre) == found


def test_edge_pin_on_a_track_goes_straight():
    # a met2 stub centred on a track is reached on that track; its
    # neighbours either side are offered too
    grid = route.Grid((0.0, 0.0, 20.0, 20.0))
    y = 13 * route.PITCH
    stub = Pin("met2", (1.0, y - 0.14, 3.0, y + 0.14), "edge")
    rows = {item.node[2] for item in route.edge_access(grid, stub, (3.0, 2.0, 10.0, 15.0))}
    assert rows == {12, 13, 14}
