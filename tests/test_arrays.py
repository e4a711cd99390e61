# ==============================================================================
#  test_arrays.py    Resistor and MIM arrays: values, pitches, centroid, pins
# ==============================================================================

import os
import re
import subprocess

import capacitors
import klayout.db as kdb
import pytest

from glelayout.checks import geometry
from glelayout.primitives import cell, cells, mim, resistor, tech, units


def build(tmp_path, name, maker):
    drawn = maker()
    assert drawn.name == name
    cells.write(str(tmp_path), drawn)
    return geometry.load(str(tmp_path / "gds" / f"{name}.gds"), name)


def refused(tmp_path, capsys, name, kwargs):
    """The cell drawn from the command line with kwargs replaced: status 2,
    the message on stderr and no file written."""
    params = [f"--param={key}={value!r}" for key, value in kwargs.items()]
    assert cells.main(["--out", str(tmp_path)] + params + [name]) == 2
    assert os.listdir(tmp_path) == []
    return capsys.readouterr().err


def boxes(layout, cell, layer):
    dbu = layout.dbu
    return sorted((round(b.left * dbu, 3), round(b.bottom * dbu, 3), round(b.right * dbu, 3),
                   round(b.top * dbu, 3)) for b in (p.bbox() for p in geometry.region(layout, cell, layer).each()))


# ------------------------------------------------------------------------------
#  Resistor array
# ------------------------------------------------------------------------------

def test_resistor_cell_by_hand():
    # eight 0.69 um x 51.9 um units in series at tt and 27 C, each
    # 325 * 52.147 / 0.689 * (1 - 3 * 0.514e-3 + 9 * 0.122e-5) + 345.8312 / 0.8448
    unit = 24559.98 + 409.364
    assert resistor.group_ohms(0.69, 51.9, 8) == pytest.approx(8 * unit, rel=1e-6, abs=0)
    assert 8 * unit == pytest.approx(200e3, rel=0.005, abs=0)


def test_resistor_parallel_by_hand():
    unit = units.res_high_po_ohms(1.41, 10.0)
    assert resistor.group_ohms(1.41, 10.0, 4, "parallel") == pytest.approx(unit / 4, rel=1e-9, abs=0)


@pytest.mark.parametrize("width, length, count, groups", [
    (0.69, 51.9, 8, ("1", "2")), (1.41, 3.0, 3, ("x",)), (0.35, 2.0, 2, ("1", "2"))])
def test_resistor_drawn_at_its_pitch(tmp_path, width, length, count, groups):
    layout, cell = build(tmp_path, "resistor_array",
                         lambda: resistor.resistor_array(width, length, count, groups))
    pitch_x, pitch_y = units.resistor_unit_pitch(width, length)
    bodies = boxes(layout, cell, "polyres")
    assert len(bodies) == count * len(groups) + 2
    for left, right in zip(bodies, bodies[1:]):
        assert right[0] - left[0] == pytest.approx(pitch_x, rel=1e-9, abs=0)
    for body in bodies:
        assert (body[2] - body[0], body[3] - body[1]) == (pytest.approx(width, rel=1e-9, abs=0), pytest.approx(length, rel=1e-9, abs=0))
    for poly in boxes(layout, cell, "poly"):
        assert poly[3] - poly[1] == pytest.approx(pitch_y, rel=1e-9, abs=0)


def test_pattern():
    assert resistor.pattern(4, ("1", "2")) == list("12211221")
    assert resistor.pattern(2, ("p", "q")) == list("pqqp")
    assert resistor.pattern(3, ("x",)) == list("xxx")


@pytest.mark.parametrize("count", [2, 4, 6, 8])
def test_pattern_centroid(count):
    order = resistor.pattern(count, ("1", "2"))
    first = sum(k for k, g in enumerate(order) if g == "1")
    second = sum(k for k, g in enumerate(order) if g == "2")
    assert first == second


def test_links_series_even():
    straps, pads = resistor.links([1, 4, 5, 8], "series", "1")
    assert straps == [("top", 1, 4, "n1_1"), ("bottom", 4, 5, "n1_2"), ("top", 5, 8, "n1_3")]
    assert pads == [("a1", "bottom", 1), ("b1", "bottom", 8)]


def test_links_series_odd_and_single():
    straps, pads = resistor.links([0, 1, 2], "series", "x")
    assert straps == [("top", 0, 1, "nx_1"), ("bottom", 1, 2, "nx_2")]
    assert pads == [("ax", "bottom", 0), ("bx", "top", 2)]
    assert resistor.links([3], "series", "x") == ([], [("ax", "bottom", 3), ("bx", "top", 3)])


def test_links_parallel():
    straps, pads = resistor.links([2, 3, 6], "parallel", "2")
    assert straps == [("bottom", 2, 3, "a2"), ("bottom", 3, 6, "a2"),
                      ("top", 2, 3, "b2"), ("top", 3, 6, "b2")]
    assert pads == [("a2", "bottom", 2), ("b2", "top", 2)]


def test_resistor_schematic_names_the_width():
    netlist = resistor.resistor_array(1.41, 3.0, 2, ("1",), "parallel").netlist
    assert "XR1_0 a1 b1 sub sky130_fd_pr__res_high_po_1p41 l=3" in netlist
    assert "XR1_1 a1 b1 sub sky130_fd_pr__res_high_po_1p41 l=3" in netlist
    assert "XDUMMY_1 sub sub sub sky130_fd_pr__res_high_po_1p41 l=3" in netlist
    assert "m=" not in netlist


def test_parallel_group_simulates_as_stated(tmp_path):
    # ngspice ignores m on the kit's res_high_po subcircuits, so the
    # schematic must give each unit its own line; a DC run of the group must
    # draw the current of the stated resistance
    netlist = resistor.resistor_array(0.69, 2.075, 2, ("1",), "parallel", name="pair").netlist
    deck = tmp_path / "pair.sp"
    deck.write_text(f"""* parallel group
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
{netlist}
X1 a 0 0 pair
Va a 0 1
.control
set num_threads=1
op
print i(Va)
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True)
    found = re.search(r"^i\(va\) = (\S+)", run.stdout, re.M)
    assert found, run.stdout[-1500:]
    stated = resistor.group_ohms(0.69, 2.075, 2, "parallel")
    assert -1 / float(found.group(1)) == pytest.approx(stated, rel=1e-4, abs=0)


@pytest.mark.parametrize("kwargs, message", [
    ({"width": 0.7}, "resistor width 0.7 um is not one of the kit's widths 0.35, 0.69, 1.41, 2.85, 5.73 um"),
    ({"length": 0.505}, "resistor length 0.505 um is below 0.51 um"),
    ({"count": 3}, "unit count 3 per group is odd; two interleaved groups need an even count"),
    ({"count": 0}, "unit count 0 per group is below the limit of 1"),
    ({"count": 2.0}, "unit count 2.0 is not an integer"),
    ({"connect": "star"}, "connection 'star' is unknown; use series or parallel"),
    ({"groups": ("1", "2", "3")}, "3 groups are outside the limit of 1 to 2"),
    ({"groups": ()}, "0 groups are outside the limit of 1 to 2"),
    ({"groups": ("A", "b")}, "group name 'A' is not lower-case letters and digits"),
    ({"groups": ("1", "1")}, "group names ['1', '1'] repeat"),
])
def test_resistor_refused(tmp_path, capsys, kwargs, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        resistor.resistor_array(**kwargs)
    assert message in refused(tmp_path, capsys, "resistor_array", kwargs)


def test_single_group_odd_count_is_drawn():
    resistor.resistor_array(0.69, 2.0, 3, ("1",))


# ------------------------------------------------------------------------------
#  MIM array
# ------------------------------------------------------------------------------

def test_mim_cell_by_hand():
    # eight 9.53 um square units: 2 fF/um2 over 9.68 um a side
    assert mim.capacitor_farads(9.53, 9.53, 4, 2) == pytest.approx(8 * 2e-15 * 9.68 ** 2, rel=1e-9, abs=0)
    assert 8 * 2e-15 * 9.68 ** 2 == pytest.approx(1.5e-12, rel=0.001, abs=0)


def test_row_pattern():
    assert mim.row_pattern(2) == list("ABBA")
    assert mim.row_pattern(4) == list("ABBAABBA")


def plates(layout, cell):
    """capm boxes by capacitor, traced by the geometry check: A, B or dummy."""
    found = {"ba": [], "bb": [], "dummy": []}
    for plate in geometry.trace_plates(layout, cell):
        found["dummy" if plate.dummy else plate.bottom].append(plate.box)
    return found


@pytest.mark.parametrize("width, height, columns, rows", [
    (9.53, 9.53, 4, 2), (3.0, 6.0, 2, 2), (2.0, 2.0, 3, 4), (1.0, 1.0, 1, 2), (5.0, 5.0, 1, 2)])
def test_mim_centroid_and_pitch(tmp_path, width, height, columns, rows):
    layout, cell = build(tmp_path, "mim_array", lambda: mim.mim_array(width, height, columns, rows))
    found = plates(layout, cell)
    assert len(found["ba"]) == len(found["bb"]) == columns * rows
    assert len(found["dummy"]) == (columns + 2) * (2 * rows + 2) - 2 * columns * rows
    assert geometry.check_capacitors(layout, cell) == []

    pitch_x, pitch_y = units.mim_unit_pitch(width, height)
    active = sorted(found["ba"] + found["bb"], key=lambda b: (b.bottom, b.left))
    rows_y = sorted({b.bottom for b in active})
    for low, high in zip(rows_y, rows_y[1:]):
        assert (high - low) * layout.dbu == pytest.approx(pitch_y, rel=1e-9, abs=0)
    first_row = [b.left for b in active if b.bottom == rows_y[0]]
    for left, right in zip(first_row, first_row[1:]):
        assert (right - left) * layout.dbu == pytest.approx(pitch_x, rel=1e-9, abs=0)
    for b in active:
        assert (b.width() * layout.dbu, b.height() * layout.dbu) == (pytest.approx(width, rel=1e-9, abs=0), pytest.approx(height, rel=1e-9, abs=0))


@pytest.mark.parametrize("kwargs, message", [
    ({"width": 0.995}, "MIM unit width 0.995 um is below 1.0 um (rule capm.1)"),
    ({"height": 0.995}, "MIM unit height 0.995 um is below 1.0 um (rule capm.1)"),
    ({"rows": 3}, "row count 3 per capacitor is odd; the centroid needs an even count"),
    ({"rows": 0}, "row count 0 is below the limit of 1"),
    ({"columns": 0}, "column count 0 is below the limit of 1"),
    ({"columns": 2.0}, "column count 2.0 is not an integer"),
    ({"width": 5.002}, "MIM unit width = 5.002 um is off the 5 nm grid"),
])
def test_mim_refused(tmp_path, capsys, kwargs, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        mim.mim_array(**kwargs)
    assert message in refused(tmp_path, capsys, "mim_array", kwargs)


# ------------------------------------------------------------------------------
#  MIM pins
# ------------------------------------------------------------------------------

def pin_faults(tmp_path, drawn):
    cells.write(str(tmp_path), drawn)
    return geometry.pin_faults(drawn, str(tmp_path / "gds" / f"{drawn.name}.gds"))


outward = geometry.outward
net_tracer = geometry.net_tracer
point_in = geometry.point_in


def test_mim_pins_by_hand():
    # Each stub runs down the middle of its spine, 1.84 um outside the first
    # or last capm (capm.3 0.14 + capm.2b 1.2 + half the 1.0 um spine), and
    # ends 0.4 + 0.33 um past the ring. The ring's outer edge lies one pitch
    # (11.01 um), 0.43 um and a 0.41 um tap below the first row, and as far
    # above the last (33.03 um) row's top.
    drawn = mim.mim_array()
    expected = {"ta": (-2.005, -12.58, -1.675, -11.85), "ba": (-2.005, 54.41, -1.675, 55.14),
                "tb": (42.315, -12.58, 42.645, -11.85), "bb": (42.315, 54.41, 42.645, 55.14)}
    for port, box in expected.items():
        (pin,) = drawn.pins[port]
        assert (pin.layer, pin.access) == ("met3", "edge")
        assert pin.box == pytest.approx(box, rel=0, abs=1e-9)
    assert drawn.ring_box == pytest.approx((-14.05, -11.85, 54.69, 54.41), rel=0, abs=1e-9)


@pytest.mark.parametrize("width, height, columns, rows", [
    (9.53, 9.53, 4, 2), (5.0, 5.0, 1, 2), (1.0, 1.0, 1, 2), (8.855, 8.855, 12, 4)])
def test_mim_every_port_has_a_pin(tmp_path, width, height, columns, rows):
    drawn = mim.mim_array(width, height, columns, rows)
    assert cell.unreachable(drawn) == []
    for port, side in (("ta", "bottom"), ("tb", "bottom"), ("ba", "top"), ("bb", "top")):
        (pin,) = drawn.pins[port]
        assert (pin.layer, pin.access) == ("met3", "edge")
        assert pin.box[2] - pin.box[0] >= 0.33 - 1e-9
        assert outward(pin.box, drawn.ring_box) == side
    assert pin_faults(tmp_path, drawn) == []


@pytest.mark.parametrize("width, height, columns, rows", [
    (9.53, 9.53, 4, 2), (5.0, 5.0, 1, 2), (1.0, 1.0, 1, 2), (8.855, 8.855, 12, 4)])
def test_mim_frame_pieces_on_sub(tmp_path, width, height, columns, rows):
    # the slots leave the met3 frame in four pieces, each with its via stack
    # to the ring, and the notches leave the met4 frame whole
    layout, top = build(tmp_path, "mim_array", lambda: mim.mim_array(width, height, columns, rows))
    net_at = net_tracer(layout, top)
    for layer, ports, frame_pieces in (("met3", {"ta", "ba", "tb", "bb"}, 4), ("met4", {"ta", "tb"}, 1)):
        nets = [net_at(layer, *point_in(polygon, layout.dbu))
                for polygon in geometry.region(layout, top, layer).each()]
        assert sorted(nets) == sorted(list(ports) + ["sub"] * frame_pieces)


@pytest.mark.parametrize("case", sorted(capacitors.PIN_CASES))
def test_mim_pin_cases(tmp_path, case):
    make, port, fault = capacitors.PIN_CASES[case]
    faults = pin_faults(tmp_path, make())
    if port is None:
        assert faults == []
    else:
        assert (port, fault) in faults, faults


def test_mim_pin_outside_by_side():
    ring = (0, 0, 10, 10)
    assert outward((2, 10, 3, 11), ring) == "top"
    assert outward((2, -1, 3, 0), ring) == "bottom"
    assert outward((10, 2, 11, 3), ring) == "right"
    assert outward((-1, 2, 0, 3), ring) == "left"
    assert outward((2, 9, 3, 11), ring) is None
    assert outward((9, 2, 11, 3), ring) is None
