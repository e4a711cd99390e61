# ==============================================================================
#  test_balance.py    Wiring budget and balance of the OTA's nets
# ==============================================================================

import os

import pytest

import balance_wire
from glelayout.measure import balance, values

CASES = os.path.join(os.path.dirname(__file__), "cases", "balance")
BASE = os.path.join(CASES, "ota_miller.spice")


def edited(tmp_path, lines):
    """The hand-written OTA netlist with `lines` added before .ends."""
    with open(BASE) as handle:
        text = handle.read()
    path = tmp_path / "ota_miller.spice"
    path.write_text(text.replace(".ends ota_miller", "\n".join(lines + [".ends ota_miller"])))
    return str(path)


def run(capsys, path):
    status = balance.main([path])
    out = capsys.readouterr().out
    return status, [line for line in out.splitlines() if line.startswith("FAIL")], out


def ota(path):
    netlist = values.read(path, "ota_miller", parasitics="rc")
    return balance.figures(netlist, balance.ALLOWANCES["ota_miller"])


# ------------------------------------------------------------------------------
#  Reading
# ------------------------------------------------------------------------------

def test_the_base_case_passes(capsys):
    status, failures, out = run(capsys, BASE)
    assert status == 0 and failures == []
    assert "PASS every net within its allowance and every pair in balance" in out
    assert "zp         12.0      1.0     30.0   20.0/-/40.0        PASS" in out
    assert "balance zp/zn to output: 30.0 and 30.0, differ by 0.0 against 4.0  PASS" in out


def test_pieces_are_summed_into_their_net():
    found = ota(BASE)
    # o1p: 30 + 25 + 20 + 5 fF from its three pieces; the 3 fF between two of
    # them is inside the net
    assert found["o1p"]["ground"] == pytest.approx(80.0, rel=1e-9, abs=0)
    assert found["o1p"]["partner"] == pytest.approx(15.0, rel=1e-9, abs=0)
    assert found["outp"]["ground"] == pytest.approx(170.0, rel=1e-9, abs=0)
    assert found["zp"] == pytest.approx(dict(ground=12.0, partner=1.0, output=30.0), rel=1e-9, abs=0)


def test_pieces_belong_by_the_separator_only():
    nets = {"o1p", "outp"}
    assert balance.owner("o1p__2", nets) == "o1p"
    assert balance.owner("outp__label1xt0", nets) == "outp"
    assert balance.owner("o1px", nets) == "o1px"
    assert balance.owner("x1_o1p", nets) == "x1_o1p"


def test_devices_are_not_wiring():
    # the MIM units between zp and outp would add about 180 fF to the output
    found = ota(BASE)
    assert found["zp"]["output"] == pytest.approx(30.0, rel=1e-9, abs=0)


def test_resistors_are_read_in_rc_only():
    assert len(values.read(BASE, "ota_miller", parasitics="rc").resistors) == 8
    with pytest.raises(values.ValuesError, match="unparsed line 'Rw0 o1p o1p__1 12.5'"):
        values.read(BASE, "ota_miller")


# ------------------------------------------------------------------------------
#  Allowances
# ------------------------------------------------------------------------------

# (lines added to the base case, failures expected); each first case is just
# past the allowance, each second just under it
ALLOWANCE_CASES = {
    "o1_ground_past":      (["Cx0 o1p vss 20.1e-15", "Cx1 o1n__2 vss 20.1e-15"],
                            ["FAIL o1p to ground 100.1 fF is over its allowance of 100.0 fF",
                             "FAIL o1n to ground 100.1 fF is over its allowance of 100.0 fF"]),
    "o1_ground_under":     (["Cx0 o1p vss 19.9e-15", "Cx1 o1n__2 vss 19.9e-15"], []),
    "o1_partner_past":     (["Cx0 o1p__2 o1n 5.1e-15"],
                            ["FAIL o1p to partner 20.1 fF is over its allowance of 20.0 fF",
                             "FAIL o1n to partner 20.1 fF is over its allowance of 20.0 fF"]),
    "o1_partner_under":    (["Cx0 o1p__2 o1n 4.9e-15"], []),
    "out_ground_past":     (["Cx0 outp__1 vss 30.1e-15", "Cx1 vss outn 30.1e-15"],
                            ["FAIL outp to ground 200.1 fF is over its allowance of 200.0 fF",
                             "FAIL outn to ground 200.1 fF is over its allowance of 200.0 fF"]),
    "out_ground_under":    (["Cx0 outp__1 vss 29.9e-15", "Cx1 vss outn 29.9e-15"], []),
    "out_partner_past":    (["Cx0 outn outp 5.1e-15"],
                            ["FAIL outp to partner 10.1 fF is over its allowance of 10.0 fF",
                             "FAIL outn to partner 10.1 fF is over its allowance of 10.0 fF"]),
    "out_partner_under":   (["Cx0 outn outp 4.9e-15"], []),
    "z_ground_past":       (["Cx0 zp__1 o1p 8.1e-15", "Cx1 zn o1n 8.1e-15"],
                            ["FAIL zp to ground 20.1 fF is over its allowance of 20.0 fF",
                             "FAIL zn to ground 20.1 fF is over its allowance of 20.0 fF"]),
    "z_ground_under":      (["Cx0 zp__1 o1p 7.9e-15", "Cx1 zn o1n 7.9e-15"], []),
    "z_output_past":       (["Cx0 zp__1 outp__1 10.1e-15", "Cx1 outn zn 10.1e-15"],
                            ["FAIL zp to output 40.1 fF is over its allowance of 40.0 fF",
                             "FAIL zn to output 40.1 fF is over its allowance of 40.0 fF"]),
    "z_output_under":      (["Cx0 zp__1 outp__1 9.9e-15", "Cx1 outn zn 9.9e-15"], []),
}


@pytest.mark.parametrize("name", ALLOWANCE_CASES)
def test_allowance(tmp_path, capsys, name):
    lines, expected = ALLOWANCE_CASES[name]
    status, failures, _ = run(capsys, edited(tmp_path, lines))
    assert failures == expected
    assert status == (1 if expected else 0)


def test_a_bad_table_row_shows_in_the_verdict_column(tmp_path, capsys):
    _, _, out = run(capsys, edited(tmp_path, ["Cx0 zp__1 outp__1 10.1e-15"]))
    assert "zp         12.0      1.0     40.1   20.0/-/40.0        FAIL output" in out


def test_a_net_without_partner_or_output():
    rows = [balance.Allowance("d", None, None, 20.0, None, None)]
    netlist = values.read(os.path.join(CASES, "balance_wire.spice"), "balance_wire", parasitics="rc")
    found = balance.figures(netlist, rows)
    lines, failures = balance.report("balance_wire", "wire", found, rows, [])
    assert lines[3] == "d          15.9        -        -   20.0/-/-           PASS"
    assert failures == []


# ------------------------------------------------------------------------------
#  Balance
# ------------------------------------------------------------------------------

# the larger net first p, then n; each just past its limit, then just under
BALANCE_CASES = {
    "o1_p_larger":         (["Cx0 o1p__1 vss 10.1e-15"],
                            ["FAIL o1p and o1n to ground differ by 10.1 fF, over 10.0 fF"]),
    "o1_n_larger":         (["Cx0 o1n__1 vss 10.1e-15"],
                            ["FAIL o1p and o1n to ground differ by 10.1 fF, over 10.0 fF"]),
    "o1_p_under":          (["Cx0 o1p__1 vss 9.9e-15"], []),
    "o1_n_under":          (["Cx0 o1n__1 vss 9.9e-15"], []),
    "out_p_larger":        (["Cx0 outp vdd 20.1e-15"],
                            ["FAIL outp and outn to ground differ by 20.1 fF, over 20.0 fF"]),
    "out_n_larger":        (["Cx0 outn vdd 20.1e-15"],
                            ["FAIL outp and outn to ground differ by 20.1 fF, over 20.0 fF"]),
    "out_p_under":         (["Cx0 outp vdd 19.9e-15"], []),
    "out_n_under":         (["Cx0 outn vdd 19.9e-15"], []),
    "z_ground_p_larger":   (["Cx0 zp vss 4.1e-15"],
                            ["FAIL zp and zn to ground differ by 4.1 fF, over 4.0 fF"]),
    "z_ground_n_larger":   (["Cx0 zn__1 vss 4.1e-15"],
                            ["FAIL zp and zn to ground differ by 4.1 fF, over 4.0 fF"]),
    "z_ground_p_under":    (["Cx0 zp vss 3.9e-15"], []),
    "z_ground_n_under":    (["Cx0 zn__1 vss 3.9e-15"], []),
    "z_output_p_larger":   (["Cx0 zp outp 4.1e-15"],
                            ["FAIL zp and zn to output differ by 4.1 fF, over 4.0 fF"]),
    "z_output_n_larger":   (["Cx0 zn outn__1 4.1e-15"],
                            ["FAIL zp and zn to output differ by 4.1 fF, over 4.0 fF"]),
    "z_output_p_under":    (["Cx0 zp outp 3.9e-15"], []),
    "z_output_n_under":    (["Cx0 zn outn__1 3.9e-15"], []),
}


@pytest.mark.parametrize("name", BALANCE_CASES)
def test_balance(tmp_path, capsys, name):
    lines, expected = BALANCE_CASES[name]
    status, failures, _ = run(capsys, edited(tmp_path, lines))
    assert failures == expected
    assert status == (1 if expected else 0)


@pytest.mark.xfail(strict=True, reason="listed miss: the budget gives zp and zn no allowance "
                                       "to each other, so their coupling is printed and not judged")
def test_coupling_between_zp_and_zn_is_judged(tmp_path, capsys):
    status, _, _ = run(capsys, edited(tmp_path, ["Cx0 zp zn 50e-15"]))
    assert status == 1


# ------------------------------------------------------------------------------
#  Bad inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("path, message", [
    (os.path.join(CASES, "missing.spice"), "missing.spice: no such netlist"),
    (os.path.join(CASES, "balance_plain.spice"), "no subcircuit ota_miller"),
    (os.path.join(CASES, "no_zn.spice"), "net zn is not in the netlist"),
    (os.path.join(CASES, "bare_zn.spice"), "net zn has no wiring capacitance in the netlist"),
])
def test_bad_netlists_fail(capsys, path, message):
    status, failures, _ = run(capsys, path)
    assert status == 1
    assert len(failures) == 1 and message in failures[0]


@pytest.mark.parametrize("line, message", [
    ("Lw0 o1p vss 1e-9", "unparsed line 'Lw0 o1p vss 1e-9'"),
    ("Cx0 o1p vss 2e-15 m=2", "unparsed line 'Cx0 o1p vss 2e-15 m=2'"),
    ("Cx0 o1p vss 2q", "capacitance '2q' is not a number"),
    ("Cx0 o1p vss 2f3", "capacitance '2f3' is not a number"),
    ("Cx0 o1p vss -2e-15", "capacitance '-2e-15' is negative or not finite"),
    ("Cx0 o1p vss nan", "capacitance 'nan' is negative or not finite"),
    ("Rx0 o1p o1p__1 12ohm", "resistance '12ohm' is not a number"),
])
def test_garbled_lines_fail(tmp_path, capsys, line, message):
    status, failures, _ = run(capsys, edited(tmp_path, [line]))
    assert status == 1
    assert len(failures) == 1 and message in failures[0]


def test_the_default_netlist_is_the_last_signoff_run(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert balance.main([]) == 1
    out = capsys.readouterr().out
    assert out.strip() == f"FAIL {values.NETLISTS}/ota_miller.spice: no such netlist"


# ------------------------------------------------------------------------------
#  Cross-check against a drawn wire
# ------------------------------------------------------------------------------

def test_drawn_wire_against_the_hand_value():
    """The capacitance that a 4 x 100 um met2 wire adds to d of mos_nfet, from
    the rc extraction, against area and perimeter capacitance from the tech
    file. A factor of 2, or one of the two terms left out, falls outside 15 %."""
    rows = [balance.Allowance("d", None, None, 20.0, None, None)]
    added = 0.0
    for name, sign in (("balance_wire", 1), ("balance_plain", -1)):
        netlist = values.read(os.path.join(CASES, f"{name}.spice"), name, parasitics="rc")
        added += sign * balance.figures(netlist, rows)["d"]["ground"]
    hand = balance_wire.hand_farads() / balance.FEMTO
    assert hand == pytest.approx(14.84, rel=0.01, abs=0)
    assert added == pytest.approx(hand, rel=0.15, abs=0)


# ------------------------------------------------------------------------------
#  The integrator stage, from its filter record
# ------------------------------------------------------------------------------

STAGE = os.path.join(CASES, "flf_stage1.spice")


def stage(path, record=balance.STAGE_RECORD):
    allowances, pairs = balance.stage_budget(record)
    found = balance.figures(values.read(path, "flf_stage1", parasitics="rc"), allowances)
    return balance.report("flf_stage1", path, found, allowances, pairs)


def test_stage_budget_from_the_record():
    # the record states shares of C = 8.109 pF and of the 1 pF load
    allowances, pairs = balance.stage_budget()
    by_net = {a.net: a for a in allowances}
    assert by_net["iip"].ground == pytest.approx(0.02 * 8109, rel=1e-6, abs=0)
    assert by_net["iip"].to_output == pytest.approx(0.03 * 8109, rel=1e-6, abs=0)
    assert by_net["iin"].output == "x1n" and by_net["x1p"].output == "iip"
    assert by_net["x1n"].ground == pytest.approx(500.0, rel=1e-9, abs=0)
    assert by_net["x1p"].to_output is None


def test_stage_passes():
    _, failures = stage(STAGE)
    assert failures == []


@pytest.mark.parametrize("line, message", [
    ("C9 iip x1p 4.34e-14", "iip to output 243.4 fF is over its allowance of 243.3 fF"),
    ("C9 x1n vdd 2.31e-13", "x1n to ground 501.0 fF is over its allowance of 500.0 fF"),
    ("C9 iip vss 1.84e-14", "iip and iin to ground differ by 16.4 fF, over 16.2 fF"),
    ("C9 iin vss 1.44e-14", "iip and iin to ground differ by 16.4 fF, over 16.2 fF"),
])
def test_stage_just_past(tmp_path, line, message):
    path = tmp_path / "flf_stage1.spice"
    text = open(STAGE).read().replace(".ends", f"{line}\n.ends")
    path.write_text(text)
    _, failures = stage(str(path))
    assert any(message in failure for failure in failures), failures


def test_stage_record_without_budget_fails(tmp_path):
    record = tmp_path / "flf_stage1.toml"
    record.write_text("[stage]\nc_f = 8e-12\n")
    with pytest.raises(balance.BalanceError, match="no \\[parasitics\\]"):
        balance.stage_budget(str(record))
