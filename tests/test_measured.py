# ==============================================================================
#  test_measured.py    Measured record: writing, reading and comparison
# ==============================================================================

import copy
import json
import math
import os
import subprocess
import sys
import tomllib

import pytest

import views
from glelayout.views import measured

ROOT = views.ROOT


def need_build():
    if not os.path.isfile(views.OTA):
        pytest.fail(f"{views.OTA} is not built; run make first")


@pytest.fixture(scope="module")
def case(tmp_path_factory):
    need_build()
    folder = tmp_path_factory.mktemp("views")
    run, schematic, config = views.build(folder)
    found = measured.measure(run, schematic, config, work=str(folder / "work"))
    return run, schematic, config, found, folder


# ------------------------------------------------------------------------------
#  Printed digits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value, shown", [(64.36512, 64.365), (65.2014, 65.201), (-86.9, -86.9),
                                          (64228.0275, 64228.0), (0.78834534, 0.78835), (1e5, 1e5)])
def test_printed_digits(value, shown):
    assert measured.printed(value) == shown


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_printed_refuses_non_numbers(value):
    with pytest.raises(measured.MeasuredError, match="not a finite number"):
        measured.printed(value)


def test_text_reads_back_equal(case):
    found = case[3]
    assert tomllib.loads(measured.text(found)) == json.loads(json.dumps(found))


# ------------------------------------------------------------------------------
#  Figures of the case run
# ------------------------------------------------------------------------------

def test_loop_figures(case):
    found = case[3]
    dc, ugf, pm = views.loop_figures(views.LOOP)
    assert found["loop"]["dc_gain_db"] == measured.printed(dc)
    assert found["loop"]["ugf_mhz"] == pytest.approx(ugf, rel=1e-3)
    assert found["loop"]["pm_deg"] == pytest.approx(pm, abs=0.01)
    assert len(found["loop"]["frequency_hz"]) == 101 == len(found["loop"]["phase_deg"])


def test_noise_and_distortion(case):
    found = case[3]
    density = found["noise"]["density_nv"]
    hz = found["noise"]["frequency_hz"]
    assert hz[0] == 10.0 and hz[-1] == 5e5
    assert density[0] == pytest.approx(math.sqrt(views.NOISE_WHITE + views.NOISE_FLICKER / 10) * 1e9, rel=1e-4)
    assert found["hd3"]["hd3_dbc"] == pytest.approx(views.HD3_DBC, abs=0.01)
    assert found["hd3"]["hd2_dbc"] == pytest.approx(views.HD2_DBC, abs=0.01)
    levels = dict(zip(found["hd3"]["frequency_hz"], found["hd3"]["level_dbc"]))
    assert levels[5e5] == 0.0 and levels[1.5e6] == pytest.approx(views.HD3_DBC, abs=0.01)


def test_rows_worst_point_and_margin(case):
    rows = {row["name"]: row for row in case[3]["row"]}
    assert list(rows) == ["dc_gain", "hd3", "offset_3sigma", "supply_current"]
    assert rows["dc_gain"]["worst"] == 64.365 and rows["dc_gain"]["margin"] == 4.365
    assert rows["dc_gain"]["where"] == "sf temp=125" and rows["dc_gain"]["status"] == "met"
    assert rows["hd3"]["margin"] == 20.9 and rows["hd3"]["max"] == -66.0
    assert rows["offset_3sigma"]["margin"] == -2.8244 and rows["offset_3sigma"]["status"] == "missed"
    assert rows["offset_3sigma"]["statistic"] == "3sigma"


def test_least_and_greatest_in_both_orders(case):
    row = {"about": "x", "figure": "a.b", "unit": "dB", "min": 60, "max": None, "statistic": None}
    item = [{"name": "r", "status": "pass", "text": "61 dB (at least 60) at tt; 2 values from 61 to 62"}]
    for values in ([("r", "tt", 61.0, "dB", "layout"), ("r", "ss", 62.0, "dB", "layout")],
                   [("r", "ss", 62.0, "dB", "layout"), ("r", "tt", 61.0, "dB", "layout")]):
        found = measured.rows(item, {"spec.r": 61.0}, values, {"r": row})[0]
        assert (found["least"], found["greatest"]) == (61.0, 62.0)


def test_points_match_temperature_forms(case):
    points = {p["row"]: p for p in case[3]["point"]}
    assert set(points) == {"dc_gain", "hd3", "supply_current"}
    assert points["dc_gain"]["schematic"] == 68.478 and points["dc_gain"]["layout"] == 68.124
    assert measured.where_key("tt") == measured.where_key("tt temp=27.0")
    assert not measured.typical(measured.where_key("tt, 3sigma of 30 samples"))
    assert not measured.typical(measured.where_key("tt sample 3"))


def test_characterised_ota(case):
    ota = case[3]["ota"]
    assert 0 < ota["cin_ff"] < 1000
    assert 0 < ota["low_v"] < 0.5 and 1.3 < ota["high_v"] <= 1.8


# ------------------------------------------------------------------------------
#  Refusals
# ------------------------------------------------------------------------------

def test_missing_values_table(tmp_path):
    with pytest.raises(measured.MeasuredError, match="no values table"):
        measured.read_values(str(tmp_path))


@pytest.mark.parametrize("text, message", [
    ("row,where,value\nx,tt,1\n", "header"),
    ("row,where,value,unit,netlist\nx,tt,one,dB,layout\n", "not a number"),
    ("row,where,value,unit,netlist\nx,tt,nan,dB,layout\n", "not a finite number"),
    ("row,where,value,unit,netlist\nx,tt,1,dB\n", "4 columns"),
    ("row,where,value,unit,netlist\n", "no values"),
])
def test_garbled_values_table(tmp_path, text, message):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(text)
    with pytest.raises(measured.MeasuredError, match=message):
        measured.read_values(str(tmp_path))


def test_missing_report(tmp_path):
    with pytest.raises(measured.MeasuredError, match="no report"):
        measured.read_report(str(tmp_path))


def test_garbled_report(tmp_path):
    (tmp_path / "report.json").write_text('{"verdict": "OPEN"')
    with pytest.raises(measured.MeasuredError, match="not a signoff report"):
        measured.read_report(str(tmp_path))


def test_row_without_worst_point():
    item = [{"name": "r", "status": "pass", "text": "61 dB somewhere"}]
    row = {"r": {"about": "x", "figure": "a.b", "unit": "dB", "min": 60, "max": None, "statistic": None}}
    with pytest.raises(measured.MeasuredError, match="names no worst point"):
        measured.rows(item, {"spec.r": 61.0}, [("r", "tt", 61.0, "dB", "layout")], row)


def test_row_unknown_to_the_configuration():
    item = [{"name": "r", "status": "pass", "text": "61 dB (at least 60) at tt"}]
    with pytest.raises(measured.MeasuredError, match="configuration lacks"):
        measured.rows(item, {"spec.r": 61.0}, [("r", "tt", 61.0, "dB", "layout")], {})


def test_missing_record(tmp_path):
    with pytest.raises(measured.MeasuredError, match="no measured record"):
        measured.read(str(tmp_path / "measured.toml"))


def garbled(found, path, edit):
    broken = copy.deepcopy(found)
    edit(broken)
    path.write_text(measured.text(broken))
    return str(path)


@pytest.mark.parametrize("edit, message", [
    (lambda r: r.pop("noise"), "no noise"),
    (lambda r: r["loop"]["gain_db"].pop(), "unequal length"),
    (lambda r: r["row"][0].pop("where"), "has no where"),
    (lambda r: r["row"][0].update(max=1.0), "exactly one of min and max"),
])
def test_garbled_record(case, tmp_path, edit, message):
    found = dict(case[3], yields={"command": "make mc500", "source": "x", "rows": []})
    with pytest.raises(measured.MeasuredError, match=message):
        measured.read(garbled(found, tmp_path / "measured.toml", edit))


def test_record_that_is_not_toml(tmp_path):
    path = tmp_path / "measured.toml"
    path.write_text("[loop\n")
    with pytest.raises(measured.MeasuredError, match="cannot be read"):
        measured.read(str(path))


# ------------------------------------------------------------------------------
#  Comparison with a fresh run
# ------------------------------------------------------------------------------

def fresh(case):
    return json.loads(json.dumps(case[3]))


def test_equal_record_has_no_difference(case):
    assert measured.differences(fresh(case), fresh(case)) == []


@pytest.mark.parametrize("step", [+0.001, -0.001])
def test_last_printed_digit_off_by_one(case, step):
    committed = fresh(case)
    committed["row"][0]["worst"] = round(committed["row"][0]["worst"] + step, 3)
    found = measured.differences(committed, fresh(case))
    assert len(found) == 1 and found[0].startswith("row.dc_gain.worst is ")


def test_curve_point_off_by_one_digit(case):
    committed = fresh(case)
    committed["loop"]["gain_db"][50] = measured.printed(committed["loop"]["gain_db"][50] * (1 + 2e-5))
    assert measured.differences(committed, fresh(case)) == [
        f"loop.gain_db[50] is {committed['loop']['gain_db'][50]!r} in the record and "
        f"{fresh(case)['loop']['gain_db'][50]!r} in the run"]


def test_row_only_in_the_run(case):
    committed = fresh(case)
    committed["row"].pop()
    assert measured.differences(committed, fresh(case)) == ["row.supply_current is in the run but not in the record"]


def test_point_only_in_the_record(case):
    committed = fresh(case)
    committed["point"].append(dict(committed["point"][0], where="tt temp=27 vicm_mv=90"))
    assert measured.differences(committed, fresh(case)) == [
        "point.dc_gain at tt temp=27 vicm_mv=90 is in the record but not in the run"]


def test_curve_of_another_length(case):
    committed = fresh(case)
    committed["noise"]["density_nv"].pop()
    assert measured.differences(committed, fresh(case)) == [
        "noise.density_nv holds 47 entries in the record and 48 in the run"]


def test_compare_against_the_case_run(case, tmp_path):
    run, schematic, config, found, folder = case
    record = dict(found, yields={"command": "make mc500", "source": "x", "rows": []})
    path = str(tmp_path / "measured.toml")
    measured.write(record, path)
    work = str(folder / "compare")
    assert measured.compare(path, run, schematic, config, work) == []
    stale = dict(record, area_um2=dict(record["area_um2"], flf_stage1=64229.0))
    measured.write(stale, path)
    assert measured.compare(path, run, schematic, config, work) == [
        "area_um2.flf_stage1 is 64229.0 in the record and 64228.0 in the run"]


def test_compare_command_fails_with_one_line(case, tmp_path):
    run, schematic, config, found, folder = case
    path = str(tmp_path / "measured.toml")
    measured.write(dict(found, yields={"command": "make mc500", "source": "x", "rows": []},
                        hd3=dict(found["hd3"], hd3_dbc=-90.1)), path)
    result = subprocess.run([sys.executable, "-m", "glelayout.views.measured", "compare", "--record", path,
                             "--run", run, "--schematic", schematic, "--config", config],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert result.stderr.count("\n") == 1 and "is stale" in result.stderr and "hd3.hd3_dbc" in result.stderr


# ------------------------------------------------------------------------------
#  Yields
# ------------------------------------------------------------------------------

def test_yields_from_report():
    found = measured.yields_from_report(os.path.join(ROOT, "tests", "cases", "views_yields.rst"))
    assert found == [{"rows": "hd3, hd3_mismatch", "figure": "hd3.hd3_dbc", "limit": "at most -66 dBc",
                      "samples": "500", "yield": "100 %", "worst": "-87.7 dBc"},
                     {"rows": "supply_current", "figure": "op.idd_ma", "limit": "at most 1.5 mA",
                      "samples": "500", "yield": "99.8 %", "worst": "1.51 mA"}]


def test_yields_report_without_its_table(tmp_path):
    path = tmp_path / "yields.rst"
    path.write_text("Yields\n======\n\nNo table here.\n")
    with pytest.raises(measured.MeasuredError, match="no yields table"):
        measured.yields_from_report(str(path))


def test_committed_record_reads():
    found = measured.read(os.path.join(ROOT, measured.RECORD))
    assert found["run"]["command"] == measured.RUN_COMMAND
