# ==============================================================================
#  sizing.py    ota_miller sized from the gm/ID tables
# ==============================================================================

import argparse
import concurrent.futures
import hashlib
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

from . import gmid, records
from ..measure import probe
from ..primitives import cells, units
from .records import read_toml

LIMITS = os.path.join("signoff", "integrator_1v8.limits.toml")
FILTER = os.path.join("design", "flf_stage1.toml")
OUT = os.path.join("build", "sizing")
VDD = 1.8
GRID = 0.005

# ------------------------------------------------------------------------------
#  Fixed choices
# ------------------------------------------------------------------------------

NFET, PFET = "nfet_01v8", "pfet_01v8"

IREF = 10e-6                # reference into ibias
UNIT = 5e-6                 # one unit of the tail mirror
PAIR_UNITS = 26             # stage one, both sides
PULLDOWN_UNITS = 1          # on each stage-one output, in tail units
PB_UNITS = 4                # reference of the stage-two loads
LOAD1_RATIO = 2             # stage-one load against the CMFB diode

# The stage-one loads are 0.35 um long: a longer pfet needs so much |VGS| that
# the CMFB diode would pull the CMFB pair's drain into triode.
L_PAIR, W_PAIR = 0.5, 2.0
L_TAIL, W_TAIL, TAIL_FINGERS = 1.0, 1.0, 2
L_LOAD1, W_LOAD1, LOAD1_FINGERS = 0.35, 4.0, 2
L_CMFB, W_CMFB, CMFB_FINGERS = 0.5, 2.0, 4
L_STAGE2, W_STAGE2 = 0.5, 2.5
L_LOAD2, W_LOAD2, LOAD2_FINGERS = 1.0, 4.0, 2

C_LOAD = 1e-12              # each output, from the specification
MILLER_UNIT = 9.53          # um, square
SENSE = cells.RESISTOR_ARRAY
BYPASS = dict(width=5.0, height=5.0, columns=1, rows=2)
NULLING_WIDTH = 0.69

# search
PAIR_FINGERS = (6, 8, 10, 12)
STAGE2_FINGERS = (6, 8, 10, 12)
LOAD2_RATIOS = tuple(range(10, 25))
MILLER_COLUMNS = (3, 4, 5)

# margins the sizing keeps over the specification
UGF_TARGET = 70e6           # gm1 / (2 pi Cc) at the slowest point
POLE_RATIO = 2.2            # second pole over the UGF at the fastest point
GAIN_TARGET_DB = 63.0       # at the worst point and both ends of the input range
TAIL_MIN = 0.15
TAIL_MARGIN = 0.01

# vcm is searched from 1.00 to 1.49 V in 10 mV steps
VCM_STEPS = (100, 150)

# bias of the pair while the UGF alone is judged
NOMINAL_VCM = 1.2
NOMINAL_O1 = 0.9

# input common-mode range: filter input within 100 mV of vcm, and up to
# 10 uA of DAC current through the summing node's resistance
INPUT_SHIFT = 0.100
DAC_CURRENT = 10e-6

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 27, 125)
POINTS = [(corner, temp) for corner in CORNERS for temp in TEMPS]


# ------------------------------------------------------------------------------
#  Inputs
# ------------------------------------------------------------------------------

def limits(path=LIMITS):
    """The binding rows the sizing works to, each a number."""
    data = read_toml(path, "limits file")
    rows = {row.get("name"): row for row in data.get("spec", [])}
    wanted = {"ugf": "min", "phase_margin": "min", "dc_gain": "min", "supply_current": "max"}
    found = {}
    for name, bound in wanted.items():
        if name not in rows:
            raise ValueError(f"{path}: the limits file has no row {name!r}")
        value = rows[name].get(bound)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{path}: row {name!r} has no number for {bound} ({value!r})")
        found[name] = float(value)
    return found


@dataclass
class Summing:
    ohms: float             # summing node to AC ground, tt and 27 C
    input_share: float      # of the filter input that reaches the node at DC
    width: float            # resistor unit
    length: float


def summing_node(path=FILTER):
    data = read_toml(path, "filter record")
    try:
        ohms = data["feedback"]["r_summing_ohm"]
        share = data["drawn"]["k1"] / data["noise"]["weight"]
        unit = data["resistor_unit"]
        width, length = unit["width_um"], unit["length_um"]
    except KeyError as error:
        raise ValueError(f"{path}: the filter record has no {error.args[0]!r}")
    return Summing(float(ohms), float(share), float(width), float(length))


# ------------------------------------------------------------------------------
#  Operating point
# ------------------------------------------------------------------------------

def snap(value, step=GRID):
    return round(value / step) * step


@dataclass
class Design:
    pair_fingers: int
    stage2_fingers: int
    load2_ratio: int
    miller_columns: int

    @property
    def w_pair(self):
        return W_PAIR * self.pair_fingers

    @property
    def w_stage2(self):
        return W_STAGE2 * self.stage2_fingers

    @property
    def i_pair(self):
        return PAIR_UNITS * UNIT / 2

    @property
    def i_load1(self):
        return self.i_pair + PULLDOWN_UNITS * UNIT

    @property
    def i_cmfb(self):
        return 2 * self.i_load1 / LOAD1_RATIO

    @property
    def i_pb(self):
        return PB_UNITS * UNIT

    @property
    def i_stage2(self):
        return self.load2_ratio * self.i_pb

    @property
    def supply(self):
        return IREF + PAIR_UNITS * UNIT + 2 * PULLDOWN_UNITS * UNIT + self.i_cmfb + self.i_pb \
            + 2 * self.i_stage2

    @property
    def miller_units(self):
        return 2 * self.miller_columns


def node_o1(design, corner, temp, vcm):
    """Stage-one output: the stage-two gate that carries the load current."""
    return gmid.vgs_for_id(NFET, L_STAGE2, design.i_stage2 / design.w_stage2, vcm, 0.0, corner, temp)


def node_tail(design, corner, temp, vin, o1):
    """Tail voltage, found with the input pair's own body effect."""
    tail = 0.3
    for _ in range(40):
        vds = max(o1 - tail, 0.1)
        vgs = gmid.vgs_for_id(NFET, L_PAIR, design.i_pair / design.w_pair, vds, tail, corner, temp)
        new = vin - vgs
        if abs(new - tail) < 1e-5:
            return new
        tail = 0.5 * (tail + max(new, 0.0))
    raise ValueError(f"the tail voltage does not settle at {corner} {temp} C")


def clip(value, low, high):
    return min(max(value, low), high)


def point(design, corner, temp, vcm, vin, rz):
    """Small-signal figures of one corner, temperature and input level."""
    o1 = node_o1(design, corner, temp, vcm)
    tail = node_tail(design, corner, temp, vin, o1)
    vds1 = clip(o1 - tail, 0.1, VDD)
    look = lambda device, q, l, vgs, vds, vsb=0.0: gmid.lookup(device, q, l, vgs, vds, vsb, corner, temp)

    vgs1 = vin - tail
    vsb1 = clip(tail, 0.0, 0.6)
    gm1 = look(NFET, "gm", L_PAIR, vgs1, vds1, vsb1) * design.w_pair
    gds1 = look(NFET, "gds", L_PAIR, vgs1, vds1, vsb1) * design.w_pair
    vth1 = look(NFET, "vth", L_PAIR, vgs1, vds1, vsb1)
    cdd1 = look(NFET, "cdd", L_PAIR, vgs1, vds1, vsb1) * design.w_pair

    w3 = W_LOAD1 * LOAD1_FINGERS * LOAD1_RATIO
    vsd3 = clip(VDD - o1, 0.1, VDD)
    vsg3 = gmid.vgs_for_id(PFET, L_LOAD1, design.i_load1 / w3, vsd3, 0.0, corner, temp)
    gds3 = look(PFET, "gds", L_LOAD1, vsg3, vsd3) * w3
    cdd3 = look(PFET, "cdd", L_LOAD1, vsg3, vsd3) * w3

    w_pd = W_TAIL * TAIL_FINGERS * PULLDOWN_UNITS
    vgs_tail = gmid.vgs_for_id(NFET, L_TAIL, UNIT / (W_TAIL * TAIL_FINGERS), 0.4, 0.0, corner, temp)
    gds_pd = look(NFET, "gds", L_TAIL, vgs_tail, clip(o1, 0.1, VDD)) * w_pd

    w6 = design.w_stage2
    gm6 = look(NFET, "gm", L_STAGE2, o1, vcm) * w6
    gds6 = look(NFET, "gds", L_STAGE2, o1, vcm) * w6
    cgg6 = look(NFET, "cgg", L_STAGE2, o1, vcm) * w6
    cdd6 = look(NFET, "cdd", L_STAGE2, o1, vcm) * w6

    w7 = W_LOAD2 * LOAD2_FINGERS * design.load2_ratio
    vsd7 = VDD - vcm
    vsg7 = gmid.vgs_for_id(PFET, L_LOAD2, design.i_stage2 / w7, vsd7, 0.0, corner, temp)
    gds7 = look(PFET, "gds", L_LOAD2, vsg7, vsd7) * w7
    cdd7 = look(PFET, "cdd", L_LOAD2, vsg7, vsd7) * w7

    cgd6 = look(NFET, "cgd", L_STAGE2, o1, vcm) * w6
    cap = mim_scale(corner)
    cc = design.miller_units * units.mim_farads(MILLER_UNIT, MILLER_UNIT) * cap
    c_bypass = BYPASS["columns"] * BYPASS["rows"] * units.mim_farads(BYPASS["width"], BYPASS["height"]) * cap
    g_sense = 1 / (SENSE["count"] * units.res_high_po_ohms(SENSE["width"], SENSE["length"], corner, temp))
    half = HalfCircuit(gm1=gm1, g1=gds1 + gds3 + gds_pd, c1=cgg6 - cgd6 + cdd1 + cdd3,
                       gm6=gm6, g2=gds6 + gds7 + g_sense, cl=C_LOAD + cdd6 + cdd7 + c_bypass,
                       cc=cc, cgd6=cgd6, rz=rz)
    dc_gain, ugf, margin = half.loop()
    return {
        "tail_v": tail, "o1_v": o1, "gm1_s": gm1, "gm6_s": gm6,
        "drain_gate_margin_v": o1 - (vin - vth1),
        "dc_gain_db": dc_gain, "ugf_hz": ugf, "pole2_hz": half.pole2(),
        "gm1_cc_hz": gm1 / (2 * math.pi * cc),
        "phase_margin_deg": margin,
    }


@dataclass
class HalfCircuit:
    """Half of the differential OTA: stage one, the nulling resistor and Cc,
    and stage two with its gate-drain capacitance."""
    gm1: float
    g1: float
    c1: float
    gm6: float
    g2: float
    cl: float
    cc: float
    cgd6: float
    rz: float

    def pole2(self):
        """The output pole split off by Cc, in Hz."""
        c1, cl, cc = self.c1, self.cl, self.cc + self.cgd6
        return self.gm6 * cc / (2 * math.pi * (c1 * cc + c1 * cl + cc * cl))

    def gain(self, hz):
        """Output over differential input, from the three node equations."""
        s = 2j * math.pi * hz
        y = np.array([
            [self.g1 + s * self.c1 + 1 / self.rz + s * self.cgd6, -1 / self.rz, -s * self.cgd6],
            [-1 / self.rz, 1 / self.rz + s * self.cc, -s * self.cc],
            [self.gm6 - s * self.cgd6, -s * self.cc, self.g2 + s * self.cl + s * self.cc + s * self.cgd6],
        ], dtype=complex)
        drive = np.array([-self.gm1, 0, 0], dtype=complex)
        return np.linalg.solve(y, drive)[2]

    def loop(self):
        """DC gain (dB), UGF (Hz) and phase margin (deg) of the loop in unity
        feedback, judged by the same rules as the loop probe."""
        hz = np.logspace(0, 10, 1001)
        found = probe.judge(hz, [self.gain(f) for f in hz])
        return found.dc_gain_db, found.ugf_mhz * 1e6, found.pm_deg


def mim_scale(corner):
    return units.mim_farads(MILLER_UNIT, MILLER_UNIT, corner) / units.mim_farads(MILLER_UNIT, MILLER_UNIT)


# ------------------------------------------------------------------------------
#  Common mode and nulling resistor
# ------------------------------------------------------------------------------

def input_range(corner, temp, vcm, node):
    """Lowest and highest input common mode of the OTA in flf_stage1: the
    filter input's share of its 100 mV shift, less the DAC current through
    the summing node's resistance at this corner and temperature."""
    scale = (units.res_high_po_ohms(node.width, node.length, corner, temp)
             / units.res_high_po_ohms(node.width, node.length))
    shift = INPUT_SHIFT * node.input_share
    return vcm - shift - DAC_CURRENT * node.ohms * scale, vcm + shift


def least_vcm(job):
    """The lowest vcm on a 10 mV grid that keeps the tail clear at the low
    end of the input range at one point."""
    design, corner, temp, node = job
    for step in range(VCM_STEPS[0], VCM_STEPS[1]):
        vcm = step / 100
        low = input_range(corner, temp, vcm, node)[0]
        if node_tail(design, corner, temp, low, node_o1(design, corner, temp, vcm)) >= TAIL_MIN + TAIL_MARGIN:
            return vcm
    return None


def choose_vcm(design, node):
    found = list(pool().map(least_vcm, [(design, c, t, node) for c, t in POINTS]))
    if None in found:
        raise ValueError(f"no vcm up to {(VCM_STEPS[1] - 1) / 100:.2f} V keeps the tail at "
                         f"{TAIL_MIN + TAIL_MARGIN:.2f} V at every point")
    return max(found)


def nulling(design, vcm):
    """Rz of two parallel units, placing the zero on the second pole at the
    point where gm6 is highest."""
    gm6 = max(gmid.lookup(NFET, "gm", L_STAGE2, node_o1(design, c, t, vcm), vcm, 0.0, c, t)
              * design.w_stage2 for c, t in POINTS)
    cc = design.miller_units * units.mim_farads(MILLER_UNIT, MILLER_UNIT)
    target = (1 + C_LOAD / cc) / gm6
    length = units.MIN_LENGTH
    while 2 * target > units.res_high_po_ohms(NULLING_WIDTH, length):
        length = snap(length + GRID)
    return length, units.res_high_po_ohms(NULLING_WIDTH, length) / 2


# ------------------------------------------------------------------------------
#  Search
# ------------------------------------------------------------------------------

def pair_ugf(job):
    design, corner, temp = job
    cc = design.miller_units * units.mim_farads(MILLER_UNIT, MILLER_UNIT) * mim_scale(corner)
    tail = node_tail(design, corner, temp, NOMINAL_VCM, NOMINAL_O1)
    gm1 = gmid.lookup(NFET, "gm", L_PAIR, NOMINAL_VCM - tail, NOMINAL_O1 - tail,
                      clip(tail, 0.0, 0.6), corner, temp) * design.w_pair
    return gm1 / (2 * math.pi * cc)


def slowest_ugf(fingers, columns):
    """Least gm1 / (2 pi Cc) over the 15 points, at vcm and a nominal
    stage-one output, where only the pair and Cc matter."""
    design = Design(fingers, STAGE2_FINGERS[0], LOAD2_RATIOS[0], columns)
    return min(pool().map(pair_ugf, [(design, c, t) for c, t in POINTS]))


def corner_figures(job):
    design, corner, temp, vcm, node, rz = job
    low, high = input_range(corner, temp, vcm, node)
    return {(corner, temp, end): point(design, corner, temp, vcm, vin, rz)
            for end, vin in (("low", low), ("mid", vcm), ("high", high))}


_pool = []


def pool():
    """Worker processes for the 15 points, each with its own loaded tables."""
    if not _pool:
        _pool.append(concurrent.futures.ProcessPoolExecutor(min(len(POINTS), os.cpu_count() or 1)))
    return _pool[0]


def evaluate(design, node, spec, vcm):
    """Every figure at the 15 points and three input levels, and the reasons
    the design misses a target, empty when it meets every one."""
    length, rz = nulling(design, vcm)
    jobs = [(design, corner, temp, vcm, node, rz) for corner, temp in POINTS]
    figures = {}
    for found in pool().map(corner_figures, jobs):
        figures.update(found)

    misses = []
    least = lambda key: min(f[key] for f in figures.values())
    fastest = max(figures.values(), key=lambda f: f["gm1_cc_hz"])
    if least("gm1_cc_hz") < UGF_TARGET:
        misses.append(f"gm1/Cc {least('gm1_cc_hz') / 1e6:.1f} MHz under {UGF_TARGET / 1e6:.0f} MHz")
    if fastest["pole2_hz"] < POLE_RATIO * fastest["gm1_cc_hz"]:
        misses.append(f"second pole {fastest['pole2_hz'] / 1e6:.0f} MHz under {POLE_RATIO} times "
                      f"the UGF of {fastest['gm1_cc_hz'] / 1e6:.0f} MHz")
    if least("ugf_hz") < spec["ugf"]:
        misses.append(f"UGF {least('ugf_hz') / 1e6:.1f} MHz")
    if least("phase_margin_deg") < spec["phase_margin"]:
        misses.append(f"phase margin {least('phase_margin_deg'):.1f} deg")
    if least("dc_gain_db") < max(spec["dc_gain"], GAIN_TARGET_DB):
        misses.append(f"DC gain {least('dc_gain_db'):.1f} dB")
    if least("tail_v") < TAIL_MIN:
        misses.append(f"tail {least('tail_v'):.3f} V")
    if design.supply * 1e3 > spec["supply_current"]:
        misses.append(f"supply current {design.supply * 1e3:.3f} mA")
    return length, rz, figures, misses


def size(spec, node, log=print):
    """A designer's order: the pair and Cc for the UGF at the slowest point,
    vcm for the tail at the low end of the input range, then the least
    stage-two current that meets the second pole, the phase margin and the
    gain at every point, the stage-two device with the higher worst-case
    gain breaking a tie."""
    pairs = []
    for columns in MILLER_COLUMNS:
        for fingers in PAIR_FINGERS:
            ugf = slowest_ugf(fingers, columns)
            log(f"sizing: Cc of {2 * columns} units, pair of {fingers} fingers: "
                f"UGF {ugf / 1e6:.1f} MHz at the slowest point")
            if ugf >= UGF_TARGET:
                pairs.append((fingers, columns))
                break
    if not pairs:
        raise ValueError(f"no pair and Cc in the search reach {UGF_TARGET / 1e6:.0f} MHz")

    found = []
    for fingers, columns in pairs:
        vcm = choose_vcm(Design(fingers, STAGE2_FINGERS[0], LOAD2_RATIOS[0], columns), node)
        log(f"sizing: pair of {fingers} fingers, Cc of {2 * columns} units: vcm {vcm:.2f} V")
        for fingers2 in STAGE2_FINGERS:
            for ratio in LOAD2_RATIOS:
                design = Design(fingers, fingers2, ratio, columns)
                length, rz, figures, misses = evaluate(design, node, spec, vcm)
                log(f"sizing: stage two of {fingers2} fingers, loads 1:{ratio}, "
                    f"{design.supply * 1e3:.3f} mA: " + ("meets every target" if not misses else "; ".join(misses)))
                if not misses:
                    gain = min(f["dc_gain_db"] for f in figures.values())
                    found.append(((design.supply, -gain), design, vcm, length, rz, figures))
                    break
    if not found:
        raise ValueError("no design in the search meets every target")
    _, design, vcm, length, rz, figures = pick(found)
    return design, vcm, length, rz, figures


def pick(found):
    """The least supply current, then the highest worst-case gain."""
    return min(found, key=lambda item: item[0])


# ------------------------------------------------------------------------------
#  Record
# ------------------------------------------------------------------------------

FALSE_STATE = ("A pull-down of one tail unit on each stage-one output, in a pair of its own "
               "biased from the tail mirror, holds both outputs low when the input pair is "
               "off, so stage two lets its outputs rise and the pair turns on. The all-low "
               "state of unity-gain feedback has no operating point.")


def cells_of(design, length):
    """Parameters of every primitive of ota_miller, as glelayout.blocks.ota reads them."""
    ratios_tail = [round(IREF / UNIT), PAIR_UNITS, round(design.i_cmfb / UNIT), PB_UNITS]
    return {
        "pair":     dict(kind=NFET, w=W_PAIR, l=L_PAIR, fingers=design.pair_fingers),
        "tail":     dict(kind=NFET, w=W_TAIL, l=L_TAIL, ratios=ratios_tail, cascode=False,
                         unit_fingers=TAIL_FINGERS),
        "pulldown": dict(kind=NFET, w=W_TAIL, l=L_TAIL, fingers=PULLDOWN_UNITS * TAIL_FINGERS),
        "load1":    dict(kind=PFET, w=W_LOAD1, l=L_LOAD1, ratios=[1, LOAD1_RATIO, LOAD1_RATIO],
                         cascode=False, unit_fingers=LOAD1_FINGERS),
        "cmfb":     dict(kind=NFET, w=W_CMFB, l=L_CMFB, fingers=CMFB_FINGERS),
        "stage2":   dict(kind=NFET, w=W_STAGE2, l=L_STAGE2, fingers=design.stage2_fingers),
        "load2":    dict(kind=PFET, w=W_LOAD2, l=L_LOAD2, ratios=[1, design.load2_ratio, design.load2_ratio],
                         cascode=False, unit_fingers=LOAD2_FINGERS),
        "miller":   dict(width=MILLER_UNIT, height=MILLER_UNIT, columns=design.miller_columns, rows=2),
        "nulling":  dict(width=NULLING_WIDTH, length=length, count=2, connect="parallel"),
        "sense":    dict(SENSE),
        "bypass":   dict(BYPASS),
    }


def table(name, values):
    return "\n".join(records.table(name, values)) + "\n\n"


def record_text(design, vcm, length, rz, figures, node):
    text = "# written by python -m glelayout.design.sizing; do not edit\n"
    text += "# ota_miller: devices, bias, vcm and predicted figures at every point\n\n"
    cc = design.miller_units * units.mim_farads(MILLER_UNIT, MILLER_UNIT)
    text += table("ota", {
        "vcm_v": vcm, "ibias_a": IREF, "unit_a": UNIT,
        "i_pair_a": design.i_pair, "i_pulldown_a": PULLDOWN_UNITS * UNIT,
        "i_cmfb_a": design.i_cmfb, "i_pb_a": design.i_pb, "i_stage2_a": design.i_stage2,
        "supply_a": design.supply, "cc_f": cc, "rz_ohm": rz, "cl_f": C_LOAD,
        "false_state": FALSE_STATE,
    })
    for instance, params in cells_of(design, length).items():
        text += table(f"cells.{instance}", params)
    for (corner, temp, end), f in figures.items():
        low, high = input_range(corner, temp, vcm, node)
        vin = {"low": low, "mid": vcm, "high": high}[end]
        text += table(f"predicted.{corner}_{'m' if temp < 0 else ''}{abs(temp)}c_{end}", {
            "vin_cm_v": vin, "tail_v": f["tail_v"], "o1_v": f["o1_v"],
            "drain_gate_margin_v": f["drain_gate_margin_v"], "gm1_s": f["gm1_s"],
            "dc_gain_db": f["dc_gain_db"], "gm1_cc_mhz": f["gm1_cc_hz"] / 1e6,
            "ugf_mhz": f["ugf_hz"] / 1e6,
            "pole2_mhz": f["pole2_hz"] / 1e6, "phase_margin_deg": f["phase_margin_deg"],
        })
    return text


def param_text(vcm):
    return ("* written by python -m glelayout.design.sizing; do not edit\n"
            f".param vcm_v = {vcm:.6g}\n.param ibias_a = {IREF:.6g}\n")


def digest(paths):
    """SHA-256 over the contents of the files a sizing reads."""
    total = hashlib.sha256()
    for path in paths:
        with open(path, "rb") as handle:
            total.update(path.encode() + b"\0" + handle.read() + b"\0")
    return total.hexdigest()


def inputs(limits_path, filter_path):
    here = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    sources = [os.path.join(here, role, f"{name}.py") for role, name in
               (("design", "sizing"), ("design", "gmid"), ("primitives", "units"), ("primitives", "cells"))]
    tables = sorted(os.path.join(gmid.TABLES, name) for name in os.listdir(gmid.TABLES)
                    if name.endswith(".npz")) if os.path.isdir(gmid.TABLES) else []
    return sources + [limits_path, filter_path] + tables


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m glelayout.design.sizing")
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--filter", default=FILTER)
    parser.add_argument("--quiet", action="store_true")
    args = parser.parse_args(argv)

    # A copy of the project has new file times but the same contents, so the
    # record is kept when nothing it is made from has changed.
    stamp = os.path.join(args.out, "inputs.sha256")
    outputs = [os.path.join(args.out, name) for name in ("ota_miller.toml", "ota_miller.param")]
    try:
        current = digest(inputs(args.limits, args.filter))
    except OSError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    if all(os.path.isfile(path) for path in outputs) and os.path.isfile(stamp) \
            and open(stamp).read().strip() == current:
        print("sizing: inputs unchanged, record kept")
        return 0
    try:
        spec = limits(args.limits)
        node = summing_node(args.filter)
        design, vcm, length, rz, figures = size(spec, node, (lambda text: None) if args.quiet else print)
    except (ValueError, gmid.TableError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    os.makedirs(args.out, exist_ok=True)
    with open(os.path.join(args.out, "ota_miller.toml"), "w") as handle:
        handle.write(record_text(design, vcm, length, rz, figures, node))
    with open(os.path.join(args.out, "ota_miller.param"), "w") as handle:
        handle.write(param_text(vcm))
    with open(stamp, "w") as handle:
        handle.write(current + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
