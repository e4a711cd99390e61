# ==============================================================================
#  test_benches.py    Figures of the op and startup_ota decks
# ==============================================================================

import os

import pytest

from decks import CASES, READ, figures, ring, run_bench, uniform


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


def test_startup_fast_ringing(tmp_path):
    figures, _ = run(tmp_path, "startup_ota", "startup_ringing_fast.spice")
    assert figures["vcm_err_mv"] == pytest.approx(60.0, abs=0.2)


# rings just past and just inside each row, with the tail held at 0.25 V
# or the common mode at vcm
@pytest.mark.parametrize("ring_hz", [33e6, 100e6, 250e6, 1e9])
@pytest.mark.parametrize("quarter", [0, 1])
@pytest.mark.parametrize("ring_v", [0.0507, 0.0499])
def test_startup_ringing_common_mode(tmp_path, ring_hz, quarter, ring_v):
    figures, result = run(tmp_path, "startup_ota", "startup_ring.spice",
                          ring(ring_hz, quarter, ring_v=ring_v))
    assert READ * ring_v * 1000 <= figures["vcm_err_mv"] <= ring_v * 1000, result.stdout
    assert (figures["vcm_err_mv"] > 50) == (ring_v > 0.05)
    assert figures["tail_vds_v"] == pytest.approx(0.25, abs=1e-9)


@pytest.mark.parametrize("ring_hz", [33e6, 100e6, 250e6, 1e9])
@pytest.mark.parametrize("quarter", [0, 1])
@pytest.mark.parametrize("tail_ring_v", [0.1013, 0.0999])
def test_startup_ringing_tail(tmp_path, ring_hz, quarter, tail_ring_v):
    figures, result = run(tmp_path, "startup_ota", "startup_ring.spice",
                          ring(ring_hz, quarter, tail_ring_v=tail_ring_v))
    assert 0.25 - tail_ring_v <= figures["tail_vds_v"] <= 0.25 - READ * tail_ring_v, result.stdout
    assert (figures["tail_vds_v"] < 0.15) == (tail_ring_v > 0.1)
    assert figures["vcm_err_mv"] == pytest.approx(0.0, abs=1e-6)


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


# With a uniform step, the 50 ps allowed in the last nanosecond binds.
def test_startup_step_just_past_prints_nothing(tmp_path):
    figures, result = run(tmp_path, "startup_ota", "startup_just_past.spice", edit=uniform("51p"))
    assert "sampled too sparsely" in result.stdout
    assert "vcm_err_mv" not in figures and "tail_vds_v" not in figures


def test_startup_step_just_inside_prints(tmp_path):
    figures, result = run(tmp_path, "startup_ota", "startup_just_past.spice", edit=uniform("49p"))
    assert figures["vcm_err_mv"] == pytest.approx(50.1, abs=1e-6), result.stdout


def test_startup_without_grid_prints_nothing(tmp_path):
    figures, result = run(tmp_path, "startup_ota", "startup_just_past.spice",
                          edit=lambda body: body.replace("alter @vgrid[pwl] = grid_pwl", ""))
    assert "sampled too sparsely" in result.stdout
    assert "vcm_err_mv" not in figures and "tail_vds_v" not in figures


def test_startup_ring_cut_short_prints_nothing(tmp_path):
    figures, result = run(tmp_path, "startup_ota", "startup_ring.spice",
                          ring(1e9, 0, ring_v=0.0507),
                          edit=lambda body: body.replace("tran 2n 20u", "tran 2n 10u"))
    assert "stopped before 20 us" in result.stdout
    assert "vcm_err_mv" not in figures and "tail_vds_v" not in figures
