# ==============================================================================
#  test_values.py    Extracted array values read back from netlists
# ==============================================================================

import os

import pytest

from glelayout.measure import values
from glelayout.primitives import units

CASES = os.path.join(os.path.dirname(__file__), "cases", "values")


def case(name):
    return os.path.join(CASES, name)


# ------------------------------------------------------------------------------
#  Reading
# ------------------------------------------------------------------------------

def test_chain_by_hand():
    netlist = values.read(case("good/resistor_array.spice"), "resistor_array")
    # eight units of 24969.35 ohm each, as in tests/test_units.py
    assert values.group_ohms(netlist, "a1", "b1") == pytest.approx(8 * 24969.35, abs=1)
    assert values.group_ohms(netlist, "a2", "b2") == pytest.approx(8 * 24969.35, abs=1)


def test_parallel_by_hand():
    netlist = values.read(case("parallel.spice"), "resistor_array")
    unit = units.res_high_po_ohms(1.41, 10.0)
    assert values.group_ohms(netlist, "a1", "b1") == pytest.approx(unit / 3, rel=1e-9, abs=0)


@pytest.mark.parametrize("word, value", [
    ("2e-15", 2e-15), ("2f", 2e-15), ("1m", 1e-3), ("1M", 1e-3), ("2.5meg", 2.5e6),
    ("3k", 3e3), (".5u", 0.5e-6), ("1e15", 1e15), ("7.97e-17", 7.97e-17)])
def test_spice_numbers(word, value):
    assert values.element_value(word, "value", "here") == pytest.approx(value, rel=1e-12, abs=0)


def test_capacitor_and_wiring():
    netlist = values.read(case("good/mim_array.spice"), "mim_array")
    devices, wiring = values.capacitor_farads(netlist, "ta", "ba")
    assert devices == pytest.approx(8 * 2e-15 * 9.68 ** 2, rel=1e-9, abs=0)
    assert wiring == pytest.approx(3.66106e-14 + 1e-16, rel=1e-9, abs=0)


@pytest.mark.parametrize("name, cell, message", [
    ("missing.spice", "resistor_array", "no such netlist"),
    ("garbled_line.spice", "resistor_array", "unparsed line 'R5 a1 b1 100'"),
    ("garbled_value.spice", "mim_array", "capacitance '1.2f3' is not a number"),
    ("no_ends.spice", "resistor_array", "subcircuit resistor_array has no .ends"),
    ("good/mim_array.spice", "resistor_array", "no subcircuit resistor_array"),
])
def test_bad_netlists_fail(name, cell, message):
    with pytest.raises(values.ValuesError, match=message):
        values.read(case(name), cell)


@pytest.mark.parametrize("name, ports, message", [
    ("branch.spice", ("a1", "b1"), "net n1 from a1 to b1 has 2 unvisited resistors"),
    ("broken.spice", ("a1", "b1"), "net n1 from a1 to b1 has 0 unvisited resistors"),
    ("crossed.spice", ("a1", "b1"), "reaches port a2 before b1"),
    ("wrong_model.spice", ("a1", "b1"), "net a1 from a1 to b1 has 0 unvisited resistors"),
])
def test_bad_chains_fail(name, ports, message):
    netlist = values.read(case(name), "resistor_array")
    with pytest.raises(values.ValuesError, match=message):
        values.group_ohms(netlist, *ports)


def test_unit_on_another_plate_fails():
    netlist = values.read(case("wrong_pair.spice"), "mim_array")
    with pytest.raises(values.ValuesError, match="device X1 joins ta and bb, not ta and ba"):
        values.capacitor_farads(netlist, "ta", "ba")


def test_no_capacitor_fails():
    netlist = values.read(case("good/resistor_array.spice"), "resistor_array")
    with pytest.raises(values.ValuesError, match="no sky130_fd_pr__cap_mim_m3_1 joins ta and ba"):
        values.capacitor_farads(netlist, "ta", "ba")


# ------------------------------------------------------------------------------
#  Comparison
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("stated, extracted, ok", [
    (200e3, 200e3 * 1.0009, True), (200e3, 200e3 * 1.0011, False),
    (200e3, 200e3 * 0.9991, True), (200e3, 200e3 * 0.9989, False),
    (1.5e-12, 1.5e-12, True)])
def test_agree_at_the_tolerance(stated, extracted, ok):
    assert values.agree(stated, extracted) is ok


def test_main_passes_on_the_cells(capsys):
    assert values.main([case("good")]) == 0
    out = capsys.readouterr().out
    assert out.count("PASS") == 4
    assert "agree within 0.1%" in out


def test_main_fails_on_a_missing_netlist(capsys):
    assert values.main([case("no_mim")]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_main_fails_just_past_the_tolerance(capsys):
    assert values.main([case("off")]) == 1
    out = capsys.readouterr().out
    assert "resistor_array a1-b1 (ohm)" in out and "FAIL a device value is off" in out


# ------------------------------------------------------------------------------
#  Time constant of the stage
# ------------------------------------------------------------------------------

RECORD = {"flf": {"k_rad_s": 770863.0}, "resistor_unit": {"length_um": 7.375}}


def test_time_constant_by_hand():
    # three feedback units and two integrating units a side; the 51.9 um
    # sense unit on x1p and the Miller unit on x1n are left out
    found = {side: rest for side, *rest in values.time_constants(case("good"), RECORD)}
    unit_ohms = units.res_high_po_ohms(0.69, 7.375)
    unit_farads = units.mim_farads(8.855, 8.855)
    for side, wiring in (("p", 15e-15), ("n", 20e-15)):
        ohms, devices, extra, error = found[side]
        assert ohms == pytest.approx(3 * unit_ohms, rel=1e-9, abs=0)
        assert devices == pytest.approx(2 * unit_farads, rel=1e-9, abs=0)
        assert extra == pytest.approx(wiring, rel=1e-9, abs=0)
        hand = 3 * unit_ohms * (2 * unit_farads + wiring) * 770863.0 - 1
        assert error == pytest.approx(hand, rel=1e-9, abs=0)


def test_time_constant_of_the_record():
    # 40 units of 3999.14 ohm and 50 of 162.18 fF give the record's -0.0066 %
    k = 770863.0
    ohms = 40 * units.res_high_po_ohms(0.69, 7.375)
    farads = 50 * units.mim_farads(8.855, 8.855)
    assert (ohms * farads * k - 1) * 100 == pytest.approx(-0.0066, abs=0.0005)


@pytest.mark.parametrize("folder, record, message", [
    ("stage_broken", RECORD, "net fp_9 from x1p to iip has 0 unvisited resistors"),
    ("none", RECORD, "no such netlist"),
    ("good", {"flf": {}}, "no k_rad_s"),
])
def test_time_constant_refused(folder, record, message):
    with pytest.raises(values.ValuesError, match=message):
        values.time_constants(case(folder), record)
