# ==============================================================================
#  test_gmid.py    gm/ID tables against direct ngspice runs
# ==============================================================================

import json
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from glelayout.design import gmid

CASES = os.path.join(os.path.dirname(__file__), "cases")
BUILT = os.path.join(os.path.dirname(os.path.dirname(__file__)), "build", "gmid")

OFF_GRID = {
    "nfet_01v8": dict(l=0.5, vgs=0.733, vds=0.55, vsb=0.22, name="noff"),
    "pfet_01v8": dict(l=0.5, vgs=1.237, vds=0.55, vsb=0.22, name="poff"),
}


# ------------------------------------------------------------------------------
#  Tables and reference runs
# ------------------------------------------------------------------------------

@pytest.fixture(scope="session")
def reference(tmp_path_factory):
    """A tt, 27 C table of both devices at every L, swept once per test run, and
    the direct .op and AC results of tests/cases/gmid_op.sp, run beside it."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("gmid")
    with open(os.path.join(CASES, "gmid_op.sp")) as handle:
        deck = handle.read().replace("{library}", gmid.KIT_LIBRARY)
    (folder / "op.sp").write_text(deck)
    direct = subprocess.Popen(["ngspice", "-b", "op.sp"], cwd=folder, text=True,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT)

    lines = []
    tables = folder / "tables"
    gmid.build(str(tables), corners=("tt",), temps=(27,), log=lines.append)

    output, _ = direct.communicate()
    assert direct.returncode == 0, output[-2000:]
    assert not re.search(r"\berror\b", output, re.I), output[-2000:]
    values = {name: float(value) for name, value in
              re.findall(r"^(\S+) = ([-+.0-9e]+)$", output, re.M)}
    return dict(tables=str(tables), values=values, lines=lines)


def op_value(reference, device, name, key):
    found = f"@m.x{name}.msky130_fd_pr__{device}[{key}]"
    assert found in reference["values"], f"{found} is not in the ngspice output"
    return reference["values"][found]


def per_um(key, value):
    return value if key == "vth" else value / gmid.WIDTH


def test_build_reports_and_writes(reference):
    assert reference["lines"] == ["gmid: 1/1 nfet_01v8 pfet_01v8 tt 27 C done"]
    assert sorted(os.listdir(reference["tables"])) == [
        "nfet_01v8_tt_27.npz", "pfet_01v8_tt_27.npz", "run"]


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_header(reference, device):
    table = gmid.table(device, "tt", 27, reference["tables"])
    header = table.header
    assert header["kit"] == os.path.realpath(gmid.KIT_LIBRARY)
    assert (header["device"], header["corner"], header["temp"]) == (device, "tt", 27)
    assert header["axes"] == ["l", "vds", "vsb", "vgs"]
    assert header["quantities"] == list(gmid.QUANTITIES)
    assert os.path.abspath(gmid.__file__) in header["inputs"]
    assert os.path.realpath(gmid.KIT_LIBRARY) in header["inputs"]
    assert table.lengths == gmid.LENGTHS
    assert list(table.vds) == list(gmid.VDS) and list(table.vsb) == list(gmid.VSB)
    assert len(table.vgs) == 181 and table.vgs[0] == 0.0 and table.vgs[-1] == 1.8


# ------------------------------------------------------------------------------
#  Against ngspice
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("device", gmid.DEVICES)
@pytest.mark.parametrize("key", ["id", "gm", "vth"])
def test_off_grid_point(reference, device, key):
    point = OFF_GRID[device]
    found = gmid.lookup(device, key, point["l"], point["vgs"], point["vds"], point["vsb"],
                        tables=reference["tables"])
    expected = per_um(key, op_value(reference, device, point["name"], key))
    assert found == pytest.approx(expected, rel=0.02, abs=0)


@pytest.mark.parametrize("device", gmid.DEVICES)
@pytest.mark.parametrize("key", ["id", "gm", "gds", "vth"])
def test_grid_points_every_length(reference, device, key):
    # a node of the table is the stored sweep value, so it matches a lone
    # device to the solver's tolerance, and each L reads its own instance
    for index, l in enumerate(gmid.LENGTHS):
        found = gmid.lookup(device, key, l, 0.9, 0.9, 0.3, tables=reference["tables"])
        expected = per_um(key, op_value(reference, device, f"{device[0]}{index}", key))
        assert found == pytest.approx(expected, rel=1e-3, abs=0), f"L {l} um"


@pytest.mark.parametrize("device, vgs", [("nfet_01v8", 0.9), ("pfet_01v8", 1.0)])
@pytest.mark.parametrize("key", ["cgg", "cgs", "cgd", "cdd"])
def test_capacitances_against_ac(reference, device, vgs, key):
    # The AC currents also see the model's source and drain series
    # resistance, which the intrinsic values leave out. The two differed by
    # up to 0.5 % at this bias, under the 1.9 % that cgdo adds to the pfet's cgg.
    found = gmid.lookup(device, key, 1.0, vgs, 0.9, 0.3, tables=reference["tables"])
    expected = reference["values"][f"ac_{key}_{device[0]}"] / gmid.WIDTH
    assert found == pytest.approx(expected, rel=0.01, abs=0)


# ------------------------------------------------------------------------------
#  Interpolation
# ------------------------------------------------------------------------------

def test_node_is_stored_value(reference):
    table = gmid.table("nfet_01v8", "tt", 27, reference["tables"])
    stored = table.data[gmid.QUANTITIES_INDEX["gm"], 3, 3, 2, 73]
    assert table.value("gm", 0.5, 0.73, 0.9, 0.3) == pytest.approx(stored, rel=1e-12, abs=0)


def test_whole_vgs_axis(reference):
    table = gmid.table("nfet_01v8", "tt", 27, reference["tables"])
    curve = gmid.lookup("nfet_01v8", "id", 0.5, vds=0.9, vsb=0.3, tables=reference["tables"])
    assert curve.shape == (181,)
    assert np.allclose(curve, table.data[0, 3, 3, 2], rtol=1e-12, atol=0)
    ratio = gmid.lookup("nfet_01v8", "gm_id", 0.5, vds=0.9, vsb=0.3, tables=reference["tables"])
    assert np.allclose(ratio, table.data[1, 3, 3, 2] / table.data[0, 3, 3, 2], rtol=1e-12, atol=0)


def test_derived_quantities(reference):
    args = ("nfet_01v8", 0.5, 0.733, 0.55, 0.22)
    get = {key: gmid.lookup(args[0], key, *args[1:], tables=reference["tables"])
           for key in ("id", "gm", "gds", "cgg", "gm_id", "gm_gds", "ft")}
    assert get["gm_id"] == pytest.approx(get["gm"] / get["id"], rel=1e-12, abs=0)
    assert get["gm_gds"] == pytest.approx(get["gm"] / get["gds"], rel=1e-12, abs=0)
    assert get["ft"] == pytest.approx(get["gm"] / (2 * np.pi * get["cgg"]), rel=1e-12, abs=0)


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_inverse_lookups_round_trip(reference, device):
    tables = reference["tables"]
    point = OFF_GRID[device]
    bias = dict(vds=point["vds"], vsb=point["vsb"], tables=tables)
    id_w = gmid.lookup(device, "id", point["l"], point["vgs"], **bias)
    assert gmid.vgs_for_id(device, point["l"], id_w, **bias) == pytest.approx(point["vgs"], abs=1e-6)
    ratio = gmid.lookup(device, "gm_id", point["l"], point["vgs"], **bias)
    assert gmid.vgs_for_gm_id(device, point["l"], ratio, **bias) == pytest.approx(point["vgs"], abs=1e-6)
    at_ratio = gmid.lookup(device, "id", point["l"], gm_id=ratio, **bias)
    assert at_ratio == pytest.approx(id_w, rel=1e-6, abs=0)


@pytest.mark.parametrize("target, word", [(1e-3, "ID/W 0.001 A/um"), (1e-20, "ID/W 1e-20 A/um")])
def test_current_out_of_reach(reference, target, word):
    with pytest.raises(ValueError, match=re.escape(word) + r" is out of reach; nfet_01v8 at "
                       r"L 0\.5 um, VDS 0\.9 V and VSB 0 V spans .* A/um over VGS 0 to 1\.8 V"):
        gmid.vgs_for_id("nfet_01v8", 0.5, target, 0.9, tables=reference["tables"])


@pytest.mark.parametrize("target", [40.0, 0.5])
def test_gm_id_out_of_reach(reference, target):
    with pytest.raises(ValueError, match=rf"gm/ID {target:g} 1/V is out of reach"):
        gmid.vgs_for_gm_id("nfet_01v8", 0.5, target, 0.9, tables=reference["tables"])


@pytest.mark.parametrize("target", [0.0, -1.0])
def test_targets_not_positive(reference, target):
    with pytest.raises(ValueError, match=r"ID/W .* A/um is not above 0 A/um"):
        gmid.vgs_for_id("nfet_01v8", 0.5, target, 0.9, tables=reference["tables"])
    with pytest.raises(ValueError, match=r"gm/ID .* 1/V is not above 0 1/V"):
        gmid.vgs_for_gm_id("nfet_01v8", 0.5, target, 0.9, tables=reference["tables"])


# ------------------------------------------------------------------------------
#  Highest crossing, on made-up tables
# ------------------------------------------------------------------------------

def made_up_table(folder, ratio):
    """A table whose gm/ID at every L, VDS and VSB follows ratio(VGS)."""
    vgs = np.array(gmid.VGS)
    shape = (len(gmid.QUANTITIES), 1, len(gmid.VDS), len(gmid.VSB), len(vgs))
    data = np.ones(shape)
    current = 1e-9 * np.exp(vgs)
    data[gmid.QUANTITIES_INDEX["id"]] = current
    data[gmid.QUANTITIES_INDEX["gm"]] = ratio(vgs) * current
    path = gmid.table_path("nfet_01v8", "tt", 27, str(folder))
    gmid.write_table(path, "nfet_01v8", "tt", 27, (0.5,), data, {}, "test")
    return str(folder)


@pytest.mark.parametrize("ratio, expected", [
    # rises through 10 at 0.503 V, falls at 1.003 V and rises again at 1.503 V
    (lambda v: 10 - np.sin(2 * np.pi * (v - 0.003)), 1.503),
    # turned over: falls at 0.503 V, rises at 1.003 V and falls at 1.503 V
    (lambda v: 10 + np.sin(2 * np.pi * (v - 0.003)), 1.503),
    # one crossing, low on the axis
    (lambda v: 12 - 4 * v, 0.5),
])
def test_highest_crossing_is_returned(tmp_path, ratio, expected):
    tables = made_up_table(tmp_path, ratio)
    found = gmid.vgs_for_gm_id("nfet_01v8", 0.5, 10.0, 0.9, tables=tables)
    assert found == pytest.approx(expected, abs=1e-4)


# ------------------------------------------------------------------------------
#  Refused queries
# ------------------------------------------------------------------------------

EDGES = [("vgs", -0.001, "0 to 1.8"), ("vgs", 1.801, "0 to 1.8"),
         ("vds", 0.099, "0.1 to 1.8"), ("vds", 1.801, "0.1 to 1.8"),
         ("vsb", -0.001, "0 to 0.6"), ("vsb", 0.601, "0 to 0.6")]


@pytest.mark.parametrize("device", gmid.DEVICES)
@pytest.mark.parametrize("axis, value, span", EDGES)
def test_query_past_each_end(reference, device, axis, value, span):
    point = dict(vgs=0.9, vds=0.9, vsb=0.3)
    point[axis] = value
    name = axis.upper()
    message = f"{name} {value:g} V is off the table; its {name} axis spans {span} V"
    with pytest.raises(ValueError, match=re.escape(message)):
        gmid.lookup(device, "gm", 0.5, tables=reference["tables"], **point)
    if axis != "vgs":
        with pytest.raises(ValueError, match=re.escape(message)):
            gmid.vgs_for_id(device, 0.5, 1e-6, point["vds"], point["vsb"], tables=reference["tables"])
        with pytest.raises(ValueError, match=re.escape(message)):
            gmid.vgs_for_gm_id(device, 0.5, 10.0, point["vds"], point["vsb"], tables=reference["tables"])


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_query_at_each_end(reference, device):
    for vgs, vds, vsb in ((0.0, 0.1, 0.0), (1.8, 1.8, 0.6)):
        assert gmid.lookup(device, "id", 0.5, vgs, vds, vsb, tables=reference["tables"]) > 0


def test_query_off_one_value_of_a_list(reference):
    with pytest.raises(ValueError, match=r"VGS 1\.85 V is off the table"):
        gmid.lookup("nfet_01v8", "gm", 0.5, [0.5, 1.85], 0.9, tables=reference["tables"])


def test_pfet_message_asks_for_magnitudes(reference):
    with pytest.raises(ValueError, match=r"VGS -0\.9 V is off the table.*pfet_01v8 takes \|VGS\|"):
        gmid.lookup("pfet_01v8", "gm", 0.5, -0.9, 0.9, tables=reference["tables"])


@pytest.mark.parametrize("l", [0.1, 0.4, 4.5])
def test_length_not_in_table(reference, l):
    message = f"L {l:g} um is not in the table; use one of 0.15, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 4 um"
    with pytest.raises(ValueError, match=re.escape(message)):
        gmid.lookup("nfet_01v8", "gm", l, 0.9, 0.9, tables=reference["tables"])
    with pytest.raises(ValueError, match=re.escape(message)):
        gmid.vgs_for_gm_id("nfet_01v8", l, 10.0, 0.9, tables=reference["tables"])


@pytest.mark.parametrize("field, value, word", [
    ("device", "nokit_fet", "device 'nokit_fet' is unknown"),
    ("corner", "hh", "corner 'hh' is unknown"),
    ("temp", 85, "temperature 85 is unknown"),
    ("quantity", "gmbs", "quantity 'gmbs' is unknown"),
])
def test_unknown_names(reference, field, value, word):
    args = dict(device="nfet_01v8", quantity="gm", l=0.5, vgs=0.9, vds=0.9, corner="tt", temp=27)
    args[field] = value
    with pytest.raises(ValueError, match=re.escape(word)):
        gmid.lookup(tables=reference["tables"], **args)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), True, "0.9"])
def test_bias_not_a_number(reference, value):
    with pytest.raises(ValueError, match="VDS .* is not a finite number"):
        gmid.lookup("nfet_01v8", "gm", 0.5, 0.9, value, tables=reference["tables"])


def test_vds_left_out(reference):
    with pytest.raises(ValueError, match="VDS is not given"):
        gmid.lookup("nfet_01v8", "gm", 0.5, 0.9, tables=reference["tables"])


def test_vgs_and_gm_id_together(reference):
    with pytest.raises(ValueError, match="give VGS or gm/ID, not both"):
        gmid.lookup("nfet_01v8", "id", 0.5, 0.9, 0.9, gm_id=10.0, tables=reference["tables"])


# ------------------------------------------------------------------------------
#  Missing, truncated and garbled tables
# ------------------------------------------------------------------------------

def copy_table(reference, folder):
    source = gmid.table_path("nfet_01v8", "tt", 27, reference["tables"])
    target = gmid.table_path("nfet_01v8", "tt", 27, str(folder))
    shutil.copy(source, target)
    return target


def test_missing_table(tmp_path):
    path = gmid.table_path("nfet_01v8", "ss", -40, str(tmp_path))
    with pytest.raises(gmid.TableError, match=re.escape(path) + ": gm/ID table is missing"):
        gmid.lookup("nfet_01v8", "gm", 0.5, 0.9, 0.9, corner="ss", temp=-40, tables=str(tmp_path))


@pytest.mark.parametrize("keep", [0.5, 0.999, 100])
def test_truncated_table(reference, tmp_path, keep):
    path = copy_table(reference, tmp_path)
    size = os.path.getsize(path)
    with open(path, "r+b") as handle:
        handle.truncate(int(size * keep) if keep < 1 else keep)
    with pytest.raises(gmid.TableError, match=re.escape(path) + ": gm/ID table is unreadable"):
        gmid.table("nfet_01v8", "tt", 27, str(tmp_path))


def test_garbled_bytes(reference, tmp_path):
    path = copy_table(reference, tmp_path)
    with open(path, "r+b") as handle:
        handle.seek(os.path.getsize(path) // 2)
        handle.write(b"\xff" * 4096)
    with pytest.raises(gmid.TableError, match=re.escape(path) + ": gm/ID table is unreadable"):
        gmid.table("nfet_01v8", "tt", 27, str(tmp_path))


def test_not_a_table(tmp_path):
    path = gmid.table_path("nfet_01v8", "tt", 27, str(tmp_path))
    with open(path, "w") as handle:
        handle.write("nfet_01v8 tt 27\n")
    with pytest.raises(gmid.TableError, match=re.escape(path) + ": gm/ID table is unreadable"):
        gmid.table("nfet_01v8", "tt", 27, str(tmp_path))


def rewrite(reference, folder, change):
    """Copy of the nfet table with its arrays passed through change(members)."""
    source = gmid.table_path("nfet_01v8", "tt", 27, reference["tables"])
    with np.load(source) as archive:
        members = {key: archive[key] for key in archive.files}
    change(members)
    path = gmid.table_path("nfet_01v8", "tt", 27, str(folder))
    np.savez_compressed(path, **members)
    return path


def header_with(**fields):
    def change(members):
        header = json.loads(str(members["header"]))
        header.update(fields)
        members["header"] = np.array(json.dumps(header))
    return change


def set_item(key, index, value):
    def change(members):
        array = members[key].copy()
        array[index] = value
        members[key] = array
    return change


def drop(key):
    def change(members):
        del members[key]
    return change


@pytest.mark.parametrize("change, word", [
    (drop("data"), "no 'data' array"),
    (drop("vsb"), "no 'vsb' array"),
    (lambda m: m.update(header=np.array("{not json")), "header is not JSON"),
    (header_with(format="other-1"), "format 'other-1' is not 'glelayout-gmid-1'"),
    (header_with(corner="ss"), "holds corner 'ss', not 'tt'"),
    (header_with(temp=125), "holds temp 125, not 27"),
    (header_with(device="pfet_01v8"), "holds device 'pfet_01v8', not 'nfet_01v8'"),
    (header_with(quantities=["id"]), "axes or quantities differ"),
    (set_item("vds", 2, 0.15), "axis vds is not a rising list of numbers"),
    (lambda m: m.update(data=m["data"][:, :, :, :, :-1]), "data has shape"),
    (set_item("data", (0, 3, 3, 2, 73), np.nan), "data holds a value that is not finite"),
    (set_item("data", (2, 3, 3, 2, 73), 0.0), "gds is not positive everywhere"),
])
def test_garbled_contents(reference, tmp_path, change, word):
    path = rewrite(reference, tmp_path, change)
    with pytest.raises(gmid.TableError, match=re.escape(path) + ": " + re.escape(word)):
        gmid.table("nfet_01v8", "tt", 27, str(tmp_path))


def test_rebuilt_table_is_read_again(reference, tmp_path):
    copy_table(reference, tmp_path)
    first = gmid.table("nfet_01v8", "tt", 27, str(tmp_path))
    path = rewrite(reference, tmp_path, set_item("data", (1, 3, 3, 2, 73), 1.0))
    os.utime(path, ns=(os.stat(path).st_atime_ns, os.stat(path).st_mtime_ns + 10**9))
    second = gmid.table("nfet_01v8", "tt", 27, str(tmp_path))
    assert second is not first
    assert second.value("gm", 0.5, 0.73, 0.9, 0.3) == pytest.approx(1.0, rel=1e-12, abs=0)


# ------------------------------------------------------------------------------
#  Sweep failures and refused builds
# ------------------------------------------------------------------------------

def test_raw_cut_short(tmp_path):
    path = tmp_path / "cut.raw"
    path.write_bytes(b"Title: x\nPlotname: DC\nFlags: real\nNo. Variables: 2\nNo. Points: 3\n"
                     b"Variables:\n\t0\tv(v-sweep)\tvoltage\n\t1\ti(@m.x[id])\tcurrent\n"
                     b"Binary:\n" + b"\0" * 40)
    with pytest.raises(gmid.TableError, match="plot at byte 0 is cut short"):
        gmid.read_raw(str(path))


def test_raw_without_data(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 2\n")
    with pytest.raises(gmid.TableError, match="no 'Binary:' line after byte 0"):
        gmid.read_raw(str(path))


def test_raw_names_unwrapped(tmp_path):
    path = tmp_path / "ok.raw"
    values = np.arange(6, dtype="<f8")
    path.write_bytes(b"Title: x\nPlotname: DC\nFlags: real\nNo. Variables: 2\nNo. Points: 3\n"
                     b"Variables:\n\t0\tv(v-sweep)\tvoltage\n\t1\ti(@m.x[id])\tcurrent\n"
                     b"Binary:\n" + values.tobytes())
    plots = gmid.read_raw(str(path))
    assert len(plots) == 1 and list(plots[0]["@m.x[id]"]) == [1.0, 3.0, 5.0]
    assert list(plots[0]["v-sweep"]) == [0.0, 2.0, 4.0]


def test_ngspice_error_fails(tmp_path):
    library = tmp_path / "nokit.lib.spice"
    library.write_text(".lib tt\n.endl tt\n")
    with pytest.raises(gmid.TableError, match=r"ngspice\.log: ngspice failed at tt 27 C"):
        gmid.sweep("tt", 27, str(tmp_path), lengths=(0.5,), library=str(library))
    assert not (tmp_path / "nfet_01v8_tt_27.npz").exists()


def test_missing_kit_fails(tmp_path, monkeypatch):
    library = str(tmp_path / "nokit" / "sky130.lib.spice")
    monkeypatch.setattr(gmid, "KIT_LIBRARY", library)
    out = tmp_path / "out"
    with pytest.raises(gmid.TableError, match=re.escape(library) + ": the kit's combined model library is missing"):
        gmid.build(str(out), corners=("tt",), temps=(27,))
    assert not out.exists()


@pytest.mark.parametrize("args, word", [
    (dict(corners=("nokit",)), "corner 'nokit' is unknown"),
    (dict(temps=(85,)), "temperature 85 is unknown"),
    (dict(devices=("nfet_01v8", "nokit_fet")), "device 'nokit_fet' is unknown"),
    (dict(lengths=(0.4,)), "L 0.4 um is not in the table"),
    (dict(lengths=()), "needs at least one device, corner, temperature and L"),
    (dict(jobs=0), "job count 0 is below the limit of 1"),
])
def test_build_refuses(tmp_path, args, word):
    out = tmp_path / "out"
    with pytest.raises(ValueError, match=re.escape(word)):
        gmid.build(str(out), **args)
    assert not out.exists()


def test_command_line_refuses(tmp_path, capsys):
    out = tmp_path / "out"
    assert gmid.main(["--out", str(out), "--length", "0.4"]) == 2
    assert "L 0.4 um is not in the table" in capsys.readouterr().err
    assert not out.exists()


# ------------------------------------------------------------------------------
#  The tables make built
# ------------------------------------------------------------------------------

def test_built_tables():
    # `make` builds build/gmid before the tests run, as CI does
    assert os.path.isdir(BUILT), f"{BUILT} is missing; run make first"
    for device in gmid.DEVICES:
        for corner in gmid.CORNERS:
            for temp in gmid.TEMPS:
                table = gmid.table(device, corner, temp, BUILT)
                assert table.kit == os.path.realpath(gmid.KIT_LIBRARY)
                assert (table.corner, table.temp, table.lengths) == (corner, temp, gmid.LENGTHS)
