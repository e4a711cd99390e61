# ==============================================================================
#  test_ota_benches.py    cmrr, psrr and cm_step decks and their post scripts
# ==============================================================================

import math
import os
import subprocess
import sys

import pytest

from decks import CASES, ROOT, figures, run_bench
from glelayout.measure import rejection, settle

STAND_IN = ".param vdd=1.8 vcm_v=1.2 ibias_a=10u\n{params}\n.include {path}\n"
POSTS = {"cmrr": ["glelayout.measure.rejection", "cmrr"], "psrr": ["glelayout.measure.rejection", "psrr"],
         "cm_step": ["glelayout.measure.settle"]}


def post(bench, folder=None, extra=()):
    """The bench's post script as signoff runs it, from the project's root."""
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    command = [sys.executable, "-m"] + POSTS[bench] + list(extra)
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=env)
    return figures(result.stdout), result


def run(tmp_path, bench, case, edit=None, **values):
    """The deck on a stand-in with its .param values, then the post script."""
    params = "\n".join(f".param {name}={value!r}" for name, value in values.items())
    header = STAND_IN.format(params=params, path=os.path.join(CASES, case))
    spice = run_bench(tmp_path, bench, header, edit=edit)
    found, result = post(bench, tmp_path)
    return found, spice, result


# ------------------------------------------------------------------------------
#  Hand values for the stand-ins
# ------------------------------------------------------------------------------

# rejection_ideal.spice: a 10 kHz pole from 15.9155 kohm and 1 nF
POLE_HZ = 1 / (2 * math.pi * 15.9155e3 * 1e-9)

# cm_step.sp: 100 mV edges of 1 ns, 500 ns apart
EDGE_S = 1e-9
WINDOW_NS = 500.0


def supply_gain(low, high, hz):
    ratio = 1j * hz / POLE_HZ
    return low / (1 + ratio) + high * ratio / (1 + ratio)


def supply_gains(gain, cd, low_p, high_p, low_n, high_n, hz):
    """Gains from vdd to the differential output and to each output. Each
    input sits halfway between vcm and the opposite output, so vod (1 +
    gain/2) = cd (sp + sn)/4 + sp - sn, and the common mode is (sp + sn)/2."""
    side_p = supply_gain(low_p, high_p, hz)
    side_n = supply_gain(low_n, high_n, hz)
    dm = (cd * (side_p + side_n) / 4 + side_p - side_n) / (1 + gain / 2)
    cm = (side_p + side_n) / 2
    return dm, cm + dm / 2, cm - dm / 2


def hand_psrr(gain, cd, low_p, high_p, low_n, high_n):
    rows = [supply_gains(gain, cd, low_p, high_p, low_n, high_n, hz) for hz in (1e3, 1e6)]
    dm = min(-20 * math.log10(abs(row[0])) for row in rows)
    se = min(-20 * math.log10(abs(side)) for row in rows for side in row[1:])
    return dm, se


def one_pole_settle_ns(tau):
    """A 1 ns ramp into one pole leaves an error of (tau/Tr)(exp(Tr/tau) - 1)
    exp(-t/tau) of the step after the ramp, which falls to 1 % at t."""
    return tau * math.log(100 * tau / EDGE_S * math.expm1(EDGE_S / tau)) * 1e9


def tau_for_settle(settle_ns):
    low, high = 1e-9, 100e-9
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if one_pole_settle_ns(middle) < settle_ns else (low, middle)
    return (low + high) / 2


def two_pole_overshoot_pct(zeta, hz):
    """Peak of the 1 ns ramp response of two poles at hz and damping zeta,
    the ramp averaging the step response over its length."""
    omega = 2 * math.pi * hz
    damped = omega * math.sqrt(1 - zeta ** 2)

    def step(t):
        if t <= 0:
            return 0.0
        return 1 - math.exp(-zeta * omega * t) * (math.cos(damped * t)
                                                  + zeta / math.sqrt(1 - zeta ** 2) * math.sin(damped * t))

    def ramp(t):
        count = 200
        return sum(step(t - (k + 0.5) * EDGE_S / count) for k in range(count)) / count

    peak = math.pi / damped
    return (max(ramp(peak + k * 1e-11) for k in range(-300, 300)) - 1) * 100


# ------------------------------------------------------------------------------
#  Rejection post script on hand-made gains
# ------------------------------------------------------------------------------

def write_ac(path, columns, rows):
    header = ["frequency"] + [name for name in columns for _ in (0, 1)]
    lines = [" ".join(header)]
    for hz, gains in rows:
        lines.append(" ".join([f"{hz:.10e}"] + [f"{part:.10e}" for gain in gains
                                                 for part in (gain.real, gain.imag)]))
    path.write_text("\n".join(lines) + "\n")


def test_rejection_in_db():
    assert rejection.rejection_db(1e-3) == pytest.approx(60.0, abs=1e-12)
    assert rejection.rejection_db(0.5j, 2) == pytest.approx(20 * math.log10(4), abs=1e-12)
    assert rejection.rejection_db(2.0) == pytest.approx(-20 * math.log10(2), abs=1e-12)


def test_rejection_ceiling():
    assert rejection.rejection_db(0) == rejection.CEILING_DB
    assert rejection.rejection_db(1e-15) == rejection.CEILING_DB
    assert rejection.rejection_db(1.01e-10) < rejection.CEILING_DB


@pytest.mark.parametrize("gain, reference", [(math.nan, 1), (1e-3, math.inf), (1e-3, 0)])
def test_rejection_refuses(gain, reference):
    with pytest.raises(rejection.RejectionError):
        rejection.rejection_db(gain, reference)


def test_cmrr_just_below_60(tmp_path):
    write_ac(tmp_path / "cmrr.dat", ("adm", "acm"), [(1e6, (0.999 + 0.02j, 1.0116e-3 * abs(0.999 + 0.02j)))])
    found, result = post("cmrr", tmp_path)
    assert found["cmrr_db"] == pytest.approx(-20 * math.log10(1.0116e-3), abs=1e-4), result.stderr
    assert found["cmrr_db"] < 60


def test_cmrr_without_differential_gain(tmp_path):
    write_ac(tmp_path / "cmrr.dat", ("adm", "acm"), [(1e6, (0j, 1e-3))])
    found, result = post("cmrr", tmp_path)
    assert result.returncode == 1 and found == {}
    assert "differential gain is zero" in result.stderr


@pytest.mark.parametrize("low_hz, high_hz, expected", [(1e-3, 2e-3, 2e-3), (2e-3, 1e-3, 2e-3)])
def test_psrr_dm_worse_frequency(tmp_path, low_hz, high_hz, expected):
    rows = [(1e3, (low_hz, 1e-2, 1e-2)), (1e6, (high_hz * 1j, 1e-2, 1e-2))]
    write_ac(tmp_path / "psrr.dat", ("sdm", "sp", "sn"), rows)
    found, result = post("psrr", tmp_path)
    assert found["psrr_dm_db"] == pytest.approx(-20 * math.log10(expected), abs=1e-4), result.stderr
    assert found["psrr_se_db"] == pytest.approx(40, abs=1e-4)


@pytest.mark.parametrize("gains", [
    ((1e-2, 2e-2), (1e-2, 1e-2)), ((2e-2, 1e-2), (1e-2, 1e-2)),
    ((1e-2, 1e-2), (1e-2, 2e-2)), ((1e-2, 1e-2), (2e-2, 1e-2))])
def test_psrr_se_worse_output_and_frequency(tmp_path, gains):
    (p_low, n_low), (p_high, n_high) = gains
    rows = [(1e3, (1e-4, p_low, -n_low)), (1e6, (1e-4, p_high * 1j, n_high))]
    write_ac(tmp_path / "psrr.dat", ("sdm", "sp", "sn"), rows)
    found, result = post("psrr", tmp_path)
    assert found["psrr_se_db"] == pytest.approx(-20 * math.log10(2e-2), abs=1e-4), result.stderr
    assert found["psrr_dm_db"] == pytest.approx(80, abs=1e-4)


def test_psrr_just_below_60(tmp_path):
    rows = [(1e3, (1.0116e-3, 0.1, 0.1)), (1e6, (1e-4, 0.1, 0.1))]
    write_ac(tmp_path / "psrr.dat", ("sdm", "sp", "sn"), rows)
    found, _ = post("psrr", tmp_path)
    assert 59.89 < found["psrr_dm_db"] < 60


@pytest.mark.parametrize("text, says", [
    (None, "no AC data"),
    ("", "is not the header"),
    ("frequency adm adm acm\n1e6 1 0 1e-3\n", "is not the header"),
    ("frequency adm adm acm acm\n1e6 1 0 1e-3 x\n", "not a number"),
    ("frequency adm adm acm acm\n1e6 1 0 1e-3\n", "4 columns, 5 expected"),
    ("frequency adm adm acm acm\n1e6 1 0 nan 0\n", "not finite"),
    ("frequency adm adm acm acm\n", "frequencies none"),
    ("frequency adm adm acm acm\n1e3 1 0 1e-3 0\n", "frequencies 1000, not 1e+06"),
    ("frequency adm adm acm acm\n1e6 1 0 1e-3 0\n1e6 1 0 1e-3 0\n", "not 1e+06")])
def test_cmrr_garbled_data(tmp_path, text, says):
    if text is not None:
        (tmp_path / "cmrr.dat").write_text(text)
    found, result = post("cmrr", tmp_path)
    assert result.returncode == 1 and found == {}
    assert says in result.stderr


def test_psrr_one_frequency_missing(tmp_path):
    write_ac(tmp_path / "psrr.dat", ("sdm", "sp", "sn"), [(1e6, (1e-4, 1e-2, 1e-2))])
    found, result = post("psrr", tmp_path)
    assert result.returncode == 1 and found == {}
    assert "frequencies 1e+06, not 1000, 1e+06" in result.stderr


def test_rejection_without_folder():
    found, result = post("psrr")
    assert result.returncode == 2 and found == {}


# ------------------------------------------------------------------------------
#  Settling post script on hand-made waveforms
# ------------------------------------------------------------------------------

def waveform(tau_up, tau_down, base=1.16, gain=1.0, ring_up=0.0, ring_down=0.0, end_ns=1050.0,
             step_ns=0.25):
    """vcm stepping at 50 and 550 ns as cm_step.sp does, with ideal edges,
    and an output common mode that follows each step by one pole, plus a
    decaying ring past the final value of the given fraction of the step."""
    def ring(size, t):
        return size * settle.STEP_V * math.sin(t * 2 * math.pi / 40e-9) * math.exp(-t / 40e-9)

    time, out, ref = [], [], []
    top = base + gain * settle.STEP_V * (1 - math.exp(-500e-9 / tau_up))
    for k in range(int(round(end_ns / step_ns)) + 1):
        t_ns = k * step_ns
        t = t_ns * 1e-9
        if t_ns <= 50:
            level, value = base, base
        elif t_ns <= 550:
            level = base + settle.STEP_V
            value = base + gain * settle.STEP_V * (1 - math.exp(-(t - 50e-9) / tau_up)) + ring(ring_up, t - 50e-9)
        else:
            level = base
            value = base + (top - base) * math.exp(-(t - 550e-9) / tau_down) - ring(ring_down, t - 550e-9)
        time.append(t)
        out.append(value)
        ref.append(level)
    return time, out, ref


def exact_settle_ns(tau):
    return tau * math.log(settle.STEP_V / settle.BAND_V) * 1e9


@pytest.mark.parametrize("tau_up, tau_down", [(20e-9, 10e-9), (10e-9, 20e-9)])
def test_settle_worse_step(tau_up, tau_down):
    found = settle.figures(*waveform(tau_up, tau_down))
    assert found["cm_settle_ns"] == pytest.approx(exact_settle_ns(20e-9), abs=0.01)
    assert found["cm_overshoot_pct"] == pytest.approx(0, abs=1e-9)


def test_settle_just_past_100_ns():
    tau = 100.2e-9 / math.log(100)
    found = settle.figures(*waveform(tau, 5e-9))
    assert found["cm_settle_ns"] == pytest.approx(100.2, abs=0.01)
    assert found["cm_settle_ns"] > 100


@pytest.mark.parametrize("ring_up, ring_down", [(0.2, 0.05), (0.05, 0.2)])
def test_overshoot_worse_step(ring_up, ring_down):
    time, out, ref = waveform(5e-9, 5e-9, ring_up=ring_up, ring_down=ring_down)
    up = [k for k, t in enumerate(time) if 50e-9 <= t <= 550e-9]
    down = [k for k, t in enumerate(time) if t >= 550e-9]
    over_up = max(out[k] - out[up[-1]] for k in up)
    over_down = max(out[-1] - out[k] for k in down)
    found = settle.figures(time, out, ref)
    assert found["cm_overshoot_pct"] == pytest.approx(max(over_up, over_down) / settle.STEP_V * 100, rel=1e-9)
    assert (over_up > 2 * over_down) == (ring_up > ring_down)


def test_output_that_does_not_follow():
    found = settle.figures(*waveform(5e-9, 5e-9, gain=0.4))
    assert found["cm_settle_ns"] == pytest.approx(WINDOW_NS, abs=1e-6)


@pytest.mark.parametrize("change, says", [
    (lambda t, o, r: (t, o, [r[0]] * len(r)), "never steps 100 mV up"),
    (lambda t, o, r: (t, o, [r[0] + 0.1 if x > 50e-9 else r[0] for x in t]), "never steps 100 mV back down"),
    (lambda t, o, r: (t, o, [r[0] + 0.15 if v > r[0] else v for v in r]), "outside its 100 mV step"),
    (lambda t, o, r: (t, o, [v + 0.1 if x < 10e-9 else v for x, v in zip(t, r)]), "outside its 100 mV step"),
    (lambda t, o, r: (t[:3000], o[:3000], r[:3000]), "the data end"),
    (lambda t, o, r: (t, o[:-1], r), "times"),
    (lambda t, o, r: (t[:1] + t[:-1], o, r), "follows"),
    (lambda t, o, r: (t, o[:10] + [math.nan] + o[11:], r), "not a number")])
def test_settle_refuses(change, says):
    with pytest.raises(settle.SettleError, match=says):
        settle.figures(*change(*waveform(5e-9, 5e-9)))


def test_settle_refuses_a_step_at_the_start():
    time, out, ref = waveform(5e-9, 5e-9)
    ref = [ref[0] + 0.1 if x <= 550e-9 and x > 0 else v for x, v in zip(time, ref)]
    with pytest.raises(settle.SettleError, match="at the start of the data"):
        settle.figures(time, out, ref)


@pytest.mark.parametrize("text, says", [
    (None, "no transient data"),
    ("time out_cm\n0 1.2\n", "is not the header"),
    ("time out_cm ref\n0 1.2 x\n", "not a number"),
    ("time out_cm ref\n0 1.2\n", "2 columns, 3 expected")])
def test_settle_garbled_data(tmp_path, text, says):
    if text is not None:
        (tmp_path / "cm_step.dat").write_text(text)
    found, result = post("cm_step", tmp_path)
    assert result.returncode == 1 and found == {}
    assert says in result.stderr


def test_settle_without_folder():
    found, result = post("cm_step")
    assert result.returncode == 2 and found == {}


# ------------------------------------------------------------------------------
#  cmrr and psrr decks on stand-ins
# ------------------------------------------------------------------------------

QUIET = dict(stand_lp_p=0, stand_hp_p=0, stand_lp_n=0, stand_hp_n=0)


@pytest.mark.parametrize("cd", [1.0, 1.0116, -1.0116])
def test_cmrr_by_hand(tmp_path, cd):
    # cmrr of the loop is gain/cd whatever the feedback, so 60 dB at cd = 1
    # and 59.9 dB just past the row
    found, spice, result = run(tmp_path, "cmrr", "rejection_ideal.spice",
                               stand_gain=1000, stand_cd=cd, **QUIET)
    assert found["cmrr_db"] == pytest.approx(20 * math.log10(1000 / abs(cd)), abs=1e-4), \
        spice.stdout[-2000:] + result.stderr
    assert (found["cmrr_db"] >= 60) == (abs(cd) <= 1)


def test_cmrr_symmetric_prints_the_ceiling(tmp_path):
    found, spice, result = run(tmp_path, "cmrr", "rejection_ideal.spice",
                               stand_gain=1000, stand_cd=0, **QUIET)
    assert found["cmrr_db"] == rejection.CEILING_DB, spice.stdout[-2000:] + result.stderr


@pytest.mark.parametrize("supply", [
    dict(stand_lp_p=0.2, stand_hp_p=0, stand_lp_n=0.1, stand_hp_n=0),
    dict(stand_lp_p=0, stand_hp_p=0.2, stand_lp_n=0, stand_hp_n=0.1),
    dict(stand_lp_p=0.1, stand_hp_p=0.03, stand_lp_n=0, stand_hp_n=0.05),
    dict(stand_lp_p=0, stand_hp_p=0.05, stand_lp_n=0.1, stand_hp_n=0.03)])
@pytest.mark.parametrize("gain, cd", [(10, 0), (1000, 2)])
def test_psrr_by_hand(tmp_path, supply, gain, cd):
    # low-pass coupling is worse at 1 kHz and high-pass at 1 MHz, and the
    # last two put the worse output on either side
    found, spice, result = run(tmp_path, "psrr", "rejection_ideal.spice",
                               stand_gain=gain, stand_cd=cd, **supply)
    dm, se = hand_psrr(gain, cd, supply["stand_lp_p"], supply["stand_hp_p"],
                       supply["stand_lp_n"], supply["stand_hp_n"])
    assert found["psrr_dm_db"] == pytest.approx(dm, abs=1e-3), spice.stdout[-2000:] + result.stderr
    assert found["psrr_se_db"] == pytest.approx(se, abs=1e-3)


def test_psrr_just_past_60(tmp_path):
    # flat coupling on outp alone, sized for 59.9 dB at the differential output
    side = 10 ** (-59.9 / 20) * (1 + 1000 / 2)
    found, spice, result = run(tmp_path, "psrr", "rejection_ideal.spice", stand_gain=1000, stand_cd=0,
                               stand_lp_p=side, stand_hp_p=side, stand_lp_n=0, stand_hp_n=0)
    assert found["psrr_dm_db"] == pytest.approx(59.9, abs=1e-3), spice.stdout[-2000:] + result.stderr
    assert found["psrr_se_db"] == pytest.approx(-20 * math.log10(side / 2 * (1 + 1 / 501)), abs=1e-3)


def test_psrr_symmetric_prints_the_ceiling(tmp_path):
    found, spice, result = run(tmp_path, "psrr", "rejection_ideal.spice", stand_gain=1000, stand_cd=0,
                               stand_lp_p=0.1, stand_hp_p=0.1, stand_lp_n=0.1, stand_hp_n=0.1)
    assert found["psrr_dm_db"] == rejection.CEILING_DB, spice.stdout[-2000:] + result.stderr
    assert found["psrr_se_db"] == pytest.approx(20, abs=1e-3)


@pytest.mark.parametrize("bench", ["cmrr", "psrr"])
def test_rejection_deck_without_data(tmp_path, bench):
    found, _, result = run(tmp_path, bench, "rejection_ideal.spice",
                           edit=lambda body: body.replace("wrdata", "print"),
                           stand_gain=1000, stand_cd=1, **QUIET)
    assert result.returncode == 1 and found == {}
    assert "no AC data" in result.stderr


# ------------------------------------------------------------------------------
#  cm_step deck on stand-ins
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tau_up, tau_down", [(20e-9, 10e-9), (10e-9, 20e-9)])
def test_cm_step_one_pole(tmp_path, tau_up, tau_down):
    found, spice, result = run(tmp_path, "cm_step", "cm_step_one_pole.spice",
                               stand_tau_up=tau_up, stand_tau_down=tau_down)
    assert found["cm_settle_ns"] == pytest.approx(one_pole_settle_ns(20e-9), abs=0.05), \
        spice.stdout[-2000:] + result.stderr
    assert found["cm_overshoot_pct"] == pytest.approx(0, abs=1e-3)


def test_cm_step_just_past_100_ns(tmp_path):
    tau = tau_for_settle(100.2)
    found, spice, result = run(tmp_path, "cm_step", "cm_step_one_pole.spice",
                               stand_tau_up=tau, stand_tau_down=5e-9)
    assert found["cm_settle_ns"] == pytest.approx(100.2, abs=0.05), spice.stdout[-2000:] + result.stderr
    assert found["cm_settle_ns"] > 100


def test_cm_step_two_poles(tmp_path):
    # two poles at 10 MHz with a damping of 0.5 overshoot by 16.3 %
    found, spice, result = run(tmp_path, "cm_step", "cm_step_two_pole.spice")
    assert found["cm_overshoot_pct"] == pytest.approx(two_pole_overshoot_pct(0.5, 10e6), abs=0.02), \
        spice.stdout[-2000:] + result.stderr


def test_cm_step_stuck_output(tmp_path):
    found, spice, result = run(tmp_path, "cm_step", "cm_step_stuck.spice")
    assert found["cm_settle_ns"] == pytest.approx(WINDOW_NS, abs=1e-3), spice.stdout[-2000:] + result.stderr


def test_cm_step_cut_short(tmp_path):
    found, _, result = run(tmp_path, "cm_step", "cm_step_one_pole.spice",
                           edit=lambda body: body.replace("tran 0.1n 1050n", "tran 0.1n 900n"),
                           stand_tau_up=10e-9, stand_tau_down=10e-9)
    assert result.returncode == 1 and found == {}
    assert "the data end" in result.stderr


def test_cm_step_without_data(tmp_path):
    found, _, result = run(tmp_path, "cm_step", "cm_step_one_pole.spice",
                           edit=lambda body: body.replace("wrdata", "print"),
                           stand_tau_up=10e-9, stand_tau_down=10e-9)
    assert result.returncode == 1 and found == {}
    assert "no transient data" in result.stderr
