# ==============================================================================
#  model.py    Verilog-A OTA model: fit, include and check
# ==============================================================================

import argparse
import math
import os
import re
import sys

import numpy as np
from scipy.optimize import least_squares

from . import measured, spice
from ..blocks import ota
from ..design.records import number, read_toml
from ..measure import noise, probe

OSDI = os.path.join("build", "veriloga", "ota_miller.osdi")
PARAMETERS = os.path.join("design", "ota_miller_model.toml")
INCLUDE = os.path.join("build", "veriloga", "ota_miller_model.spice")
STAGE = os.path.join("build", "spice", "flf_stage1.spice")
PENDING = os.path.join("signoff", "pending")
PENDING_KEY = "unbuilt:view:veriloga"
OTA_PARAM = os.path.join("design", "ota_miller.param")
MODULE = "ota_miller_va"
CARD = "ota_miller_fit"
GENERATOR = "# written by python -m glelayout.views.model from design/measured.toml; do not edit"

# The loop fit weighs the sweep up to this multiple of the UGF, and the
# points within about a third of a decade of the UGF twenty times more, so
# that the crossing and its phase are matched first.
FIT_SPAN = 3.0
FIT_WEIGHT = 20.0
FIT_WIDTH = 0.05

# white density of the second noise run, which gives the stage's noise gain
PROBE_WHITE_V2 = 1e-16

# the OTA's part of a noise point must be at least this share of the whole
# for the point to enter the noise fit
NOISE_SHARE = 0.2

# tolerances of the model check
GAIN_TOLERANCE = 0.10
PHASE_TOLERANCE_DEG = 5.0
NOISE_TOLERANCE_DB = 1.0
NOISE_POINTS_HZ = (1e3, 1e5)

ORDER = ("gain", "pole1_hz", "pole2_hz", "zero_tau", "cm_gain", "cm_pole1_hz", "cm_pole2_hz",
         "cm_zero_tau", "cin", "margin_low", "margin_high", "noise_white", "noise_flicker",
         "flicker_exp", "supply")


class ModelError(ValueError):
    pass


# ------------------------------------------------------------------------------
#  Loop fit
# ------------------------------------------------------------------------------

def response(hz, gain, pole1_hz, pole2_hz, zero_tau):
    s = 2j * np.pi * np.asarray(hz, float)
    return gain * (1 + s * zero_tau) / ((1 + s / (2 * np.pi * pole1_hz)) * (1 + s / (2 * np.pi * pole2_hz)))


def fit_loop(curve):
    """Dominant pole, second pole and zero time constant of a return ratio
    with the record's DC gain, fitted to its gain and phase in log form. A
    negative zero_tau is a right-half-plane zero."""
    hz = np.asarray(curve["frequency_hz"], float)
    gain = 10 ** (curve["dc_gain_db"] / 20)
    ugf = curve["ugf_mhz"] * 1e6
    if not (ugf > 0 and gain > 1):
        raise ModelError(f"a loop with a DC gain of {curve['dc_gain_db']} dB and a UGF of {curve['ugf_mhz']} MHz "
                         f"has no poles to fit")
    keep = hz <= FIT_SPAN * ugf
    hz = hz[keep]
    measured_log = (np.log(10) / 20 * np.asarray(curve["gain_db"], float)[keep]
                    + 1j * np.radians(np.asarray(curve["phase_deg"], float)[keep]))
    weight = 1 + FIT_WEIGHT * np.exp(-np.log(hz / ugf) ** 2 / FIT_WIDTH)

    def residual(x):
        ratio = response(hz, gain, 10 ** x[0], 10 ** x[1], x[2] * 1e-9)
        fitted = np.log(np.abs(ratio)) + 1j * np.unwrap(np.angle(ratio))
        error = (fitted - measured_log) * weight
        return np.concatenate([error.real, error.imag])

    start = [math.log10(ugf / gain), math.log10(3 * ugf), 0.0]
    found = least_squares(residual, start, xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=20000)
    if not found.success:
        raise ModelError(f"the loop fit did not converge ({found.message})")
    return {"gain": gain, "pole1_hz": 10 ** found.x[0], "pole2_hz": 10 ** found.x[1],
            "zero_tau": found.x[2] * 1e-9}


# ------------------------------------------------------------------------------
#  Decks with the model
# ------------------------------------------------------------------------------

def ota_params(path=OTA_PARAM):
    """The .param values of the OTA's bias file."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no OTA bias parameters")
    with open(path) as handle:
        found = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", handle.read(), flags=re.M))
    try:
        return {name: float(value) for name, value in found.items()}
    except ValueError:
        raise ModelError(f"{path}: a parameter is not a number")


def include_text(parameters):
    """The model as a subcircuit with the OTA's ports, and its card."""
    values = " ".join(f"{name}={number(parameters[name])}" for name in ORDER)
    ports = " ".join(ota.PORTS)
    return (f"* ota_miller behavioural model, written by glelayout.views.model from {PARAMETERS}\n"
            f".subckt ota_miller {ports}\n"
            f"nmodel {ports} {CARD}\n"
            f".ends ota_miller\n"
            f".model {CARD} {MODULE} {values}\n")


def write_include(parameters, path=INCLUDE):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as handle:
        handle.write(include_text(parameters))
    return path


def stage_with_model(text, ports=ota.PORTS):
    """The stage's schematic with the body of the OTA's subcircuit, the one
    with the OTA's ports, replaced by the model."""
    out, inside, name = [], False, None
    for line in text.splitlines():
        words = line.split()
        if not inside and words[:1] == [".subckt"] and words[2:] == list(ports):
            inside, name = True, words[1]
            out += [line, f"xmodel {' '.join(ports)} ota_miller"]
            continue
        if inside:
            if words[:1] == [".ends"]:
                inside = False
                out.append(line)
            continue
        out.append(line)
    if name is None:
        raise ModelError(f"the stage holds no subcircuit with the ports {' '.join(ports)}")
    return "\n".join(out) + "\n"


def run_bench(bench, cells, folder, osdi=OSDI):
    try:
        return spice.run(f"{bench} with the ota_miller model", spice.header(cells, osdi=osdi) + spice.bench(bench),
                         folder)
    except spice.SpiceError as error:
        raise ModelError(str(error))


def stage_noise(parameters, folder, osdi=OSDI, stage=STAGE):
    """Output noise spectrum of the stage with the model in place of the
    OTA, from the noise bench."""
    if not os.path.isfile(stage):
        raise ModelError(f"{stage}: no stage schematic; run make first")
    include = write_include(parameters, os.path.join(folder, "model.spice"))
    with open(stage) as handle:
        netlist = stage_with_model(handle.read())
    path = os.path.join(folder, "stage.spice")
    os.makedirs(folder, exist_ok=True)
    with open(path, "w") as handle:
        handle.write(netlist)
    run_bench("noise", [include, path], folder, osdi)
    try:
        return noise.read(os.path.join(folder, noise.DATA))
    except noise.NoiseError as error:
        raise ModelError(str(error))


def at(hz, values, targets):
    """Values at the targets, linear in log frequency."""
    return np.interp(np.log(targets), np.log(np.asarray(hz, float)), np.asarray(values, float))


# ------------------------------------------------------------------------------
#  Fit of every parameter from the record
# ------------------------------------------------------------------------------

def fit_noise(parameters, record, folder, osdi=OSDI, stage=STAGE):
    """White and flicker input noise of the OTA from the extracted stage's
    spectrum. Two runs of the stage with the model give the resistors' part
    (model noiseless) and the OTA's noise gain (white noise alone); the
    spectrum less the first, over the second, is the OTA's input noise."""
    quiet = dict(parameters, noise_white=0.0, noise_flicker=0.0)
    hz = np.asarray(record["noise"]["frequency_hz"], float)
    total = (np.asarray(record["noise"]["density_nv"], float) * 1e-9) ** 2
    resistors = at(*stage_noise(quiet, os.path.join(folder, "quiet"), osdi, stage), hz) ** 2
    probed = at(*stage_noise(dict(quiet, noise_white=PROBE_WHITE_V2), os.path.join(folder, "white"), osdi, stage),
                hz) ** 2
    gain = (probed - resistors) / PROBE_WHITE_V2
    if not np.all(gain > 0):
        raise ModelError("the stage with the model shows no noise gain from the OTA's input")
    own = total - resistors
    keep = own >= NOISE_SHARE * total
    if keep.sum() < 3:
        raise ModelError(f"the OTA's part of the stage's noise is {NOISE_SHARE:.0%} of the whole or more "
                         f"at {int(keep.sum())} points, at least 3 needed for the fit")
    density = own[keep] / gain[keep]
    f = hz[keep]

    def residual(x):
        return np.log(10 ** x[0] + 10 ** x[1] / f ** x[2]) - np.log(density)

    start = [math.log10(density.min()), math.log10(density[0] * f[0]), 1.0]
    found = least_squares(residual, start, bounds=([-30, -30, 0.3], [0, 0, 2.0]),
                          xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=20000)
    if not found.success:
        raise ModelError(f"the noise fit did not converge ({found.message})")
    fitted = {"noise_white": 10 ** found.x[0], "noise_flicker": 10 ** found.x[1], "flicker_exp": found.x[2]}
    split = {"frequency_hz": [float(v) for v in hz], "resistor_nv": [float(v) for v in np.sqrt(resistors) * 1e9]}
    return fitted, split


def fit(record, folder, osdi=OSDI, stage=STAGE, bias=OTA_PARAM):
    parameters = {}
    loop = fit_loop(record["loop"])
    parameters.update(loop)
    cm = fit_loop(record["cm_loop"])
    parameters.update({f"cm_{name}": value for name, value in cm.items()})
    parameters["cin"] = record["ota"]["cin_ff"] * 1e-15
    parameters["margin_low"] = record["ota"]["low_v"]
    parameters["margin_high"] = spice.VDD - record["ota"]["high_v"]
    supply = [p["layout"] for p in record["point"] if p["row"] == "supply_current"]
    if len(supply) != 1:
        raise ModelError(f"the record holds {len(supply)} supply currents at tt and 27 C, one expected")
    ibias = ota_params(bias).get("ibias_a")
    if ibias is None:
        raise ModelError(f"{bias}: no ibias_a")
    parameters["supply"] = supply[0] * 1e-3 - ibias
    parameters.update(noise_white=0.0, noise_flicker=0.0, flicker_exp=1.0)
    found, split = fit_noise(parameters, record, folder, osdi, stage)
    parameters.update(found)
    return parameters, split


def parameters_text(parameters, split):
    lines = [GENERATOR,
             "# ota_miller_va parameters fitted to the extracted OTA at tt and 27 C, and the",
             "# resistors' part of the stage's output noise that the noise fit took out.", "",
             "[model]"]
    width = max(len(name) for name in ORDER)
    lines += [f"{name.ljust(width)} = {number(parameters[name])}" for name in ORDER]
    lines += ["", "[noise_split]"]
    for key, values in split.items():
        texts = [number(v) for v in values]
        rows = [", ".join(texts[k:k + 8]) for k in range(0, len(texts), 8)]
        lines.append(f"{key} = [\n" + "".join(f"    {row},\n" for row in rows) + "]")
    return "\n".join(lines) + "\n"


def read_parameters(path=PARAMETERS):
    try:
        data = read_toml(path, "model parameter file")
    except ValueError as error:
        raise ModelError(str(error))
    model = data.get("model", {})
    missing = [name for name in ORDER if not isinstance(model.get(name), (int, float))]
    if missing:
        raise ModelError(f"{path}: no number for {', '.join(missing)}")
    split = data.get("noise_split", {})
    if len(split.get("frequency_hz", [])) != len(split.get("resistor_nv", [None])):
        raise ModelError(f"{path}: the noise split's frequencies and densities differ in number")
    return {name: float(model[name]) for name in ORDER}, split


# ------------------------------------------------------------------------------
#  Model check
# ------------------------------------------------------------------------------

def judge(model, extracted):
    """Lines of the comparison and the misses among them. Both hold loop,
    cm_loop (dc_gain_db, ugf_mhz, pm_deg), noise_1k_nv, noise_100k_nv and
    dr_db."""
    lines, misses = [], []

    def hold(name, text, missed):
        line = f"{name:26} {text}"
        lines.append(line + ("  MISS" if missed else ""))
        if missed:
            misses.append(f"{name} {text}")

    for loop in ("loop", "cm_loop"):
        m, e = model[loop], extracted[loop]
        ratio = 10 ** ((m["dc_gain_db"] - e["dc_gain_db"]) / 20)
        hold(f"{loop} DC gain", f"{m['dc_gain_db']:.2f} dB against {e['dc_gain_db']:.2f} dB "
             f"({100 * (ratio - 1):+.1f} %)", abs(ratio - 1) > GAIN_TOLERANCE)
        if e["ugf_mhz"] <= 0:
            raise ModelError(f"the extracted {loop} has no UGF to compare")
        ratio = m["ugf_mhz"] / e["ugf_mhz"]
        hold(f"{loop} UGF", f"{m['ugf_mhz']:.2f} MHz against {e['ugf_mhz']:.2f} MHz ({100 * (ratio - 1):+.1f} %)",
             abs(ratio - 1) > GAIN_TOLERANCE)
        step = m["pm_deg"] - e["pm_deg"]
        hold(f"{loop} phase margin", f"{m['pm_deg']:.2f} deg against {e['pm_deg']:.2f} deg ({step:+.2f} deg)",
             abs(step) > PHASE_TOLERANCE_DEG)
    for key, label in (("noise_1k_nv", "noise at 1 kHz"), ("noise_100k_nv", "noise at 100 kHz")):
        if not (model[key] > 0 and extracted[key] > 0):
            raise ModelError(f"{label} is not positive in both runs")
        step = 20 * math.log10(model[key] / extracted[key])
        hold(label, f"{model[key]:.1f} nV/rtHz against {extracted[key]:.1f} nV/rtHz ({step:+.2f} dB)",
             abs(step) > NOISE_TOLERANCE_DB)
    step = model["dr_db"] - extracted["dr_db"]
    hold("stage dynamic range", f"{model['dr_db']:.2f} dB against {extracted['dr_db']:.2f} dB ({step:+.2f} dB)",
         abs(step) > NOISE_TOLERANCE_DB)
    return lines, misses


def loop_figures(path):
    try:
        found = probe.measure(path)
    except probe.ProbeError as error:
        raise ModelError(str(error))
    return {"dc_gain_db": found.dc_gain_db, "ugf_mhz": found.ugf_mhz, "pm_deg": found.pm_deg}


def noise_figures(path):
    try:
        hz, density = noise.read(path)
        found = noise.judge(hz, density)
    except noise.NoiseError as error:
        raise ModelError(str(error))
    points = at(hz, density, NOISE_POINTS_HZ) * 1e9
    return {"noise_1k_nv": float(points[0]), "noise_100k_nv": float(points[1]), "dr_db": found.dr_db}


# rows of values.csv that give the extracted figures, the rest coming from
# the bench data of the same point
ROWS = {("loop", "dc_gain_db"): "dc_gain", ("loop", "ugf_mhz"): "ugf", ("loop", "pm_deg"): "phase_margin",
        ("cm_loop", "pm_deg"): "cmfb_phase_margin", ("dr_db",): "dynamic_range"}


def extracted_figures(run):
    """The extracted OTA's figures at tt and 27 C: each that the run judged
    from its values table, and the others from its bench data."""
    found = {}
    for loop, bench in (("loop", "loopgain"), ("cm_loop", "cmloop")):
        found[loop] = loop_figures(os.path.join(run, "spec", bench, measured.POINT_FOLDER, probe.DATA))
    found.update(noise_figures(os.path.join(run, "spec", "noise", measured.POINT_FOLDER, noise.DATA)))
    values = {}
    for row, where, value, _, _ in measured.read_values(run):
        if measured.typical(measured.where_key(where)):
            values.setdefault(row, []).append(value)
    for path, row in ROWS.items():
        if len(values.get(row, [])) != 1:
            raise ModelError(f"{run}: the values table holds {len(values.get(row, []))} values of {row} "
                             f"at tt and 27 C, one expected")
        if len(path) == 2:
            found[path[0]][path[1]] = values[row][0]
        else:
            found[path[0]] = values[row][0]
    return found


def model_figures(parameters, folder, osdi=OSDI, stage=STAGE):
    include = write_include(parameters, os.path.join(folder, "model.spice"))
    found = {}
    for loop, bench in (("loop", "loopgain"), ("cm_loop", "cmloop")):
        run_bench(bench, [include], os.path.join(folder, bench), osdi)
        found[loop] = loop_figures(os.path.join(folder, bench, probe.DATA))
    stage_noise(parameters, os.path.join(folder, "noise"), osdi, stage)
    found.update(noise_figures(os.path.join(folder, "noise", noise.DATA)))
    return found


def pending(path=PENDING, key=PENDING_KEY):
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no pending list")
    with open(path) as handle:
        return any(line.split()[:1] == [key] for line in handle)


def verdict(lines, misses, listed, pending_path=PENDING):
    """Lines to print and the exit status. A miss fails unless the pending
    list holds the model's row, and a pass fails while it still does."""
    if misses and listed:
        return lines + [f"OPEN model check: {len(misses)} missed, listed as {PENDING_KEY}: {misses[0]}"], 0
    if misses:
        more = f" (and {len(misses) - 1} more)" if len(misses) > 1 else ""
        return lines + [f"FAIL model check: {misses[0]}{more}"], 1
    if listed:
        return lines + [f"FAIL model check: every figure holds, so {PENDING_KEY} must leave {pending_path}"], 1
    return lines + ["PASS model check at tt and 27 C"], 0


def check(run, folder, parameters_path=PARAMETERS, osdi=OSDI, stage=STAGE, pending_path=PENDING):
    parameters, _ = read_parameters(parameters_path)
    if not os.path.isfile(osdi):
        raise ModelError(f"{osdi}: no compiled model; run make first")
    extracted = extracted_figures(run)
    listed = pending(pending_path)
    lines, misses = judge(model_figures(parameters, folder, osdi, stage), extracted)
    return verdict(lines, misses, listed, pending_path)


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

WORK = os.path.join("build", "views", "model")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m glelayout.views.model")
    parser.add_argument("action", choices=("fit", "include", "check"),
                        help="fit: the parameter file from the record; include: the SPICE include of the "
                             "committed parameters; check: the model against a run's extracted OTA")
    parser.add_argument("--record", default=measured.RECORD)
    parser.add_argument("--parameters", default=PARAMETERS)
    parser.add_argument("--run", default=measured.RUN)
    parser.add_argument("--out", default=None, help="fit: where to write the parameters (default: --parameters)")
    args = parser.parse_args(argv)
    prog = "glelayout.views.model"
    try:
        if args.action == "fit":
            parameters, split = fit(measured.read(args.record), os.path.join(WORK, "fit"))
            out = args.out or args.parameters
            os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
            with open(out, "w") as handle:
                handle.write(parameters_text(parameters, split))
            print(f"{prog}: {out} written from {args.record}")
            return 0
        if args.action == "include":
            parameters, _ = read_parameters(args.parameters)
            print(f"{prog}: {write_include(parameters)} written from {args.parameters}")
            return 0
        lines, status = check(args.run, os.path.join(WORK, "check"), args.parameters)
    except (ModelError, measured.MeasuredError) as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main())
