# ==============================================================================
#  test_flf.py    Loop filter, scaling and first-stage record
# ==============================================================================

import cmath
import math
import os
import tomllib

import numpy as np
import pytest

from glelayout.design import flf

FIXTURE = os.path.join(os.path.dirname(__file__), "fixtures", "thesis_flf.toml")


@pytest.fixture(scope="module")
def thesis():
    with open(FIXTURE, "rb") as handle:
        return tomllib.load(handle)


@pytest.fixture(scope="module")
def filt():
    return flf.loop_filter()


@pytest.fixture(scope="module")
def coefficients(filt):
    return flf.flf_coefficients(filt)


@pytest.fixture(scope="module")
def record():
    return flf.stage1()


def roots(pairs):
    return np.array([complex(re, im) for re, im in pairs])


# ------------------------------------------------------------------------------
#  Transfer function against equation (5.9)
# ------------------------------------------------------------------------------

def test_system_parameters_match_fixture(thesis):
    system = thesis["system"]
    assert (flf.ORDER, flf.RIPPLE_DB, flf.STOPBAND_DB, flf.SHIFT, flf.BAND_HZ) == (
        system["order"], system["ripple_db"], system["stopband_db"], system["shift"],
        system["band_hz"])
    assert flf.BAND_HZ == system["sample_hz"] / (2 * 32)


@pytest.mark.parametrize("part", ["num", "den"])
def test_equation_5_9(thesis, filt, part):
    want = thesis["equation_5_9"][part]
    got = getattr(filt, part)
    assert len(got) == len(want)
    for index, value in enumerate(want):
        assert got[index] == pytest.approx(value, rel=0.005, abs=0), (part, index)


@pytest.mark.parametrize("part", ["zeros", "poles"])
def test_listed_roots(thesis, filt, part):
    want = roots(thesis["roots"][part])
    got = getattr(filt, part)
    assert len(got) == len(want)
    for mine, theirs in zip(got, want):
        assert mine.real == pytest.approx(theirs.real, rel=0.005, abs=0)
        assert mine.imag == pytest.approx(theirs.imag, rel=0.005, abs=1.0)


def test_unit_dc_gain(filt):
    assert filt.num[-1] / filt.den[-1] == pytest.approx(1.0, rel=1e-12, abs=0)


def test_thesis_roots_agree_with_its_equation(thesis):
    # second source in the thesis: the listed roots against equation (5.9)
    equation = thesis["equation_5_9"]
    for part, listed in (("num", "zeros"), ("den", "poles")):
        found = sorted(np.roots(equation[part]), key=lambda r: (round(r.real), -r.imag))
        want = sorted(roots(thesis["roots"][listed]), key=lambda r: (round(r.real), -r.imag))
        for mine, theirs in zip(found, want):
            assert abs(mine - theirs) / abs(theirs) < 0.002, (part, mine, theirs)


# ------------------------------------------------------------------------------
#  FLF form
# ------------------------------------------------------------------------------

def test_flf_by_hand(coefficients):
    # from equation (5.9): 3k = 2.313e6; (3 + F2) k^2 = 1.012e13;
    # (1 + F2 + F3) k^3 = 1.032e19; B1 k = 3.065e4; (2 B1 + B2) k^2 = 4.904e11;
    # (B1 + B2 + B3) k^3 = 1.032e19
    k = 2.313e6 / 3                                   # 7.71e5
    f2 = 1.012e13 / k**2 - 3                          # 14.024
    f3 = 1.032e19 / k**3 - 1 - f2                     # 7.493
    b1 = 3.065e4 / k                                  # 0.039754
    b2 = 4.904e11 / k**2 - 2 * b1                     # 0.74547
    b3 = 1.032e19 / k**3 - b1 - b2                    # 21.732
    got = coefficients
    for mine, hand in zip(got, (k, f2, f3, b1, b2, b3)):
        assert mine == pytest.approx(hand, rel=0.005, abs=0)


def test_flf_against_plan(coefficients):
    assert coefficients.k == pytest.approx(7.709e5, rel=0.0005, abs=0)
    assert coefficients.f2 == pytest.approx(14.03, rel=0.0005, abs=0)
    assert coefficients.f3 == pytest.approx(7.505, rel=0.0005, abs=0)


def test_rebuild_unscaled(filt, coefficients):
    num, den = flf.rebuild(*flf.state_space(coefficients))
    np.testing.assert_allclose(num, filt.num, rtol=1e-9)
    np.testing.assert_allclose(den, filt.den, rtol=1e-9)


def test_rebuild_scaled(filt, coefficients):
    num, den = flf.rebuild(*flf.state_space(coefficients, flf.THESIS_GAINS, flf.OUTPUT_GAIN))
    np.testing.assert_allclose(num, 200 * filt.num, rtol=1e-9)
    np.testing.assert_allclose(den, filt.den, rtol=1e-9)


def test_rebuild_equal_peak(filt, coefficients):
    gains = flf.equal_peak_gains(coefficients)
    num, den = flf.rebuild(*flf.state_space(coefficients, gains, 3.0))
    np.testing.assert_allclose(num, 3.0 * filt.num, rtol=1e-9)
    np.testing.assert_allclose(den, filt.den, rtol=1e-9)


def test_state_space_by_hand(coefficients):
    k = coefficients.k
    a, b, c, d = flf.state_space(coefficients, (20.0, 20.0, 4.0), 200.0)
    f2 = coefficients.f2 / 20                          # 0.70159
    f3 = coefficients.f3 / 80                          # 0.093812
    np.testing.assert_allclose(a, [[-k, -f2 * k, -f3 * k], [20 * k, -k, 0], [0, 4 * k, -k]])
    np.testing.assert_allclose(b, [[20 * k], [0], [0]])
    np.testing.assert_allclose(c, [[200 * coefficients.b1 / 20, 200 * coefficients.b2 / 400,
                                    200 * coefficients.b3 / 1600]])
    assert d[0, 0] == 0


def test_only_third_order_has_flf_form():
    with pytest.raises(ValueError, match="filter order 4 has no FLF form here; the form is of order 3"):
        flf.flf_coefficients(flf.loop_filter(order=4))


# ------------------------------------------------------------------------------
#  Scaling
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["f2", "f3", "b1", "b2", "b3"])
def test_thesis_scaled_coefficients(thesis, coefficients, name):
    fixture = thesis["coefficients"]
    gains = (fixture["k1"], fixture["k2"], fixture["k3"])
    got = flf.scaled(coefficients, gains, fixture["output_gain"])
    assert getattr(got, name) == pytest.approx(fixture[f"{name}_scaled"], rel=0.005, abs=0)


def test_thesis_coefficients_rebuild_equation_5_9(thesis):
    # second source in the thesis: its scaled list undone with K and 200 must
    # give the numerator and denominator of equation (5.9)
    co = thesis["coefficients"]
    k = co["k"]
    f2 = co["f2_scaled"] * co["k2"]
    f3 = co["f3_scaled"] * co["k2"] * co["k3"]
    b1 = co["b1_scaled"] * co["k1"] / 200
    b2 = co["b2_scaled"] * co["k1"] * co["k2"] / 200
    b3 = co["b3_scaled"] * co["k1"] * co["k2"] * co["k3"] / 200
    num = [b1 * k, (2 * b1 + b2) * k**2, (b1 + b2 + b3) * k**3]
    den = [1.0, 3 * k, (3 + f2) * k**2, (1 + f2 + f3) * k**3]
    np.testing.assert_allclose(num, thesis["equation_5_9"]["num"], rtol=0.005)
    np.testing.assert_allclose(den, thesis["equation_5_9"]["den"], rtol=0.005)


def closed_form(coefficients, node, hz):
    # unscaled node responses, with a = k/(s + k):
    # e0 = (s + k)^3 / D, e1 = k (s + k)^2 / D, e2 = k^2 (s + k) / D, e3 = k^3 / D
    k, f2, f3 = coefficients.k, coefficients.f2, coefficients.f3
    s = 2j * math.pi * hz
    d = (s + k) ** 3 + f2 * k**2 * (s + k) + f3 * k**3
    top = {"drive": (s + k) ** 3, "x1": k * (s + k) ** 2, "x2": k**2 * (s + k), "x3": k**3}
    return abs(top[node] / d)


@pytest.mark.parametrize("node", ["drive", "x1", "x2", "x3"])
def test_peaks_by_closed_form(coefficients, node):
    peak = flf.state_peaks(coefficients)[node]
    assert closed_form(coefficients, node, peak.hz) == pytest.approx(peak.value, rel=1e-9, abs=0)
    dense = max(closed_form(coefficients, node, f) for f in np.linspace(0, 500e3, 20001))
    assert peak.value == pytest.approx(dense, rel=1e-5, abs=0)
    assert 400e3 < peak.hz < 500e3


def test_equal_peak_gains_by_hand(coefficients):
    # peaks per volt read off the closed forms at 489.1, 471.9, 455.4, 435.8 kHz
    v0 = closed_form(coefficients, "drive", 489.087e3)          # 2.7176
    v1 = closed_form(coefficients, "x1", 471.863e3)             # 0.67267
    v2 = closed_form(coefficients, "x2", 455.434e3)             # 0.17206
    v3 = closed_form(coefficients, "x3", 435.807e3)             # 0.045623
    gains = flf.equal_peak_gains(coefficients)
    assert gains == pytest.approx((v0 / v1, v1 / v2, v2 / v3), rel=1e-5, abs=0)
    assert gains == pytest.approx((4.04, 3.91, 3.77), abs=0.01)


def test_equal_peak_set_equalises_states(coefficients):
    gains = flf.equal_peak_gains(coefficients)
    peaks = flf.state_peaks(coefficients, gains=gains)
    assert peaks["x1"].value == pytest.approx(peaks["drive"].value / gains[0], rel=1e-6, abs=0)
    for node in ("x2", "x3"):
        assert peaks[node].value == pytest.approx(peaks["x1"].value, rel=1e-6, abs=0)


def test_equal_peak_band_to_half_sample_rate(coefficients):
    wide = flf.equal_peak_gains(coefficients, 0.0, 16e6)
    assert wide == pytest.approx(flf.equal_peak_gains(coefficients), rel=1e-6, abs=0)


def test_thesis_set_state_peaks(coefficients):
    # per volt of input: x1 = 20 V1, x2 = 400 V2, x3 = 1600 V3
    peaks = flf.state_peaks(coefficients, gains=flf.THESIS_GAINS)
    assert peaks["x1"].value == pytest.approx(20 * 0.672665, rel=1e-4, abs=0)
    assert peaks["x2"].value == pytest.approx(400 * 0.172055, rel=1e-4, abs=0)
    assert peaks["x3"].value == pytest.approx(1600 * 0.0456227, rel=1e-4, abs=0)


def test_coefficient_sets(coefficients):
    assert flf.coefficient_set("thesis", coefficients) == (20.0, 20.0, 4.0)
    assert flf.coefficient_set("equal_peak", coefficients) == flf.equal_peak_gains(coefficients)


# ------------------------------------------------------------------------------
#  Peak search and extremes
# ------------------------------------------------------------------------------

def test_peak_at_band_end():
    peak = flf.band_peak(lambda f: f / 1e3, 0.0, 1e3)
    assert peak == (pytest.approx(1.0, rel=1e-9, abs=0), pytest.approx(1e3, rel=1e-9, abs=0))


def test_peak_at_band_start():
    peak = flf.band_peak(lambda f: 1.0 - f / 1e3, 0.0, 1e3)
    assert peak == (pytest.approx(1.0, rel=1e-9, abs=0), pytest.approx(0.0, rel=1e-9, abs=0))


def test_peak_inside_band():
    peak = flf.band_peak(lambda f: 1.0 / (1.0 + ((f - 123.4) / 10) ** 2), 0.0, 1e3, points=11)
    assert peak.value == pytest.approx(1.0, rel=1e-6, abs=0)
    assert peak.hz == pytest.approx(123.4, abs=0.01)


def test_peak_of_two_bumps_in_both_orders():
    low = lambda f: 1.0 / (1.0 + ((f - 200) / 20) ** 2)
    high = lambda f: 1.0 / (1.0 + ((f - 800) / 20) ** 2)
    first = flf.band_peak(lambda f: 2 * low(f) + high(f), 0.0, 1e3)
    second = flf.band_peak(lambda f: low(f) + 2 * high(f), 0.0, 1e3)
    assert first.hz == pytest.approx(200, abs=0.1)
    assert second.hz == pytest.approx(800, abs=0.1)


@pytest.mark.parametrize("low, high, points, message", [
    (-1.0, 1e3, 101, r"band start -1 Hz is below 0 Hz"),
    (1e3, 1e3, 101, r"band end 1000 Hz is not above the band start of 1000 Hz"),
    (0.0, 1e3, 2, r"grid of 2 points is below the limit of 3"),
    (0.0, float("nan"), 101, r"band end nan Hz is not a finite number"),
])
def test_peak_bad_band(low, high, points, message):
    with pytest.raises(ValueError, match=message):
        flf.band_peak(lambda f: f, low, high, points)


def test_peak_of_garbled_response():
    with pytest.raises(ValueError, match="not a finite number at every grid point"):
        flf.band_peak(lambda f: np.where(f > 500, np.nan, f), 0.0, 1e3)
    with pytest.raises(ValueError, match="not a finite number at every grid point"):
        flf.band_peak(lambda f: np.ones(3), 0.0, 1e3)


def test_extremes_in_both_orders():
    assert flf.extremes({"a": 1.0, "b": 2.0}) == ("a", "b")
    assert flf.extremes({"a": 2.0, "b": 1.0}) == ("b", "a")


def test_extremes_refuse_empty_and_garbled():
    with pytest.raises(ValueError, match="no values to compare"):
        flf.extremes({})
    with pytest.raises(ValueError, match="value of b nan is not a finite number"):
        flf.extremes({"a": 1.0, "b": float("nan")})


# ------------------------------------------------------------------------------
#  First stage against hand calculation
# ------------------------------------------------------------------------------

def test_resistor_unit_by_hand(record):
    # 0.69 x 7.375 um: body 325 * 7.622 / 0.689 with tc about 30 C, head 345.8312 / 0.8448
    body = 325.0 * (7.375 + 0.247) / 0.689 * (1 - 3 * 0.514e-3 + 9 * 0.122e-5)
    head = 345.8312 / 0.8448
    assert record["resistor_unit"]["length_um"] == 7.375
    assert record["resistor_unit"]["ohm"] == pytest.approx(body + head, rel=1e-9, abs=0)
    assert body + head == pytest.approx(3999.1, abs=0.1)


def test_r_and_c_by_hand(record):
    # R = 1/(k C) = 1/(7.7086e5 * 8.1e-12) = 160.15 kohm, drawn as 40 units of 3999.1
    assert record["stage"]["r_ideal_ohm"] == pytest.approx(1 / (7.7086e5 * 8.1e-12), rel=1e-4, abs=0)
    assert record["stage"]["r_ohm"] == pytest.approx(40 * 3999.14, rel=1e-5, abs=0)
    # C = 50 units of 2 fF/um2 over (8.855 + 0.15) um a side = 8.109 pF
    assert record["stage"]["c_f"] == pytest.approx(50 * 2e-15 * 9.005**2, rel=1e-9, abs=0)
    assert record["stage"]["time_constant_s"] == pytest.approx(1 / 7.7086e5, rel=0.001, abs=0)


def test_unit_counts_by_hand(record):
    # R/K1 = 40/20 = 2 units; R/F2' = 40/0.70159 = 57.01 units; the tee carries
    # 40/(10 * 0.093812) = 42.64 units in all, 18 over 2 gives Rth = 1.8, Rs = 41
    units = {name: value["units"] for name, value in record["resistors"].items()}
    assert units == {"feedback": 40, "input": 2, "x2": 57, "tee_top": 18,
                     "tee_bottom": 2, "tee_series": 41}
    assert record["tee"]["thevenin_ohm"] == pytest.approx(1.8 * 3999.14, rel=1e-5, abs=0)
    assert record["drawn"]["f3"] == pytest.approx(40 / (10 * 42.8), rel=1e-6, abs=0)
    assert record["drawn"]["f2"] == pytest.approx(40 / 57, rel=1e-6, abs=0)
    assert record["drawn"]["k1"] == 20.0


def test_tee_takes_the_smallest_divider_within_tolerance():
    # 42.638 units: 9 over 1 rounds Rs to 42 (-0.61 %), 18 over 2 to 41 (-0.38 %)
    first = flf.tee(42.638, 1.0, 8e-12)
    assert (first.top, first.bottom, first.series) == (18, 2, 41)
    # 41.0 units: 9 over 1 gives 0.9 + 40 = 40.9 (+0.24 %), taken at once
    second = flf.tee(41.0, 1.0, 8e-12)
    assert (second.top, second.bottom, second.series) == (9, 1, 40)


def test_feedback_factor_by_hand(record):
    # omega R C = 2 pi 500e3 * 1.29716e-6 = 4.0752; conductances in 1/R:
    # 1 + 20 + 0.70175 + 10 * 0.093458 = 22.636
    wrc = 2 * math.pi * 500e3 * 1.29716e-6
    beta = abs(complex(1, wrc)) / abs(complex(22.636, wrc))   # 0.1824
    assert record["feedback"]["beta_500khz"] == pytest.approx(beta, rel=1e-4, abs=0)
    assert record["feedback"]["beta_500khz"] == pytest.approx(0.18, abs=0.01)


def test_noise_against_closed_form(record):
    # (1 + K1 + F2' + 10 F3') kT/C per side with the thesis's coefficients,
    # 0.85 of it in band, both sides
    kt = 1.380649e-23 * 300.15
    side = (1 + 20 + 0.70122 + 10 * 0.093662) * kt / 8.109e-12
    assert record["noise"]["side_total_v2"] == pytest.approx(side, rel=0.002, abs=0)
    in_band = 2 / math.pi * math.atan(2 * math.pi * 500e3 * 1.29716e-6)   # 0.8468
    assert record["noise"]["in_band_fraction"] == pytest.approx(in_band, rel=1e-4, abs=0)
    assert in_band == pytest.approx(0.85, abs=0.005)
    vn = math.sqrt(2 * 0.8468 * side)                                      # 140 uV
    assert record["noise"]["vn_uv"] == pytest.approx(vn * 1e6, rel=0.002, abs=0)
    assert record["noise"]["vn_uv"] == pytest.approx(140, abs=1)


def test_dynamic_range_by_hand(record):
    # 600 mV peak is 424.3 mV rms, against 139.97 uV: 69.63 dB
    assert record["noise"]["dr_db"] == pytest.approx(20 * math.log10(0.6 / math.sqrt(2) / 139.97e-6), abs=0.01)
    # 80 dB wants 10^(10.37/10) = 10.9 times the capacitance
    assert record["noise"]["c_for_80db_f"] == pytest.approx(8.109e-12 * 10 ** ((80 - 69.632) / 10), rel=1e-3, abs=0)


def test_area_by_hand(record):
    # MIM: 100 units in 10 x 10, a dummy ring makes 12 x 12 at 9.695 x 10.335 um
    mim = 12 * 12 * 9.695 * 10.335                      # 14428.5
    # resistors: 2 x 160 units in 6 rows of 54, plus 2 dummies a row, at 1.17 x 11.535 um
    res = 6 * 56 * 1.17 * 11.535                        # 4534.6
    area = (6000 + mim + res) * 1.2                     # 29955.8
    assert record["area"]["mim_array_um2"] == pytest.approx(mim, rel=1e-6, abs=0)
    assert record["area"]["resistor_array_um2"] == pytest.approx(res, rel=1e-6, abs=0)
    assert record["area"]["area_um2"] == pytest.approx(area, rel=1e-6, abs=0)
    assert record["area"]["area_stacked_um2"] == pytest.approx((6000 + mim) * 1.2, rel=1e-6, abs=0)


def test_time_constant_spread_by_hand(record):
    # ss and 125 C: R up by 370/325 and by the tempco over 95 C, C by 2.23/2.0
    # over (8.855 + 0.245)^2 against (8.855 + 0.15)^2; close to 1.345
    corners = record["corners"]
    assert (corners["least"], corners["greatest"]) == ("ff -40 C", "ss 125 C")
    assert corners["greatest_rc_times_k"] == pytest.approx(1.345, abs=0.01)
    assert corners["least_rc_times_k"] == pytest.approx(0.737, abs=0.01)


def test_thesis_components_by_formula(thesis, coefficients):
    # Chapter V section B.5: C = 50 pF gives R = 25.94 k, R/K1 = 1.297 k,
    # R/F2' = 36.992 k and a tee series resistor R/(10 F3') = 27.695 k
    parts = thesis["components"]
    co = flf.scaled(coefficients, flf.THESIS_GAINS, flf.OUTPUT_GAIN)
    r = 1 / (coefficients.k * parts["c"])
    assert r == pytest.approx(parts["r"], rel=0.005, abs=0)
    assert r / co.k1 == pytest.approx(parts["r1"], rel=0.005, abs=0)
    assert r / co.f2 == pytest.approx(parts["rf2"], rel=0.005, abs=0)
    assert r / (10 * co.f3) == pytest.approx(parts["rf3"], rel=0.005, abs=0)
    assert parts["r8"] / (parts["r8"] + parts["r9"]) == pytest.approx(0.1, rel=1e-9, abs=0)


# ------------------------------------------------------------------------------
#  Record file
# ------------------------------------------------------------------------------

def test_record_written_and_stable(tmp_path):
    assert flf.main(["--out", str(tmp_path / "a")]) == 0
    assert flf.main(["--out", str(tmp_path / "b")]) == 0
    first = (tmp_path / "a" / "flf" / "flf_stage1.toml").read_bytes()
    second = (tmp_path / "b" / "flf" / "flf_stage1.toml").read_bytes()
    assert first == second
    assert first.startswith(b"# written by python -m glelayout.design.flf; do not edit\n")
    parsed = tomllib.loads(first.decode())
    assert parsed["resistors"]["x2"]["units"] == 57
    assert parsed["stage"]["c_f"] == pytest.approx(8.109e-12, rel=1e-4, abs=0)


@pytest.mark.parametrize("value, text", [
    (1.0, "1.0"), (-0.0, "0.0"), (8e6, "8e+06"), (1.234567e-12, "1.23457e-12"), (159965.7, "159966.0"),
])
def test_number_format(value, text):
    assert flf.number(value) == text
    assert tomllib.loads(f"x = {text}")["x"] == pytest.approx(value, rel=1e-5, abs=0)


def test_record_refuses_non_finite():
    with pytest.raises(ValueError, match="record value nan is not a finite number"):
        flf.toml_value(float("nan"))


# ------------------------------------------------------------------------------
#  Refused parameters
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order, message", [
    (0, "filter order 0 is below the limit of 1"),
    (-3, "filter order -3 is below the limit of 1"),
    (2.5, "filter order 2.5 is not an integer"),
])
def test_bad_order(order, message):
    with pytest.raises(ValueError, match=message):
        flf.loop_filter(order=order)


def test_order_at_limit():
    assert len(flf.loop_filter(order=1).den) == 2


@pytest.mark.parametrize("stopband", [2.0, 1.5])
def test_stopband_not_above_ripple(stopband):
    with pytest.raises(ValueError, match=f"stop-band attenuation {stopband:g} dB is not above "
                                         r"the pass-band ripple of 2 dB"):
        flf.loop_filter(ripple_db=2.0, stopband_db=stopband)


def test_stopband_just_above_ripple():
    flf.loop_filter(ripple_db=2.0, stopband_db=2.5)


@pytest.mark.parametrize("band", [0.0, -500e3])
def test_bad_band_edge(band):
    with pytest.raises(ValueError, match=f"band edge {band:g} Hz is not above 0 Hz"):
        flf.loop_filter(band_hz=band)


def test_bad_ripple_and_shift():
    with pytest.raises(ValueError, match="pass-band ripple 0 dB is not above 0 dB"):
        flf.loop_filter(ripple_db=0.0)
    with pytest.raises(ValueError, match="zero shift 0 rad/s is not above 0 rad/s"):
        flf.loop_filter(shift=0.0)


def test_unknown_coefficient_set(tmp_path, coefficients):
    with pytest.raises(ValueError, match=r"coefficient set 'sine' is unknown; use one of \['equal_peak', 'thesis'\]"):
        flf.coefficient_set("sine", coefficients)
    with pytest.raises(ValueError, match="coefficient set 'sine' is unknown"):
        flf.main(["--out", str(tmp_path), "--set", "sine"])
    assert os.listdir(tmp_path) == []


def test_bad_gains(coefficients):
    with pytest.raises(ValueError, match="stage gain K2 0 is not above 0"):
        flf.scaled(coefficients, (20.0, 0.0, 4.0), 200.0)
    with pytest.raises(ValueError, match="output gain -1 is not above 0"):
        flf.scaled(coefficients, (20.0, 20.0, 4.0), -1.0)


def test_c_just_too_large_for_one_unit(tmp_path):
    # 16.3 pF: R/K1 = 1/(7.7086e5 * 16.3e-12)/20 = 3979.5 ohm, under 3999.1
    with pytest.raises(ValueError, match=r"resistor R/K1 of 3979 ohm at C = 16\.3 pF is below "
                                         r"one unit of 3999 ohm"):
        flf.main(["--out", str(tmp_path), "--c", "16.3e-12"])
    assert os.listdir(tmp_path) == []


def test_c_just_inside_one_unit_meets_the_coefficient_limit():
    # 16.2 pF: R/K1 = 4004 ohm, one unit, but R/F2' rounds to 29 of 28.5 units
    with pytest.raises(ValueError, match=r"draws F2' as 0\.68966 against 0\.70159 \(-1\.70 %\), "
                                         r"beyond the 1 % limit"):
        flf.stage1(16.2e-12)


def test_c_off_whole_units(tmp_path):
    with pytest.raises(ValueError, match=r"C = 6 pF draws K1 as 18 against 20 \(-10\.00 %\)"):
        flf.main(["--out", str(tmp_path), "--c", "6e-12"])
    assert os.listdir(tmp_path) == []


@pytest.mark.parametrize("c", [0.0, -8e-12, float("inf")])
def test_bad_c(c):
    with pytest.raises(ValueError, match="integrating capacitor"):
        flf.stage1(c)


def test_bad_mim_count():
    with pytest.raises(ValueError, match="MIM unit count 0 is below the limit of 1"):
        flf.stage1(mim_per_side=0)


def test_whole_unit_c_values():
    # R/K1 of 3 units: C = 1/(7.7086e5 * 20 * 3 * 3999.14) = 5.406 pF
    assert flf.whole_unit_c(3) == pytest.approx(1 / (7.70863e5 * 20 * 3 * 3999.14), rel=1e-5, abs=0)
    flf.stage1(flf.whole_unit_c(3))


def test_unit_value_limits():
    # the shortest unit, 0.69 x 0.51 um, is 765.9 ohm (0.01 um more body
    # than the 761.2 ohm of 0.5 um, at 325 ohm/sq over 0.689 um); the
    # smallest MIM unit, 1 um square, is 2 fF * 1.15^2 = 2.645 fF
    assert flf.unit_length(765.9) == 0.51
    with pytest.raises(ValueError, match=r"resistor unit value 765\.4 ohm is below the 766 ohm "
                                         r"of the shortest unit \(0\.51 um\)"):
        flf.unit_length(765.4)
    assert flf.mim_side(2.645e-15) == 1.0
    with pytest.raises(ValueError, match=r"MIM unit value 2\.64e-15 F is below the 2\.645e-15 F "
                                         r"of the smallest unit \(rule capm\.1\)"):
        flf.mim_side(2.64e-15)


def test_grid_solve_picks_the_nearer_neighbour():
    # f(x) = x on the 5 nm grid: 1.0012 lies nearer 1.0, 1.0038 nearer 1.005
    assert flf.grid_solve(lambda x: x, 1.0012, 0.5) == 1.0
    assert flf.grid_solve(lambda x: x, 1.0038, 0.5) == 1.005


def test_grid_solve_refuses_an_unreachable_target():
    with pytest.raises(ValueError, match="no size up to 10 mm reaches 2"):
        flf.grid_solve(lambda x: 1.0 - 1.0 / (1.0 + x), 2.0, 0.5)


def test_tee_series_below_one_unit():
    # 1.5 units in all: 9 over 1 leaves Rs = 1.5 - 0.9 = 0.6 of a unit
    with pytest.raises(ValueError, match=r"resistor R/\(10 F3'\) less the tee's Thevenin "
                                         r"resistance of 0\.6 ohm at C = 8 pF is below one unit of 1 ohm"):
        flf.tee(1.5, 1.0, 8e-12)


def test_mim_array_grid():
    # 2 x 50 units: 10 x 10, in a ring of 12 x 12; 2 x 3 units: 2 x 3 in 4 x 5
    assert flf.mim_array(50, (1.0, 1.0)) == (10, 10, 144.0)
    assert flf.mim_array(3, (2.0, 1.0)) == (2, 3, 40.0)


def test_resistor_array_rows():
    # 100 units at 1 x 4 um: sqrt(100 / 4) = 5 rows of 20, 22 pitches each
    assert flf.resistor_array(100, (1.0, 4.0)) == (5, 20, 440.0)


def test_tee_closest_when_none_within_tolerance(monkeypatch):
    # with no tolerance the closest divider wins, at either end of the list:
    # 42.638 units: errors -0.61, -0.38, -0.15, +0.09 % for n = 1 to 4
    # 41.0 units:   errors +0.24, +0.49, +0.74, +0.99 %
    monkeypatch.setattr(flf, "TEE_TOLERANCE", 0.0)
    assert flf.tee(42.638, 1.0, 8e-12).bottom == 4
    assert flf.tee(41.0, 1.0, 8e-12).bottom == 1
