# ==============================================================================
#  test_ota.py    ota_miller schematic from the sizing record
# ==============================================================================

import re
import shutil
import subprocess

import pytest

from glelayout.blocks import ota


@pytest.fixture(scope="module")
def text():
    return ota.schematic(ota.read())


def subckts(text):
    return dict(re.findall(r"^\.subckt (\S+) (.*)$", text, re.M))


def test_ports_in_order(text):
    assert subckts(text)["ota_miller"].split() == [
        "inp", "inn", "outp", "outn", "vcm", "cms", "cmi", "ibias", "vdd", "vss"]


def test_only_primitives_and_kit_devices(text):
    # every element is a subcircuit call; inside ota_miller each calls a
    # primitive's subcircuit, inside those each calls a kit device
    names = subckts(text)
    body = None
    for line in text.splitlines():
        if line.startswith(".subckt"):
            body = line.split()[1]
            continue
        if line.startswith(".ends") or not line.strip():
            continue
        assert line[0] == "X", line
        model = [word for word in line.split() if "=" not in word][-1]
        if body == "ota_miller":
            assert model in names and model.startswith("ota_miller_"), line
        else:
            assert model.startswith("sky130_fd_pr__"), line


def test_signal_path(text):
    # inp drives o1n, which drives outp: the path from inp to outp is
    # non-inverting, so the bench's feedback from outn to inp is negative
    top = text[text.index(".subckt ota_miller inp"):]
    pair = re.search(r"^Xpair (.*) ota_miller_pair$", top, re.M).group(1).split()
    stage2 = re.search(r"^Xstage2 (.*) ota_miller_stage2$", top, re.M).group(1).split()
    assert dict(zip(["da", "db", "ga", "gb", "s", "b"], pair))["da"] == "o1n"
    assert dict(zip(["da", "db", "ga", "gb", "s", "b"], stage2))["ga"] == "o1n"
    assert dict(zip(["da", "db", "ga", "gb", "s", "b"], stage2))["da"] == "outp"


def joined(top, instance, ports):
    found = re.search(rf"^X{instance} (.*) ota_miller_{instance}$", top, re.M)
    assert found, instance
    return dict(zip(ports, found.group(1).split()))


def test_pulldown_pair(text):
    # side A sinks from o1p and side B from o1n, both gates on the tail
    # mirror's diode, and the tail mirror itself no longer reaches stage one
    top = text[text.index(".subckt ota_miller inp"):]
    pulldown = joined(top, "pulldown", ["da", "db", "ga", "gb", "s", "b"])
    tail = joined(top, "tail", ["ref", "out0", "out1", "out2", "s", "b"])
    assert pulldown == dict(da="o1p", db="o1n", ga="ibias", gb="ibias", s="vss", b="vss")
    assert tail["ref"] == "ibias"
    assert not {"o1p", "o1n"} & set(tail.values())


def test_pulldown_fingers(text):
    body = text[text.index(".subckt ota_miller_pulldown"):text.index(".ends ota_miller_pulldown")]
    for side, drain in (("A", "da"), ("B", "db")):
        fingers = re.findall(rf"^X{side}_\d+ {drain} .* sky130_fd_pr__nfet_01v8 w=1 l=1$", body, re.M)
        assert len(fingers) == 2, body


def test_record_without_a_cell():
    record = ota.read()
    del record["cells"]["nulling"]
    with pytest.raises(ValueError, match="no cell 'nulling'"):
        ota.schematic(record)


def test_record_missing(tmp_path):
    with pytest.raises(ValueError, match="no sizing record"):
        ota.read(str(tmp_path / "none.toml"))


def test_record_garbled(tmp_path):
    path = tmp_path / "ota.toml"
    path.write_text("[cells.pair\nw = 2")
    with pytest.raises(ValueError, match="cannot be read"):
        ota.read(str(path))


def test_bad_size_in_the_record_is_refused():
    record = ota.read()
    record["cells"]["pair"]["fingers"] = 7
    with pytest.raises(ValueError, match="finger count 7 per side is odd"):
        ota.schematic(record)


def test_command_line(tmp_path, capsys):
    assert ota.main(["--out", str(tmp_path)]) == 0
    assert (tmp_path / "spice" / "ota_miller.spice").read_text().startswith("* ota_miller")
    assert ota.main(["--out", str(tmp_path), "--record", str(tmp_path / "none.toml")]) == 2
    assert "no sizing record" in capsys.readouterr().err


# ------------------------------------------------------------------------------
#  Shunt option against the clean loop
# ------------------------------------------------------------------------------

CONFIG = "signoff/integrator_1v8.toml"
SHUNT = 'options = "rshunt=1e12 klu"\n'
BARE = 'options = "klu"\n'


def loop_figures(config, folder):
    """dc_gain_db, ugf_mhz and pm_deg of loopgain at ss, 125 C on the
    schematic, for each input level that signoff runs there."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on the path")
    run = subprocess.run(["signoff", "sim", config, "loopgain", "--schematic", "--corner", "ss",
                          "--at", "temp=125", "--samples", "0", "-j", "1", "--out", str(folder)],
                         capture_output=True, text=True)
    lines = re.findall(r"^loopgain ss temp=125\.0(.*): (.*)$", run.stdout, re.M)
    assert lines, run.stdout[-2000:] + run.stderr[-2000:]
    found = {}
    for level, figures in lines:
        values = dict(re.findall(r"(\w+)=([-0-9.e+]+)", figures))
        found[level.strip()] = {name: float(values[name]) for name in ("dc_gain_db", "ugf_mhz", "pm_deg")}
    return found


def test_shunt_leaves_the_clean_loop(tmp_path):
    # rshunt puts 1 Tohm from every node to ground; the clean OTA must read
    # the same loop with and without it
    text = open(CONFIG).read()
    assert text.count(SHUNT) == 1
    bare = tmp_path / "no_shunt.toml"
    bare.write_text(text.replace(SHUNT, BARE))

    shunted = loop_figures(CONFIG, tmp_path / "shunt")
    plain = loop_figures(str(bare), tmp_path / "plain")
    assert set(shunted) == set(plain) and "" in plain
    for level, figures in plain.items():
        for name, value in figures.items():
            assert shunted[level][name] == pytest.approx(value, rel=1e-3, abs=0), (level, name)
