# ==============================================================================
#  test_datasheet.py    Datasheet generator and its refusals
# ==============================================================================

import os
import re
import subprocess
import sys

import pytest

import views
from glelayout.blocks import ota
from glelayout.views import datasheet, measured, model

ROOT = views.ROOT
RECORD = os.path.join(ROOT, measured.RECORD)
PARAMETERS = os.path.join(ROOT, model.PARAMETERS)
SIZING = os.path.join(ROOT, ota.RECORD)


def generate(*args):
    return subprocess.run([sys.executable, "-m", "glelayout.datasheet", *args], capture_output=True, text=True,
                          cwd=ROOT)


def one_line(result, text):
    assert result.returncode == 1
    assert result.stdout == "" and result.stderr.count("\n") == 1 and text in result.stderr, result.stderr


def test_committed_datasheet_equals_a_fresh_one():
    result = generate("--check")
    assert result.returncode == 0, result.stderr


def test_text_names_every_row_and_its_run():
    record = measured.read(RECORD)
    parameters, _ = model.read_parameters(PARAMETERS)
    body = datasheet.text(record, parameters, *datasheet.bias(ota.read(SIZING)))
    assert body.startswith(datasheet.GENERATOR + "\n")
    for row in record["row"]:
        assert f"``{row['name']}``" in body
    assert f"``{record['run']['command']}``" in body and f"``{record['schematic']['command']}``" in body
    assert f"``{record['yields']['command']}``" in body


def test_text_carries_no_commit_hash():
    record = measured.read(RECORD)
    parameters, _ = model.read_parameters(PARAMETERS)
    # seven or more hex digits with a letter among them, as git abbreviates
    body = datasheet.text(record, parameters, *datasheet.bias(ota.read(SIZING)))
    assert not re.search(r"\b(?=[0-9a-f]*[a-f])[0-9a-f]{7,40}\b", body)


def test_margin_sign_follows_the_limit():
    record = measured.read(RECORD)
    for row in record["row"]:
        margin = row["worst"] - row["min"] if "min" in row else row["max"] - row["worst"]
        assert row["margin"] == measured.printed(margin)
        assert (row["margin"] >= 0) == (row["status"] == "met")


def test_missing_record(tmp_path):
    one_line(generate("--record", str(tmp_path / "measured.toml"), "--out", str(tmp_path / "d.rst")),
             "no measured record")


def test_garbled_record(tmp_path):
    path = tmp_path / "measured.toml"
    path.write_text("[run]\ncommand = 1\n[loop\n")
    one_line(generate("--record", str(path), "--out", str(tmp_path / "d.rst")), "cannot be read")


def test_record_without_a_section(tmp_path):
    path = tmp_path / "measured.toml"
    with open(RECORD) as handle:
        text = handle.read()
    path.write_text(text.replace("[hd3]", "[hd3_gone]"))
    one_line(generate("--record", str(path), "--out", str(tmp_path / "d.rst")), "no hd3")


def test_record_with_a_row_missing_its_limit(tmp_path):
    path = tmp_path / "measured.toml"
    with open(RECORD) as handle:
        text = handle.read()
    path.write_text(text.replace("min      = 60.0\n", "", 1))
    one_line(generate("--record", str(path), "--out", str(tmp_path / "d.rst")), "exactly one of min and max")


def test_missing_parameters(tmp_path):
    one_line(generate("--parameters", str(tmp_path / "p.toml"), "--out", str(tmp_path / "d.rst")),
             "no model parameter file")


def test_bias_from_the_sizing_record():
    sizing = ota.read(SIZING)
    assert datasheet.bias(sizing) == pytest.approx((sizing["ota"]["vcm_v"], sizing["ota"]["ibias_a"] * 1e6))
    record = measured.read(RECORD)
    parameters, _ = model.read_parameters(PARAMETERS)
    body = " ".join(datasheet.text(record, parameters, 1.25, 20.0).split())
    assert "``vcm`` at 1.25 V and a 20 uA reference current drawn into ``ibias`` from ``vdd``" in body
    assert "holds at 1.8 V" in body and "at 1.62 V" in body


def sizing_text(tmp_path, old, new):
    path = tmp_path / "ota_miller.toml"
    with open(SIZING) as handle:
        text = handle.read()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return str(path)


def test_missing_sizing_record(tmp_path):
    one_line(generate("--sizing", str(tmp_path / "ota_miller.toml"), "--out", str(tmp_path / "d.rst")),
             "no sizing record")


def test_sizing_record_without_vcm(tmp_path):
    path = sizing_text(tmp_path, "vcm_v ", "vcm_gone ")
    one_line(generate("--sizing", path, "--out", str(tmp_path / "d.rst")), "lacks 'vcm_v'")


def test_sizing_record_with_a_garbled_current(tmp_path):
    path = sizing_text(tmp_path, "ibias_a      = 1e-05", 'ibias_a      = "10u"')
    one_line(generate("--sizing", path, "--out", str(tmp_path / "d.rst")), "ibias_a is '10u'")


def test_sizing_record_with_no_current(tmp_path):
    path = sizing_text(tmp_path, "ibias_a      = 1e-05", "ibias_a      = 0.0")
    one_line(generate("--sizing", path, "--out", str(tmp_path / "d.rst")), "not a positive number")


def test_check_of_a_changed_datasheet(tmp_path):
    path = tmp_path / "datasheet.rst"
    with open(os.path.join(ROOT, datasheet.OUT)) as handle:
        path.write_text(handle.read().replace("SIGNOFF OPEN", "SIGNOFF PASS"))
    one_line(generate("--check", "--out", str(path)), "differs from a fresh one")


def test_check_of_a_missing_datasheet(tmp_path):
    one_line(generate("--check", "--out", str(tmp_path / "datasheet.rst")), "no datasheet")


def test_plots_and_pictures(tmp_path):
    for cell in datasheet.CELLS:
        if not os.path.isfile(os.path.join(ROOT, datasheet.GDS.format(cell=cell))):
            pytest.fail(f"{cell} is not built; run make first")
    out = tmp_path / "datasheet.rst"
    result = generate("--out", str(out))
    assert result.returncode == 0, result.stderr
    names = re.findall(r"^\.\. image:: (\S+)$", out.read_text(), re.M)
    assert len(names) == 4 + len(datasheet.CELLS)
    for name in names:
        path = tmp_path / name
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and path.stat().st_size < 100_000
