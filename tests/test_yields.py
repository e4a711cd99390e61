# ==============================================================================
#  test_yields.py    Yields of the binding rows over mismatch samples
# ==============================================================================

import os

import pytest

from glelayout.measure import yields

CONFIG = os.path.join("tests", "cases", "yields", "config.toml")


def run_folder(tmp_path, op=(), hd3=(), where="tt"):
    """A signoff run folder with one sample folder a run: each op run a dict
    of figures in run.log, each hd3 run one hd3_dbc in post.log."""
    for number, printed in enumerate(op, 1):
        folder = tmp_path / "spec" / "op" / f"{where}_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("".join(f"{k} = {v}\n" for k, v in printed.items()))
    for number, value in enumerate(hd3, 1):
        folder = tmp_path / "spec" / "hd3" / f"{where}_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("Note: transient done\n")
        (folder / "post.log").write_text(f"hd3_dbc = {value}\nvout_vpp = 1.0\n")
    return str(tmp_path)


def op(idd, tail):
    return {"idd_ma": idd, "tail_vds_v": tail, "vos_mv": 9.0}


def test_binding_rows_of_the_configuration():
    found = yields.rows(CONFIG)
    assert found == {"supply": ("op", "idd_ma", None, 1.5, None),
                     "headroom": ("op", "tail_vds_v", 0.15, None, None),
                     "area": ("flf_stage1", "area_um2", None, 20000, None),
                     "distortion": ("hd3", "hd3_dbc", None, -66, None),
                     "offset_spread": ("op", "vos_mv", None, 5, "3sigma")}


def test_yields_by_hand(tmp_path):
    # one supply current just past 1.5 mA, one tail just under 0.15 V
    run = run_folder(tmp_path, op=[op(0.8, 0.2), op(1.5001, 0.3), op(0.9, 0.1499), op(1.5, 0.15)],
                     hd3=[-80.0, -66.0, -65.99, -90.0])
    result = yields.tally(yields.rows(CONFIG), run, 4)
    assert result["supply"] == (3, 4, 1.5001)
    assert result["headroom"] == (3, 4, 0.1499)
    assert result["distortion"] == (3, 4, -65.99)
    assert "area" not in result


@pytest.mark.parametrize("order", [(0.2, 0.3), (0.3, 0.2)])
def test_worst_in_both_orders(tmp_path, order):
    run = run_folder(tmp_path, op=[op(1.0, order[0]), op(1.2, order[1])])
    result = yields.tally(yields.rows(CONFIG), run, 2)
    assert result["headroom"][2] == 0.2
    run = run_folder(tmp_path / "again", op=[op(order[0], 0.2), op(order[1], 0.2)])
    assert yields.tally(yields.rows(CONFIG), run, 2)["supply"][2] == 0.3


def test_samples_named_with_a_temperature(tmp_path):
    # signoff names a sample folder tt_temp_27.0_sample_N where --at sets one
    run = run_folder(tmp_path, op=[op(0.8, 0.2), op(0.9, 0.3)], where="tt_temp_27.0")
    assert yields.tally(yields.rows(CONFIG), run, 2)["supply"] == (2, 2, 0.9)


def test_missing_figure_fails(tmp_path):
    run = run_folder(tmp_path, op=[op(1.0, 0.2), {"idd_ma": 1.0}])
    with pytest.raises(yields.YieldError, match="op sample 2 printed no value of tail_vds_v"):
        yields.tally(yields.rows(CONFIG), run, 2)


def test_garbled_figure_fails(tmp_path):
    run = run_folder(tmp_path, op=[op(1.0, 0.2), {"idd_ma": 1.0, "tail_vds_v": "0.2x"}])
    with pytest.raises(yields.YieldError, match="printed no value of tail_vds_v"):
        yields.tally(yields.rows(CONFIG), run, 2)


def test_short_run_fails(tmp_path):
    run = run_folder(tmp_path, op=[op(1.0, 0.2)] * 3)
    with pytest.raises(yields.YieldError, match="ran 3 samples, not 500"):
        yields.tally(yields.rows(CONFIG), run, 500)


def test_empty_run_fails(tmp_path):
    with pytest.raises(yields.YieldError, match="no row has samples"):
        yields.tally(yields.rows(CONFIG), str(tmp_path), 500)


def test_missing_configuration_fails(tmp_path, capsys):
    assert yields.main([str(tmp_path), "--config", str(tmp_path / "none.toml")]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_report(tmp_path, capsys):
    run = run_folder(tmp_path, op=[op(0.8, 0.2), op(1.6, 0.3)], hd3=[-80.0, -70.0])
    assert yields.main([run, "--config", CONFIG, "--samples", "2"]) == 0
    out = capsys.readouterr().out
    assert "supply                 op.idd_ma" in out and "50.0%" in out


# ------------------------------------------------------------------------------
#  Rows judged on a statistic of the samples
# ------------------------------------------------------------------------------

def offsets(tmp_path, values):
    return run_folder(tmp_path, op=[dict(op(1.0, 0.2), vos_mv=v) for v in values])


@pytest.mark.parametrize("half, met", [(1.178, 1), (1.179, 0)])
def test_three_sigma_either_side_of_the_limit(tmp_path, half, met):
    # two samples at -half and +half have a sample sigma of half times
    # sqrt 2, so 3 sigma is 4.998 or 5.003 mV
    run = offsets(tmp_path, [-half, half])
    result = yields.tally(yields.rows(CONFIG), run, 2)["offset_spread"]
    assert result[:2] == (met, 2)
    assert result[2] == pytest.approx(3 * half * 2 ** 0.5)


@pytest.mark.parametrize("values", [[1.0, 2.0, 4.0], [4.0, 2.0, 1.0]])
def test_three_sigma_in_both_orders(tmp_path, values):
    run = offsets(tmp_path, values)
    mean, sigma = 7 / 3, (7 / 3) ** 0.5
    value = yields.tally(yields.rows(CONFIG), run, 3)["offset_spread"][2]
    assert value == pytest.approx(mean + 3 * sigma)


def test_three_sigma_against_a_minimum():
    assert yields.statistic_of([1.0, 2.0, 4.0], "3sigma", 0.0, None) == \
        pytest.approx(7 / 3 - 3 * (7 / 3) ** 0.5)


def test_three_sigma_as_signoff_judged_it():
    # vos_mv of 30 samples and the figure that signoff printed for them
    path = os.path.join("tests", "fixtures", "offset_samples.txt")
    with open(path) as handle:
        values = [float(line.split()[1]) for line in handle if not line.startswith("#")]
    assert len(values) == 30
    assert yields.statistic_of(values, "3sigma", None, 5) == pytest.approx(8.099113, abs=1e-6)
    assert yields.statistic_of(values, "3sigma", -5, None) == pytest.approx(-8.2229, abs=1e-4)


def test_one_sample_has_no_sigma():
    with pytest.raises(yields.YieldError, match="needs at least two samples"):
        yields.statistic_of([1.0], "3sigma", None, 5)


def test_unknown_statistic_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "x"\nfigure = "op.vos_mv"\nmax = 5\nstatistic = "median"\n')
    with pytest.raises(yields.YieldError, match="unknown statistic 'median'"):
        yields.rows(str(config))


def test_report_of_a_statistic(tmp_path, capsys):
    run = offsets(tmp_path, [-2.0, 2.0])
    assert yields.main([run, "--config", CONFIG, "--samples", "2"]) == 0
    line = [text for text in capsys.readouterr().out.splitlines() if text.startswith("offset_spread")]
    assert "3sigma" in line[0] and "unmet" in line[0]
