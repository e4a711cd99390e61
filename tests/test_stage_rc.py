# ==============================================================================
#  test_stage_rc.py    The "rc" configuration against the main one
# ==============================================================================

import os
import tomllib

import pytest

from decks import ROOT

MAIN = os.path.join(ROOT, "signoff", "integrator_1v8.toml")
RC = os.path.join(ROOT, "signoff", "integrator_1v8_rc.toml")
SOLVERS = {"klu", "sparse"}


def load(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def by_name(entries):
    return {entry["name"]: entry for entry in entries}


def differences(main, rc):
    """Keys where the "rc" configuration no longer copies the main one. It may
    differ only in flf_stage1's parasitics, the solver and bench minutes."""
    found = [key for key in ("include", "library", "vars") if main.get(key) != rc.get(key)]

    # cells
    main_cells, rc_cells = by_name(main["cell"]), by_name(rc["cell"])
    for name, cell in rc_cells.items():
        own = {key: value for key, value in cell.items() if not (name == "flf_stage1" and key == "parasitics")}
        copied = {key: value for key, value in main_cells.get(name, {}).items()
                  if not (name == "flf_stage1" and key == "parasitics")}
        if own != copied:
            found.append(f"cell {name}")
    if set(rc_cells) != {"ota_miller", "flf_stage1"}:
        found.append("cell list")

    # spice
    if main["spice"].get("include") != rc["spice"].get("include"):
        found.append("spice.include")
    main_options, rc_options = main["spice"]["options"].split(), rc["spice"]["options"].split()
    if [word for word in main_options if word not in SOLVERS] != [word for word in rc_options if word not in SOLVERS]:
        found.append("spice.options")

    # benches
    main_benches, rc_benches = by_name(main["bench"]), by_name(rc["bench"])
    if set(rc_benches) != {"hd3", "noise"}:
        found.append("bench list")
    for name, bench in rc_benches.items():
        own = {key: value for key, value in bench.items() if key != "minutes"}
        if own != main_benches.get(name):
            found.append(f"bench {name}")
    return found


# ------------------------------------------------------------------------------
#  Committed pair
# ------------------------------------------------------------------------------

def test_rc_configuration_copies_the_main_one():
    main, rc = load(MAIN), load(RC)
    assert differences(main, rc) == []
    assert by_name(main["cell"])["flf_stage1"]["parasitics"] == "c"
    assert by_name(rc["cell"])["flf_stage1"]["parasitics"] == "rc"
    assert "sparse" in rc["spice"]["options"].split()


# ------------------------------------------------------------------------------
#  Drift in either file
# ------------------------------------------------------------------------------

def test_port_order_changed_in_rc():
    main, rc = load(MAIN), load(RC)
    stage = by_name(rc["cell"])["flf_stage1"]
    stage["ports"] = stage["ports"].replace("x1p x1n", "x1n x1p")
    assert differences(main, rc) == ["cell flf_stage1"]


def test_bench_post_changed_in_main():
    main, rc = load(MAIN), load(RC)
    by_name(main["bench"])["hd3"]["post"] = "python3 -m glelayout.measure.probe"
    assert differences(main, rc) == ["bench hd3"]


def test_shunt_changed_in_main():
    main, rc = load(MAIN), load(RC)
    main["spice"]["options"] = main["spice"]["options"].replace("rshunt=1e12", "rshunt=1e9")
    assert differences(main, rc) == ["spice.options"]


def test_ota_extraction_changed_in_rc():
    main, rc = load(MAIN), load(RC)
    by_name(rc["cell"])["ota_miller"]["parasitics"] = "c"
    assert differences(main, rc) == ["cell ota_miller"]


def test_garbled_and_missing_files_fail(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('[[cell]]\nname = "flf_stage1\n')
    with pytest.raises(tomllib.TOMLDecodeError):
        load(garbled)
    with pytest.raises(FileNotFoundError):
        load(tmp_path / "none.toml")
