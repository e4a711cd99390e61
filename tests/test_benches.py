# ==============================================================================
#  test_benches.py    Figures of the op and startup_ota decks
# ==============================================================================

import os

import pytest

from decks import CASES, figures, run_bench


def run(tmp_path, bench, case, params="", edit=None):
    """The bench deck on a fixture ota_miller of ideal sources, with the
    parameters that signoff would give it, and the figures it printed."""
    header = f".param vdd=1.8 vcm_v=1.2 ibias_a=10u\n.include {os.path.join(CASES, case)}\n"
    result = run_bench(tmp_path, bench, header, params, edit)
    return figures(result.stdout), result


# ------------------------------------------------------------------------------
#  op
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("vicm_mv", [0, -160, 90])
def test_op_figures_by_hand(tmp_path, vicm_mv):
    params = f".param vicm_mv={vicm_mv}" if vicm_mv else ""
    figures, result = run(tmp_path, "op", "op_fixed.spice", params)
    # 1.8 V across 1.8 kohm, and the 10 uA reference from the same rail
    assert figures["idd_ma"] == pytest.approx(1.01, abs=1e-6), result.stdout
    assert figures["vos_mv"] == pytest.approx(4.0, abs=1e-6)
    assert figures["vcm_out_v"] == pytest.approx(1.2015, abs=1e-9)
    # inp = outn + shift and inn = outp + shift, so 2 inp - inn = 1.1955 V + shift
    assert figures["tail_vds_v"] == pytest.approx(1.1955 + vicm_mv / 1000, abs=1e-9)


def test_op_without_tail_prints_nothing(tmp_path):
    figures, result = run(tmp_path, "op", "op_no_tail.spice")
    assert "tail_vds_v" not in figures
    assert "error" in (result.stdout + result.stderr).lower()


# ------------------------------------------------------------------------------
#  startup_ota
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, vcm_err_mv, tail_vds_v", [
    ("startup_high_first.spice", 30.0, 0.2),
    ("startup_low_first.spice", 30.0, 0.2),
    ("startup_stuck_low.spice", 1170.0, 0.0),
    ("startup_ringing.spice", 60.0, 0.3),
    ("startup_just_past.spice", 50.1, 0.1499)])
def test_startup_figures_by_hand(tmp_path, case, vcm_err_mv, tail_vds_v):
    figures, result = run(tmp_path, "startup_ota", case)
    assert figures["vcm_err_mv"] == pytest.approx(vcm_err_mv, abs=0.2), result.stdout
    assert figures["tail_vds_v"] == pytest.approx(tail_vds_v, abs=1e-6)


@pytest.mark.xfail(strict=True, reason="listed miss: the deck's 10 ns maximum step samples a "
                   "5 MHz ring too coarsely and reads its 60 mV peak as 59.3 mV")
def test_startup_fast_ringing(tmp_path):
    figures, _ = run(tmp_path, "startup_ota", "startup_ringing_fast.spice")
    assert figures["vcm_err_mv"] == pytest.approx(60.0, abs=0.2)


def test_startup_just_past_both_rows(tmp_path):
    figures, _ = run(tmp_path, "startup_ota", "startup_just_past.spice")
    assert figures["vcm_err_mv"] > 50
    assert figures["tail_vds_v"] < 0.15


def test_startup_cut_short_prints_nothing(tmp_path):
    figures, result = run(tmp_path, "startup_ota", "startup_high_first.spice",
                          edit=lambda body: body.replace("tran 2n 20u", "tran 2n 10u"))
    assert "stopped before 20 us" in result.stdout
    assert "vcm_err_mv" not in figures and "tail_vds_v" not in figures


def test_startup_without_tail_prints_nothing(tmp_path):
    figures, result = run(tmp_path, "startup_ota", "op_no_tail.spice")
    assert "vcm_err_mv" not in figures and "tail_vds_v" not in figures
