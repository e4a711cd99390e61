# ==============================================================================
#  test_stage.py    flf_stage1 schematic, resistor bank and start-up deck
# ==============================================================================

import os
import re

import pytest

from decks import CASES, READ, figures, ring, run_bench, uniform
from glelayout.blocks import stage
from glelayout.checks import geometry
from glelayout.primitives import cells, resistor, units
from glelayout.primitives.cell import unreachable

RECORD = stage.read()


@pytest.fixture(scope="module")
def text():
    return stage.schematic(RECORD)


def subckts(text):
    """Name -> (ports, body lines) of every subcircuit."""
    found = {}
    for name, ports, body in re.findall(r"^\.subckt (\S+) ([^\n]*)\n(.*?)^\.ends \1$", text, re.M | re.S):
        found[name] = (ports.split(), [line for line in body.splitlines() if line.strip()])
    return found


def call(line):
    """(instance, nets, subcircuit, parameters) of an X line."""
    words = line.split()
    params = dict(word.split("=") for word in words if "=" in word)
    plain = [word for word in words if "=" not in word]
    return plain[0], plain[1:-1], plain[-1], params


def joined(text, cell, instance):
    """Port -> net of one instance inside `cell`."""
    ports, body = subckts(text)[cell]
    for line in body:
        name, nets, model, _ = call(line)
        if name == f"X{instance}":
            return dict(zip(subckts(text)[model][0], nets))
    raise AssertionError(f"{cell} has no instance {instance}")


def chain(body, start):
    """Follow a series chain of two-terminal lines from net `start`; the
    units and the net it ends at."""
    edges = {}
    for line in body:
        name, nets, model, params = call(line)
        if nets[0] == nets[1] == "sub":
            continue
        edges.setdefault(nets[0], []).append((nets[1], name, model, params))
        edges.setdefault(nets[1], []).append((nets[0], name, model, params))
    units_seen, net, came = [], start, None
    while True:
        onward = [edge for edge in edges.get(net, []) if edge[1] != came]
        if not onward or (units_seen and re.search(r"_[ab]$", net)):
            return units_seen, net
        assert len(onward) == 1, f"net {net} branches"
        net, came, model, params = onward[0]
        units_seen.append((came, model, params))


# ------------------------------------------------------------------------------
#  Schematic
# ------------------------------------------------------------------------------

def test_ports_in_order(text):
    assert subckts(text)["flf_stage1"][0] == [
        "inp", "inn", "x2p", "x2n", "x3p", "x3n", "iip", "iin", "x1p", "x1n",
        "vcm", "ibias", "vdd", "vss"]


def test_only_primitives_and_kit_devices(text):
    # every line at every level is a subcircuit call: no ideal element
    names = subckts(text)
    for cell, (_, body) in names.items():
        for line in body:
            assert line[0] == "X", line
            model = call(line)[2]
            if cell == "flf_stage1":
                assert model.startswith("flf_stage1_") and model in names, line
            elif cell == "flf_stage1_ota":
                assert model.startswith("flf_stage1_ota_") and model in names, line
            else:
                assert model.startswith("sky130_fd_pr__"), line


def test_integrators_have_negative_feedback(text):
    # inp of the OTA drives o1n and o1n drives outp, so inp to outp is
    # non-inverting; each summing node must then take its x1 from the
    # opposite output
    pair = joined(text, "flf_stage1_ota", "pair")
    stage2 = joined(text, "flf_stage1_ota", "stage2")
    assert pair["ga"] == "inp" and pair["da"] == "o1n"
    assert stage2["ga"] == "o1n" and stage2["da"] == "outp"
    amplifier = joined(text, "flf_stage1", "ota")
    assert (amplifier["inp"], amplifier["outn"]) == ("iip", "x1p")
    assert (amplifier["inn"], amplifier["outp"]) == ("iin", "x1n")


def test_cms_and_cmi_joined_inside(text):
    amplifier = joined(text, "flf_stage1", "ota")
    assert amplifier["cms"] == amplifier["cmi"]
    assert amplifier["cms"] not in subckts(text)["flf_stage1"][0]
    lines = subckts(text)["flf_stage1"][1]
    assert sum(call(line)[1].count(amplifier["cms"]) for line in lines) == 2


def test_capacitors_from_the_record(text):
    # top plates on the summing nodes, 50 units of 8.855 um a side
    plates = joined(text, "flf_stage1", "integ")
    assert (plates["ta"], plates["ba"], plates["tb"], plates["bb"]) == ("iip", "x1p", "iin", "x1n")
    unit = RECORD["mim_unit"]
    _, body = subckts(text)["flf_stage1_integ"]
    for capacitor in ("XA", "XB"):
        lines = [call(line) for line in body if line.startswith(capacitor + "_")]
        assert len(lines) == unit["per_side"]
        for _, _, model, params in lines:
            assert model == unit["device"]
            assert float(params["w"]) == unit["width_um"] and float(params["l"]) == unit["height_um"]


ROLE_NETS = {
    "feedback":   ("x1{s}", "ii{s}"),
    "input":      ("in{s}", "ii{s}"),
    "x2":         ("x2{s}", "ii{s}"),
    "tee_top":    ("x3{s}", "tee{s}"),
    "tee_bottom": ("tee{s}", "vcm"),
    "tee_series": ("tee{s}", "ii{s}"),
}


@pytest.mark.parametrize("role", list(RECORD["resistors"]))
@pytest.mark.parametrize("side", ["p", "n"])
def test_resistor_chains_from_the_record(text, role, side):
    # each chain runs from its a port to its b port through the record's
    # count of units, each one res_high_po unit of the record's size
    bank = joined(text, "flf_stage1", "bank")
    start, end = ROLE_NETS[role]
    assert bank[f"{role}_{side}_a"] == start.format(s=side)
    assert bank[f"{role}_{side}_b"] == end.format(s=side)
    _, body = subckts(text)["flf_stage1_bank"]
    found, last = chain(body, f"{role}_{side}_a")
    assert last == f"{role}_{side}_b"
    entry = RECORD["resistors"][role]
    assert len(found) == entry["units"]
    unit = RECORD["resistor_unit"]
    for _, model, params in found:
        assert model == unit["device"]
        assert float(params["l"]) == unit["length_um"]
    drawn = resistor.group_ohms(unit["width_um"], unit["length_um"], len(found))
    assert drawn == pytest.approx(entry["drawn_ohm"], rel=1e-4)


def test_mim_grid():
    assert stage.mim_grid(50, 10) == (5, 10)
    assert stage.mim_grid(50, 2) == (25, 2)
    with pytest.raises(ValueError, match="row count 5 per capacitor is not an even count"):
        stage.mim_grid(50, 5)
    with pytest.raises(ValueError, match="50 MIM units a side do not fill 4 rows"):
        stage.mim_grid(50, 4)


def test_record_without_a_role():
    record = stage.read()
    del record["resistors"]["tee_bottom"]
    with pytest.raises(ValueError, match="cell bank has no ports .*tee_bottom_p_a"):
        stage.schematic(record)


def test_record_with_an_extra_role():
    record = stage.read()
    record["resistors"]["spare"] = {"units": 2}
    with pytest.raises(ValueError, match="ports .*spare_p_a.* that flf_stage1 does not join"):
        stage.schematic(record)


def test_record_without_units():
    record = stage.read()
    del record["resistors"]["x2"]["units"]
    with pytest.raises(ValueError, match=r"no units in \[resistors.x2\]"):
        stage.schematic(record)


def test_record_without_mim_unit():
    record = stage.read()
    del record["mim_unit"]
    with pytest.raises(ValueError, match=r"no per_side in \[mim_unit\]"):
        stage.schematic(record)


def test_record_missing(tmp_path):
    with pytest.raises(ValueError, match="no filter record"):
        stage.read(str(tmp_path / "none.toml"))


def test_record_garbled(tmp_path):
    path = tmp_path / "flf.toml"
    path.write_text("[resistors.input\nunits = 2")
    with pytest.raises(ValueError, match="cannot be read"):
        stage.read(str(path))


def test_command_line(tmp_path, capsys):
    assert stage.main(["--out", str(tmp_path)]) == 0
    written = (tmp_path / "spice" / "flf_stage1.spice").read_text()
    assert written.startswith("* flf_stage1")
    assert ".subckt flf_stage1 inp inn" in written
    assert (tmp_path / "gds" / "flf_stage1.gds").stat().st_size > 0
    assert stage.main(["--out", str(tmp_path / "b"), "--record", str(tmp_path / "none.toml")]) == 2
    assert "no filter record" in capsys.readouterr().err
    assert not (tmp_path / "b").exists()


def test_command_line_bank(tmp_path):
    assert stage.main(["--out", str(tmp_path), "--bank"]) == 0
    assert (tmp_path / "gds" / "flf_stage1_bank.gds").stat().st_size > 0
    assert (tmp_path / "spice" / "flf_stage1_bank.spice").read_text().startswith("* flf_stage1_bank")


# ------------------------------------------------------------------------------
#  Resistor bank
# ------------------------------------------------------------------------------

STAGE_GROUPS = tuple((role, entry["units"]) for role, entry in RECORD["resistors"].items())
STAGE_ROWS = RECORD["area"]["resistor_rows"]


def test_side_pattern():
    assert resistor.side_pattern(1) == list("np")
    assert resistor.side_pattern(2) == list("pnnp")
    assert resistor.side_pattern(3) == list("pnnpnp")
    assert resistor.side_pattern(4) == list("pnnppnnp")


@pytest.mark.parametrize("total, rows, per_row", [
    (320, 6, 54), (8, 1, 8), (8, 2, 6), (12, 2, 6), (14, 2, 10), (16, 3, 6)])
def test_row_length(total, rows, per_row):
    assert resistor.row_length(total, rows) == per_row


@pytest.mark.parametrize("groups, rows", [
    (STAGE_GROUPS, STAGE_ROWS), ((("a", 5), ("b", 2)), 1), ((("a", 7), ("b", 1), ("c", 6)), 3),
    ((("a", 27),), 3), ((("a", 1),), 1), ((("a", 1), ("b", 3)), 2)])
def test_bank_plan(groups, rows):
    plan = resistor.bank_plan(groups, rows)
    assert plan.per_row % 4 == 2 or rows == 1

    # every slot once, rows full but the last, dummies at both ends of every row
    places = {(slot.row, slot.column) for slot in plan.slots}
    assert len(places) == len(plan.slots) == 2 * sum(count for _, count in groups)
    for row, dummies in enumerate(plan.dummies):
        assert dummies[0] == -1 and dummies[-1] == plan.per_row
        active = {column for r, column in places if r == row}
        assert active | set(dummies) == set(range(-1, plan.per_row + 1))
        assert not active & set(dummies)

    for group, count in groups:
        # both sides of a group interleaved p n n p, in bank order
        mine = [slot for slot in plan.slots if slot.group == group]
        order = sorted(mine, key=lambda slot: (slot.row, slot.column if slot.row % 2 == 0
                                               else -slot.column))
        assert [slot.side for slot in order] == resistor.side_pattern(count)

        # each chain steps from one end to the other, and rises only from a
        # top head into the bottom heads of the next row
        for side in resistor.SIDES:
            chain = plan.chains[(group, side)]
            assert len(chain) == count
            for first, second in zip(chain, chain[1:]):
                assert first.exit != first.entry
                if first.row == second.row:
                    assert second.entry == first.exit
                else:
                    assert second.row == first.row + 1
                    assert (first.exit, second.entry) == ("top", "bottom")


def test_bank_rise_with_a_jog():
    # an odd group whose last two units start a row rises one column over
    plan = resistor.bank_plan((("a", 1), ("b", 3)), 2)
    for side in resistor.SIDES:
        first, second = plan.chains[("b", side)][1:]
        assert second.row == first.row + 1 and abs(second.column - first.column) == 1


def test_bank_centroids():
    # both sides of every group share a row centroid exactly and agree in
    # column within 0.12 of a pitch at the record's size
    plan = resistor.bank_plan(STAGE_GROUPS, STAGE_ROWS)
    for group, count in STAGE_GROUPS:
        p, n = plan.chains[(group, "p")], plan.chains[(group, "n")]
        assert sum(slot.row for slot in p) == sum(slot.row for slot in n)
        offset = abs(sum(slot.column for slot in p) - sum(slot.column for slot in n)) / count
        assert offset <= 0.12, group


def test_bank_ports_leave_apart():
    # a column holds at most two ports, the lower leaving down, the upper up
    plan = resistor.bank_plan(STAGE_GROUPS, STAGE_ROWS)
    columns = {}
    for port in plan.ports:
        columns.setdefault(port.slot.column, []).append(port)
    for ports in columns.values():
        assert len(ports) <= 2
        if len(ports) == 2:
            lower, upper = sorted(ports, key=lambda port: (port.slot.row, port.end == "top"))
            assert (lower.leaves, upper.leaves) == ("down", "up")


def test_bank_at_the_record_size():
    unit = RECORD["resistor_unit"]
    bank = resistor.resistor_bank(unit["width_um"], unit["length_um"], STAGE_GROUPS, STAGE_ROWS,
                                  name="bank")
    total = 2 * sum(count for _, count in STAGE_GROUPS)
    plan = resistor.bank_plan(STAGE_GROUPS, STAGE_ROWS)
    dummies = sum(len(columns) for columns in plan.dummies)
    bodies = [r for r in bank.shapes.rects if r[0] == "polyres"]
    assert len(bodies) == total + dummies == 336
    assert not unreachable(bank)

    # every port leaves on its own met3 stub past the ring
    x0, y0, x1, y1 = bank.ring_box
    seen = []
    for port in bank.ports:
        if port == "sub":
            continue
        (pin,) = bank.pins[port]
        assert pin.layer == "met3" and pin.access == "edge"
        assert pin.box[3] <= y0 + 1e-9 or pin.box[1] >= y1 - 1e-9
        assert x0 < pin.box[0] and pin.box[2] < x1
        seen.append(pin.box)
    for k, one in enumerate(seen):
        for other in seen[k + 1:]:
            assert one[2] <= other[0] or other[2] <= one[0] or one[3] <= other[1] or other[3] <= one[1]


def test_bank_schematic_chains():
    bank = resistor.resistor_bank(0.69, 3.0, (("a", 5), ("b", 2)), 2, name="bank")
    body = [line for line in bank.netlist.splitlines() if line.startswith("X")]
    for group, count in (("a", 5), ("b", 2)):
        for side in resistor.SIDES:
            found, last = chain(body, f"{group}_{side}_a")
            assert last == f"{group}_{side}_b" and len(found) == count
    plan = resistor.bank_plan((("a", 5), ("b", 2)), 2)
    dummies = sum(len(columns) for columns in plan.dummies)
    assert sum(1 for line in body if line.startswith("XDUMMY_")) == dummies
    assert bank.ports == ["a_p_a", "a_p_b", "a_n_a", "a_n_b", "b_p_a", "b_p_b", "b_n_a", "b_n_b", "sub"]


@pytest.mark.parametrize("kwargs, message", [
    (dict(width=0.7), "resistor width 0.7 um is not one of the kit's widths"),
    (dict(length=0.5), "resistor length 0.5 um is below 0.51 um"),
    (dict(groups=()), "a bank needs at least one group"),
    (dict(groups=(("a", 2, 3),)), r"group \('a', 2, 3\) is not a \(name, unit count\) pair"),
    (dict(groups=(("A", 2),)), "group name 'A' is not lower-case"),
    (dict(groups=(("a__b", 2),)), "group name 'a__b' is not lower-case"),
    (dict(groups=(("a", 2), ("a", 3))), r"group names \['a', 'a'\] repeat"),
    (dict(groups=(("a", 0),)), "unit count 0 of group a is below the limit of 1"),
    (dict(groups=(("a", 2.0),)), "unit count 2.0 of group a is not an integer"),
    (dict(rows=0), "row count 0 is below the limit of 1"),
    (dict(rows=2.0), "row count 2.0 is not an integer"),
    (dict(groups=(("a", 6),), rows=3), "row count 3 leaves a row empty; 12 units fill at most 2 rows of 6"),
    (dict(groups=(("a", 5), ("b", 2)), rows=3), "column 0 holds 3 ports .*; the limit is 2"),
])
def test_bank_refuses(kwargs, message):
    params = dict(width=0.69, length=3.0, groups=(("a", 4),), rows=1)
    params.update(kwargs)
    with pytest.raises(ValueError, match=message):
        resistor.resistor_bank(**params)


def test_bank_just_inside_the_limits():
    resistor.resistor_bank(0.69, 3.0, (("a", 6),), 2)
    resistor.resistor_bank(0.69, 3.0, (("a", 1),), 1)
    resistor.resistor_bank(0.69, units.MIN_LENGTH, (("a", 2),), 1)


# ------------------------------------------------------------------------------
#  Start-up deck
# ------------------------------------------------------------------------------

def startup(tmp_path, case, params="", edit=None):
    """The startup deck on a stand-in flf_stage1 of ideal sources, with vcm
    at 1.2 V, and the figures it printed."""
    header = f".param vdd=1.8 vcm_v=1.2 ibias_a=10u\n.include {os.path.join(CASES, case)}\n"
    result = run_bench(tmp_path, "startup", header, params, edit)
    return figures(result.stdout), result


# The figure is the first sample after the last one outside the band, so it
# lies at most one 10 ns step past the crossing worked out from the formula.
@pytest.mark.parametrize("case, crossing_us", [
    ("stage_ramp.spice", 1.98),
    ("stage_from_above.spice", 2.76),
    ("stage_from_below.spice", 2.76),
    ("stage_big_first.spice", 4.02),
    ("stage_big_last.spice", 4.088),
    ("stage_offset.spice", 1.98),
    ("stage_false_near.spice", 1.98),
    ("stage_differential.spice", 0.99),
    ("stage_just_past.spice", 5.008)])
def test_settle_by_hand(tmp_path, case, crossing_us):
    found, result = startup(tmp_path, case)
    assert crossing_us - 1e-6 <= found["settle_us"] <= crossing_us + 0.0101, result.stdout


def test_settle_just_past_the_row(tmp_path):
    found, _ = startup(tmp_path, "stage_just_past.spice")
    assert found["settle_us"] > 5


# The last two end with a midpoint 12.5 % below vcm, high before low and low
# before high, where a mean over the last microsecond would lie 6.3 % below
# vcm in the first.
@pytest.mark.parametrize("case", ["stage_stuck_low.spice", "stage_false_past.spice",
                                  "stage_fall_last.spice", "stage_rise_last.spice"])
def test_false_state_reads_the_whole_run(tmp_path, case):
    found, result = startup(tmp_path, case)
    assert found["settle_us"] == pytest.approx(20.0, abs=1e-9)
    assert "more than 10 % off vcm" in result.stdout


def test_never_settling_reads_a_failing_figure(tmp_path):
    found, _ = startup(tmp_path, "stage_ringing.spice")
    assert found["settle_us"] > 19.9


def test_fast_ringing_reads_a_failing_figure(tmp_path):
    found, _ = startup(tmp_path, "stage_ringing_fast.spice")
    assert found["settle_us"] > 5


# The band is 12 mV about 1.2 V, and the ring starts at 3 us, after the ramp
# has settled at 1.98 us. A ring of 12.2 mV reads at least READ of that,
# 12.05 mV, off the midpoint of its extremes, and one of 11.9 mV at most
# 11.9 mV, while the midpoint, and the band with it, moves by no more than
# (1 - READ) / 2 of the ring.
@pytest.mark.parametrize("ring_hz", [33e6, 100e6, 250e6, 1e9])
@pytest.mark.parametrize("quarter", [0, 1])
@pytest.mark.parametrize("ring_v", [0.0122, 0.0119])
def test_ringing_to_the_end(tmp_path, ring_hz, quarter, ring_v):
    found, result = startup(tmp_path, "stage_ring.spice", ring(ring_hz, quarter, 3e-6, ring_v=ring_v))
    if ring_v * READ > 0.012:
        assert found["settle_us"] > 19.99, result.stdout
    else:
        assert 1.98 - 1e-6 <= found["settle_us"] <= 1.98 + 0.0101, result.stdout


def test_step_just_past_prints_nothing(tmp_path):
    found, result = startup(tmp_path, "stage_ramp.spice", edit=uniform("51p"))
    assert "sampled too sparsely" in result.stdout
    assert "settle_us" not in found


def test_step_just_inside_prints(tmp_path):
    found, result = startup(tmp_path, "stage_ramp.spice", edit=uniform("49p"))
    assert 1.98 - 1e-6 <= found["settle_us"] <= 1.98 + 0.0101, result.stdout


def test_without_grid_prints_nothing(tmp_path):
    found, result = startup(tmp_path, "stage_ramp.spice",
                            edit=lambda body: body.replace("alter @vgrid[pwl] = grid_pwl", ""))
    assert "sampled too sparsely" in result.stdout
    assert "settle_us" not in found


@pytest.mark.parametrize("case, params", [
    ("stage_ramp.spice", ""),
    ("stage_ring.spice", ring(1e9, 0, 3e-6, ring_v=0.0122))])
def test_cut_short_prints_nothing(tmp_path, case, params):
    found, result = startup(tmp_path, case, params,
                            edit=lambda body: body.replace("tran 2n 20u", "tran 2n 10u"))
    assert "stopped before 20 us" in result.stdout
    assert "settle_us" not in found


def test_missing_stage_prints_nothing(tmp_path):
    found, result = startup(tmp_path, "op_fixed.spice")
    assert "settle_us" not in found
    assert "error" in (result.stdout + result.stderr).lower()


# ------------------------------------------------------------------------------
#  Bank under a MIM array, and the stacked drawing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("exit", resistor.EXITS)
def test_bank_exit_on_met2(tmp_path, exit):
    unit = RECORD["resistor_unit"]
    bank = resistor.resistor_bank(unit["width_um"], unit["length_um"], STAGE_GROUPS, STAGE_ROWS,
                                  name="bank", exit=exit, reach=3.0)
    layers = {r[0] for r in bank.shapes.rects}
    assert not layers & {"via2", "met3", "via3", "met4"}

    # every port, sub too, leaves on met2 3 um past the ring at the exit
    # end, one channel a port, each on the router's grid
    x0, y0, x1, y1 = bank.ring_box
    heights = []
    for port in bank.ports:
        edge = [pin for pin in bank.pins[port] if pin.access == "edge"]
        assert len(edge) == 1, port
        (pin,) = edge
        assert pin.layer == "met2"
        if exit == "left":
            assert pin.box[2] == x0 and pin.box[0] == pytest.approx(x0 - 3.0)
        else:
            assert pin.box[0] == x1 and pin.box[2] == pytest.approx(x1 + 3.0)
        centre = (pin.box[1] + pin.box[3]) / 2
        assert centre / resistor.CHANNEL_PITCH == pytest.approx(round(centre / resistor.CHANNEL_PITCH))
        heights.append(centre)
    assert len(set(heights)) == len(heights)

    cells.write(str(tmp_path), bank)
    assert geometry.pin_faults(bank, str(tmp_path / "gds" / "bank.gds")) == []


def test_bank_channel_order():
    # on one head the port nearest the exit takes the channel nearest the
    # head, in both exits and on both ends
    plan = resistor.bank_plan(STAGE_GROUPS, STAGE_ROWS)
    unit = RECORD["resistor_unit"]
    pitch = units.resistor_unit_pitch(unit["width_um"], unit["length_um"])[1] + resistor.ROW_GAP
    for exit in resistor.EXITS:
        heights = resistor.channel_heights(plan, unit["length_um"], pitch, exit)
        heads = {}
        for port in plan.ports:
            heads.setdefault((port.slot.row, port.end), []).append(port)
        for (row, end), ports in heads.items():
            ports.sort(key=lambda port: port.slot.column if exit == "left" else -port.slot.column)
            found = [heights[port.name] for port in ports]
            assert found == sorted(found, reverse=end == "top"), (row, end, exit)


def test_bank_channels_that_meet_are_refused():
    # four groups of one unit a side in one row put 8 ports on each head:
    # their channels fit from a unit length of 8.12 um and meet at 8.115 um
    groups = (("a", 1), ("b", 1), ("c", 1), ("d", 1))
    assert resistor.resistor_bank(0.69, 8.12, groups, 1, exit="left")
    with pytest.raises(ValueError, match="row 0 holds 16 ports; their channels on its two heads"):
        resistor.resistor_bank(0.69, 8.115, groups, 1, exit="left")


@pytest.mark.parametrize("kwargs, message", [
    (dict(exit="up"), "exit 'up' is unknown; use left or right"),
    (dict(exit="left", reach=0.3), r"stub reach 0.3 um is below the limit of 0.33 um"),
])
def test_bank_exit_refused(kwargs, message):
    with pytest.raises(ValueError, match=message):
        resistor.resistor_bank(0.69, 3.0, (("a", 2),), 1, **kwargs)


@pytest.fixture(scope="module")
def stacked():
    return stage.layout(RECORD, drawing="stacked")


def test_stacked_bank_under_the_array(stacked):
    # the bank lies inside the array's ring, and its pins end past it
    bank, integ = stacked.placements["bank"], stacked.placements["integ"]
    bx0, by0, bx1, by1 = bank.ring_box
    ix0, iy0, ix1, iy1 = integ.ring_box
    t = stage.guard_ring.TAP_WIDTH
    assert ix0 + t + stage.RING_CLEAR <= bx0 + 1e-9 and bx1 <= ix1 - t - stage.RING_CLEAR
    assert iy0 + t + stage.RING_CLEAR <= by0 + 1e-9 and by1 <= iy1 - t - stage.RING_CLEAR
    for pins in bank.cell.pins.values():
        for pin in pins:
            if pin.access == "edge":
                assert bank.pin(pin).box[0] == pytest.approx(ix0 - stage.STUB_OUT)
    # on the grid, so every channel is a track
    assert bank.origin[1] / resistor.CHANNEL_PITCH == pytest.approx(
        round(bank.origin[1] / resistor.CHANNEL_PITCH))


def test_stacked_is_smaller(stacked):
    planned = stage.layout(RECORD)
    area = [(x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in (stacked.bbox, planned.bbox)]
    assert area[0] < 0.8 * area[1]
    assert stacked.netlist == planned.netlist


def test_stacked_ports(stacked):
    for port in stage.STACKED_BOTTOM:
        (pin,) = stacked.pins[port]
        assert pin.box[1] == pytest.approx(stacked.bbox[1])
    (pin,) = stacked.pins["x1p"]
    assert pin.box[2] == pytest.approx(stacked.bbox[2])


def test_drawing_unknown():
    with pytest.raises(ValueError, match="drawing 'tall' is unknown; use planned or stacked"):
        stage.layout(RECORD, drawing="tall")


def test_command_line_stacked(tmp_path):
    assert stage.main(["--out", str(tmp_path), "--drawing", "stacked"]) == 0
    assert "stacked drawing" in (tmp_path / "spice" / "flf_stage1.spice").read_text().splitlines()[0]
