# ==============================================================================
#  test_views.py    xschem symbols and LEF of the cells and blocks
# ==============================================================================

import os
import re
import shutil
import subprocess
from types import SimpleNamespace

import gdstk
import pytest

from decks import ROOT, figures, ngspice
from glelayout.primitives import cells, tech
from glelayout.views import check, lef, symbols
from glelayout.views.__main__ import main as views_main
from glelayout.views.check import CheckError
from glelayout.views.lef import LefError

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_LIBRARY = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
VIEWS = os.path.join(ROOT, "tests", "cases", "views")
SYMBOLS = os.path.join(ROOT, "xschem")
EXCHANGED = os.path.join(VIEWS, "ota_miller_pins_exchanged.patch")

# block -> its test schematic and the deck that gives the reference figures
BENCHES = {"ota_miller": ("op_ota_miller.sch", os.path.join(ROOT, "benches", "op.sp")),
           "flf_stage1": ("op_flf_stage1.sch", os.path.join(VIEWS, "op_flf_stage1.sp"))}

# The symmetric schematic puts vos_mv near 1e-11 mV, where 0.1 % of it is
# below ngspice's own rounding, so a figure may also be off by 1 nV (in mV).
FLOOR = 1e-6


def built_netlist(cell):
    path = os.path.join(ROOT, "build", "spice", f"{cell}.spice")
    assert os.path.isfile(path), f"{path} is missing; run make all"
    with open(path) as handle:
        return handle.read()


def header(cell):
    return (f".lib {KIT_LIBRARY} tt\n.temp 27\n.param vdd=1.8\n"
            f".include {os.path.join(ROOT, 'design', 'ota_miller.param')}\n"
            f".include {os.path.join(ROOT, 'build', 'spice', f'{cell}.spice')}\n")


def simulate(folder, title, cell, body):
    """A deck body under the header that signoff would give it, at tt and
    27 C, and the figures it printed."""
    body = re.sub(r"^\.end\s*\Z", "", body.rstrip() + "\n", flags=re.M)
    deck = folder / f"{title}.sp"
    deck.write_text(f"* {title}\n{header(cell)}{body}\n.end\n")
    result = ngspice(deck, folder)
    return figures(result.stdout), result


@pytest.fixture(scope="module")
def netlisted(tmp_path_factory):
    """xschem's netlist of each block's test schematic, with the committed
    symbols."""
    found = {}
    for cell, (schematic, _) in BENCHES.items():
        folder = tmp_path_factory.mktemp(f"xschem_{cell}")
        found[cell] = check.netlist(os.path.join(VIEWS, schematic), folder, [SYMBOLS])
    return found


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    """The figures of each block's reference deck, run the same way."""
    found = {}
    for cell, (_, deck) in BENCHES.items():
        folder = tmp_path_factory.mktemp(f"bench_{cell}")
        with open(deck) as handle:
            found[cell], result = simulate(folder, f"bench_{cell}", cell, handle.read())
        assert len(found[cell]) >= 4, result.stdout + result.stderr
    return found


def exchanged_symbols(folder):
    """A copy of the OTA's symbol with the deliberate test bug applied."""
    library = folder / "xschem"
    library.mkdir()
    shutil.copy(os.path.join(SYMBOLS, "ota_miller.sym"), library)
    with open(EXCHANGED) as handle:
        assert "deliberate test bug" in handle.readline()
    patched = subprocess.run(["patch", "-p1", "-i", EXCHANGED], cwd=folder,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    return library


# ------------------------------------------------------------------------------
#  Symbols
# ------------------------------------------------------------------------------

def test_a_symbol_for_every_cell_and_block():
    names = sorted(os.path.splitext(name)[0] for name in os.listdir(SYMBOLS))
    assert names == sorted(list(cells.CELLS) + cells.BLOCKS)


@pytest.mark.parametrize("cell", list(cells.CELLS) + cells.BLOCKS)
def test_symbol_pins_in_subcircuit_order(cell):
    with open(os.path.join(SYMBOLS, f"{cell}.sym")) as handle:
        text = handle.read()
    assert text.splitlines()[1].startswith(f"* {cell}: symbol written by python -m glelayout.views")
    assert f'format="@name @pinlist {cell}"' in text
    assert symbols.pin_names(text) == check.subckt_ports(built_netlist(cell), cell)
    assert len(re.findall(r"^B 5 .* dir=(in|out|inout)\}$", text, re.M)) == len(symbols.pin_names(text))


def test_symbol_refuses_a_port_without_direction():
    cell = SimpleNamespace(name="mos_odd", ports=["d", "g", "s", "bulk"], ring="ptap")
    with pytest.raises(symbols.SymbolError, match="bulk"):
        symbols.symbol(cell, "nowhere")


def test_block_symbol_refuses_a_changed_port_list():
    cell = SimpleNamespace(name="ota_miller", ports=["inp", "inn", "outp", "outn", "vdd", "vss"],
                           ring="")
    with pytest.raises(symbols.SymbolError, match="vcm"):
        symbols.symbol(cell, "nowhere")


def test_views_command_refuses_unknown_view_and_missing_gds(tmp_path, capsys):
    with pytest.raises(SystemExit) as raised:
        views_main(["--out", str(tmp_path), "schematic"])
    assert raised.value.code == 2
    assert views_main(["--out", str(tmp_path), "--gds", str(tmp_path / "none"), "lef"]) == 2
    assert "no GDS" in capsys.readouterr().err
    assert not (tmp_path / "lef").exists()


def test_pfet_rails_on_top_nfet_rails_below():
    placed = symbols.sides(cells.draw("mos_pfet"))
    assert placed["top"] == ["s", "b"] and placed["bottom"] == []
    placed = symbols.sides(cells.draw("mos_nfet"))
    assert placed["bottom"] == ["s", "b"] and placed["top"] == []


# ------------------------------------------------------------------------------
#  Symbol check: xschem's netlist
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", BENCHES)
def test_netlisted_pin_order(netlisted, cell):
    assert check.pin_order_faults(netlisted[cell], "xdut", built_netlist(cell), cell) == []


@pytest.mark.parametrize("cell", BENCHES)
def test_netlisted_testbench_gives_the_bench_figures(netlisted, reference, tmp_path, cell):
    found, result = simulate(tmp_path, f"xschem_{cell}", cell, netlisted[cell])
    assert check.figure_faults(found, reference[cell], floor=FLOOR) == [], result.stdout


def test_exchanged_pins_fail(tmp_path):
    library = exchanged_symbols(tmp_path)
    text = check.netlist(os.path.join(VIEWS, "op_ota_miller.sch"), tmp_path / "run", [library])
    faults = check.pin_order_faults(text, "xdut", built_netlist("ota_miller"), "ota_miller")
    assert faults == ["pin 1 of xdut meets net inn, where ota_miller has port inp",
                      "pin 2 of xdut meets net inp, where ota_miller has port inn"]


@pytest.mark.xfail(strict=True, reason="listed miss: the op testbench is symmetric, so with inp "
                   "and inn exchanged .op lands on the same point and only the sign of vos_mv, "
                   "near 1e-11 mV, changes; the pin order check is what catches this symbol")
def test_exchanged_pins_move_the_op_figures(reference, tmp_path):
    library = exchanged_symbols(tmp_path)
    text = check.netlist(os.path.join(VIEWS, "op_ota_miller.sch"), tmp_path / "run", [library])
    found, _ = simulate(tmp_path, "xschem_exchanged", "ota_miller", text)
    assert check.figure_faults(found, reference["ota_miller"], floor=FLOOR) != []


def test_missing_symbol_fails(tmp_path):
    text = check.netlist(os.path.join(VIEWS, "op_ota_miller.sch"), tmp_path, [])
    with pytest.raises(CheckError, match="xdut 0 times"):
        check.pin_order_faults(text, "xdut", built_netlist("ota_miller"), "ota_miller")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(CheckError, match="no schematic"):
        check.netlist(str(tmp_path / "none.sch"), tmp_path, [SYMBOLS])


# ------------------------------------------------------------------------------
#  Pin order and figures, on short texts
# ------------------------------------------------------------------------------

CELL = ".subckt amp a b\n+ c vdd\nR1 a b 1k\n.ends amp\n"


@pytest.mark.parametrize("line, faults", [
    ("xdut a b c vdd amp", []),
    ("XDUT A B\n+ C VDD AMP", []),
    ("xdut a c b vdd amp", ["pin 2 of xdut meets net c, where amp has port b",
                            "pin 3 of xdut meets net b, where amp has port c"]),
    ("xdut a b c amp", ["xdut has 3 pins, subcircuit amp has 4 ports"]),
    ("xdut a b c vdd vss amp", ["xdut has 5 pins, subcircuit amp has 4 ports"]),
    ("xdut a b c vdd amp2", ["xdut calls subcircuit amp2, not amp"]),
])
def test_pin_order_faults(line, faults):
    assert check.pin_order_faults(f"* tb\n{line}\n.end\n", "xdut", CELL, "amp") == faults


@pytest.mark.parametrize("netlist, cell, message", [
    ("* tb\n.end\n", CELL, "xdut 0 times"),
    ("xdut a b c vdd amp\nxdut a b c vdd amp\n", CELL, "xdut 2 times"),
    ("xdut amp\n", CELL, "no nets"),
    ("xdut a b c vdd amp\n", "* no subcircuit\n", "amp 0 times"),
    ("xdut a b c vdd amp\n", ".subckt amp\n.ends\n", "no ports"),
])
def test_pin_order_check_cannot_run(netlist, cell, message):
    with pytest.raises(CheckError, match=message):
        check.pin_order_faults(netlist, "xdut", cell, "amp")


@pytest.mark.parametrize("value, passes", [
    (100.099, True), (99.901, True), (100.101, False), (99.899, False)])
def test_figures_within_a_thousandth(value, passes):
    faults = check.figure_faults({"idd_ma": value}, {"idd_ma": 100.0})
    assert (faults == []) == passes


@pytest.mark.parametrize("value, passes", [
    (0.9e-6, True), (-0.9e-6, True), (1.1e-6, False), (-1.1e-6, False)])
def test_figures_near_zero_within_the_floor(value, passes):
    faults = check.figure_faults({"vos_mv": value}, {"vos_mv": 0.0}, floor=1e-6)
    assert (faults == []) == passes


def test_figures_missing_or_extra_fail():
    assert check.figure_faults({}, {"a": 1.0}) == ["a is missing"]
    assert check.figure_faults({"a": 1.0, "b": 2.0}, {"a": 1.0}) == ["b is not in the reference"]
    assert check.figure_faults({"a": 1.0}, {}) == ["the reference run printed no figures"]


# ------------------------------------------------------------------------------
#  LEF
# ------------------------------------------------------------------------------

def lef_pins(text):
    """Each PIN of a LEF with its layers and rectangles, in file order."""
    pins = []
    for name, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.M | re.S):
        layers = re.findall(r"LAYER (\S+) ;", body)
        rects = [tuple(map(float, rect)) for rect in
                 re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", body)]
        pins.append((name, layers, rects))
    return pins


@pytest.mark.parametrize("cell", ["ota_miller", "flf_stage1"])
def test_lef_pins_are_the_ports_on_met3(cell):
    with open(os.path.join(ROOT, "lef", f"{cell}.lef")) as handle:
        text = handle.read()
    assert text.startswith(f"# {cell}: LEF written by python -m glelayout.views")
    pins = lef_pins(text)
    assert [name for name, _, _ in pins] == check.subckt_ports(built_netlist(cell), cell)
    origin = tuple(map(float, re.search(r"ORIGIN (\S+) (\S+) ;", text).groups()))
    size = tuple(map(float, re.search(r"SIZE (\S+) BY (\S+) ;", text).groups()))
    x0, y0, x1, y1 = -origin[0], -origin[1], size[0] - origin[0], size[1] - origin[1]
    for name, layers, rects in pins:
        assert layers == ["met3"] and len(rects) == 1, name
        rx0, ry0, rx1, ry1 = rects[0]
        assert x0 <= rx0 < rx1 <= x1 and y0 <= ry0 < ry1 <= y1, name
        # every port but the rails leaves at the outline
        if name not in ("vdd", "vss"):
            assert min(rx0 - x0, x1 - rx1, ry0 - y0, y1 - ry1) < 1e-6, name
    assert "\n  OBS\n" in text and "DATE" not in text.upper()


def test_lef_is_the_same_from_two_runs(tmp_path):
    gds = os.path.join(ROOT, "build", "gds", "ota_miller.gds")
    from glelayout.blocks import ota
    first = lef.write(gds, "ota_miller", ota.PORTS, tmp_path / "one", tmp_path / "runs")
    second = lef.write(gds, "ota_miller", ota.PORTS, tmp_path / "two", tmp_path / "runs")
    with open(first) as one, open(second) as two:
        assert one.read() == two.read()


def block_gds(path, labels, rects, name="blk"):
    """A top cell with met3 rectangles and met3 labels."""
    cell = gdstk.Cell(name)
    for x0, y0, x1, y1 in rects:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), *tech.LAYERS["met3"]))
    for text, x, y in labels:
        layer, texttype = tech.LABELS["met3"]
        cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=texttype))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(str(path))
    return str(path)


# a wire from inside to the left edge, with its stub to the outline at x = 0
WIRE = (0.16, 1.0, 0.49, 9.0)
STUB = (0.0, 4.0, 0.49, 4.33)
FAR = (8.0, 0.0, 10.0, 10.0)


@pytest.mark.parametrize("rects", [[WIRE, STUB, FAR], [STUB, WIRE, FAR]])
def test_lef_pin_is_the_stub_at_the_outline(tmp_path, rects):
    path = block_gds(tmp_path / "blk.gds", [("a", 0.3, 4.2)], rects)
    assert lef.port_pins(path, "blk", ["a"]) == [("a", STUB)]


@pytest.mark.parametrize("rects", [[(3.0, 3.0, 4.0, 4.0), (2.5, 3.2, 4.5, 3.6), FAR],
                                   [(2.5, 3.2, 4.5, 3.6), (3.0, 3.0, 4.0, 4.0), FAR]])
def test_lef_pin_away_from_the_outline_is_the_largest(tmp_path, rects):
    path = block_gds(tmp_path / "blk.gds", [("a", 3.5, 3.4)], rects + [(0, 0, 0.2, 0.2)])
    assert lef.port_pins(path, "blk", ["a"]) == [("a", (3.0, 3.0, 4.0, 4.0))]


@pytest.mark.parametrize("labels, message", [
    ([("a", 0.3, 4.2)], "port b has 0 met3 labels"),
    ([("a", 0.3, 4.2), ("b", 9.0, 5.0), ("b", 9.0, 6.0)], "port b has 2 met3 labels"),
    ([("a", 0.3, 4.2), ("b", 5.0, 5.0)], "label of port b is on no met3"),
    ([("a", 0.3, 4.2), ("b", 9.0, 5.0), ("c", 9.0, 6.0)], "labels \\['c'\\] name no port"),
])
def test_lef_pins_refused(tmp_path, labels, message):
    path = block_gds(tmp_path / "blk.gds", labels, [WIRE, STUB, FAR])
    with pytest.raises(LefError, match=message):
        lef.port_pins(path, "blk", ["a", "b"])


def test_lef_without_gds_fails(tmp_path):
    with pytest.raises(LefError, match="no GDS"):
        lef.port_pins(str(tmp_path / "none.gds"), "blk", ["a"])
    path = block_gds(tmp_path / "blk.gds", [("a", 0.3, 4.2)], [STUB])
    with pytest.raises(LefError, match="no cell other"):
        lef.port_pins(path, "other", ["a"])
    (tmp_path / "garbled.gds").write_bytes(b"not a stream")
    with pytest.raises(LefError, match="cannot be read"):
        lef.port_pins(str(tmp_path / "garbled.gds"), "blk", ["a"])
