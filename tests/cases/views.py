# ==============================================================================
#  views.py    Small signoff runs for the record and datasheet tests
# ==============================================================================

import csv
import json
import math
import os
import shutil

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
OTA = os.path.join(ROOT, "build", "spice", "ota_miller.spice")
POINT = "tt_temp_27"

# two-pole loops of known figures
LOOP = dict(gain=2000.0, pole1_hz=40e3, pole2_hz=400e6, zero_tau=0.0)
CM_LOOP = dict(gain=1500.0, pole1_hz=15e3, pole2_hz=150e6, zero_tau=0.0)

# output noise of the stage: white floor and 1/f part, V2/Hz
NOISE_WHITE = 1e-13
NOISE_FLICKER = 1e-9

# hd3 capture: 500 kHz, 0.5 V peak, harmonics in dBc
HD3_DBC = -90.0
HD2_DBC = -120.0

LIMITS = """kind = "analog"
kit  = "sky130"

[[spec]]
name   = "dc_gain"
figure = "loopgain.dc_gain_db"
min    = 60
unit   = "dB"
about  = "open-loop DC gain"

[[spec]]
name   = "hd3"
figure = "hd3.hd3_dbc"
max    = -66
unit   = "dBc"
about  = "third harmonic"

[[spec]]
name      = "offset_3sigma"
figure    = "op.vos_mv"
max       = 5
unit      = "mV"
about     = "input offset, 3 sigma"
samples   = 30
statistic = "3sigma"

[[spec]]
name   = "supply_current"
figure = "op.idd_ma"
max    = 1.5
unit   = "mA"
about  = "supply current"
"""

ITEMS = [
    {"name": "dc_gain", "status": "pass", "text": "64.36512 dB (at least 60) at sf temp=125; 3 values from 64.365 to 70"},
    {"name": "hd3", "status": "pass", "text": "-86.9 dBc (at most -66) at ff temp=125; 3 values from -95 to -86.9"},
    {"name": "offset_3sigma", "status": "fail",
     "text": "7.824351 mV (at most 5) at tt, 3sigma of 30 samples; 2 values from -9.6008 to 7.8244, 1 outside"},
    {"name": "supply_current", "status": "pass", "text": "0.8 mA (at most 1.5) at ff temp=125; 3 values from 0.7 to 0.8"},
    {"name": "corners", "status": "pass", "text": "tt"},
]

FIGURES = {"spec.dc_gain": 64.36512, "spec.hd3": -86.9, "spec.offset_3sigma": 7.824350676,
           "spec.supply_current": 0.8, "ota_miller.area_um2": 23158.4925, "flf_stage1.area_um2": 64228.0275}

VALUES = [
    ("dc_gain", "tt temp=27", 68.124), ("dc_gain", "ss temp=27", 70.0), ("dc_gain", "sf temp=125", 64.36512),
    ("hd3", "tt temp=27", -94.45), ("hd3", "ss temp=27", -95.0), ("hd3", "ff temp=125", -86.9),
    ("offset_3sigma", "tt, 3sigma of 30 samples", -9.6008), ("offset_3sigma", "tt, 3sigma of 30 samples", 7.8244),
    ("supply_current", "tt temp=27", 0.77064), ("supply_current", "ss temp=27", 0.7),
    ("supply_current", "ff temp=125", 0.8),
]

SCHEMATIC = [("dc_gain", "tt temp=27.0", 68.478), ("hd3", "tt temp=27.0", -94.551),
             ("supply_current", "tt temp=27.0", 0.76722), ("dc_gain", "ss temp=27.0", 70.1)]


def response(hz, gain, pole1_hz, pole2_hz, zero_tau):
    s = 2j * np.pi * np.asarray(hz, float)
    return gain * (1 + s * zero_tau) / ((1 + s / (2 * np.pi * pole1_hz)) * (1 + s / (2 * np.pi * pole2_hz)))


def write_values(path, rows, netlist):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["row", "where", "value", "unit", "netlist"])
        for row, where, value in rows:
            out.writerow([row, where, value, "x", netlist])


def write_loop(folder, loop):
    hz = 10 ** (np.arange(1001) / 100)
    ratio = response(hz, **loop)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "loop.dat"), "w") as handle:
        handle.write(" frequency tv tv ti ti\n")
        for f, t in zip(hz, ratio):
            handle.write(f" {f:.10e} {t.real:.10e} {t.imag:.10e} 1e15 0\n")


def noise_grid():
    first = 10 * 10 ** (np.arange(401) / 100)
    second = 101e3 + 1e3 * np.arange(400)
    return np.concatenate([first, second])


def write_noise(folder, white=NOISE_WHITE, flicker=NOISE_FLICKER):
    hz = noise_grid()
    density = np.sqrt(white + flicker / hz)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "noise.dat"), "w") as handle:
        handle.write(" frequency onoise_spectrum\n")
        for f, d in zip(hz, density):
            handle.write(f" {f:.10e} {d:.10e}\n")


def write_hd3(folder):
    f_hz, step = 500e3, 10e-9
    time = np.arange(int(round(14e-6 / step)) + 1) * step
    w = 2 * np.pi * f_hz * time
    value = 0.5 * (np.sin(w) + 10 ** (HD2_DBC / 20) * np.sin(2 * w) + 10 ** (HD3_DBC / 20) * np.sin(3 * w))
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "hd3.dat"), "w") as handle:
        handle.write(" time vout\n")
        for t, v in zip(time, value):
            handle.write(f" {t:.10e} {v:.10e}\n")
    with open(os.path.join(folder, "hd3_setup.txt"), "w") as handle:
        handle.write("f_hz = 500000\nperiods = 4\nsettle_us = 6\ntarget_vpp = 1\n")


def build(tmp_path):
    """A named run, a schematic run and their configuration under tmp_path.
    The run's extracted OTA is the built schematic."""
    run = tmp_path / "run"
    schematic = tmp_path / "schematic"
    config = tmp_path / "config.toml"
    (tmp_path / "limits.toml").write_text(LIMITS)
    config.write_text(f'include = "{tmp_path / "limits.toml"}"\n'
                      f'[spice]\ninclude = ["{os.path.join(ROOT, "design", "ota_miller.param")}"]\n'
                      f'options = "rshunt=1e12"\n')
    os.makedirs(run / "netlists")
    shutil.copy(OTA, run / "netlists" / "ota_miller.spice")
    report = {"verdict": "OPEN", "figures": {key: {"value": value} for key, value in FIGURES.items()},
              "checks": {"spec": {"items": ITEMS}}}
    (run / "report.json").write_text(json.dumps(report))
    write_values(str(run / "spec" / "values.csv"), VALUES, "layout")
    write_values(str(schematic / "spec" / "values.csv"), SCHEMATIC, "schematic")
    write_loop(str(run / "spec" / "loopgain" / POINT), LOOP)
    write_loop(str(run / "spec" / "cmloop" / POINT), CM_LOOP)
    write_noise(str(run / "spec" / "noise" / POINT))
    write_hd3(str(run / "spec" / "hd3" / POINT))
    return str(run), str(schematic), str(config)


def loop_figures(loop):
    """DC gain, UGF and phase margin of a two-pole loop without zero."""
    gain, p1, p2 = loop["gain"], loop["pole1_hz"], loop["pole2_hz"]
    low, high = 1.0, 10e9
    for _ in range(200):
        mid = math.sqrt(low * high)
        if abs(response([mid], **loop)[0]) > 1:
            low = mid
        else:
            high = mid
    ugf = math.sqrt(low * high)
    return 20 * math.log10(gain), ugf / 1e6, 180 - math.degrees(math.atan(ugf / p1) + math.atan(ugf / p2))
