# ==============================================================================
#  measured.py    Record of the measured figures of a named run
# ==============================================================================

import argparse
import cmath
import csv
import json
import math
import os
import re
import sys
import tomllib

import numpy as np

from . import spice
from ..measure import fft, noise, probe, yields

RECORD = os.path.join("design", "measured.toml")
CONFIG = spice.CONFIG
RUN = os.path.join("build", "signoff", "integrator_1v8")
RUN_COMMAND = "signoff run signoff/integrator_1v8.toml"
SCHEMATIC = os.path.join("build", "signoff", "schematic-tt")
SCHEMATIC_COMMAND = "make schematic-tt"
MC500 = os.path.join("build", "signoff", "mc500")
YIELDS_COMMAND = "make mc500"
YIELDS_REPORT = os.path.join("doc", "yields.rst")
GENERATOR = "# written by python -m glelayout.views.measured; do not edit"

# Every figure is kept as signoff's table prints it, to five significant
# digits, and the comparison after a run rounds the fresh figures alike.
DIGITS = 5

# the typical point, its run folder and its place in values.csv
POINT_FOLDER = "tt_temp_27"
POINT_CORNER = "tt"
POINT_TEMP = 27.0

# plotted curves: every tenth point of the loop sweeps (ten a decade), and
# the noise point nearest each of ten a decade
LOOP_STEP = 10
NOISE_PER_DECADE = 10

# the HD3 spectrum up to this harmonic, and the level given to an empty bin
HARMONICS = 9
FLOOR_DBC = -200.0

STATUS = {"pass": "met", "fail": "missed"}
ITEM = re.compile(r"^\S+ \S+ \((?:at least|at most) \S+\) at (?P<where>[^;]+)(?:;.*)?$")


class MeasuredError(ValueError):
    pass


def printed(value):
    """A figure as the record prints it."""
    value = float(value)
    if not math.isfinite(value):
        raise MeasuredError(f"figure {value!r} is not a finite number")
    return float(f"{value:.{DIGITS}g}") + 0.0


def printed_list(values):
    return [printed(value) for value in values]


# ------------------------------------------------------------------------------
#  Run files
# ------------------------------------------------------------------------------

def read_report(run):
    path = os.path.join(run, "report.json")
    if not os.path.isfile(path):
        raise MeasuredError(f"{path}: no report; the run is missing")
    try:
        with open(path) as handle:
            report = json.load(handle)
        items = report["checks"]["spec"]["items"]
        figures = report["figures"]
        verdict = report["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise MeasuredError(f"{path}: not a signoff report ({error.__class__.__name__}: {error})")
    return report, items, figures, verdict


def read_values(run):
    """Rows of spec/values.csv: (row, where, value, unit, netlist)."""
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        raise MeasuredError(f"{path}: no values table")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise MeasuredError(f"{path}: the first line is not the header row,where,value,unit,netlist")
    found = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 5:
            raise MeasuredError(f"{path}, line {number}: {len(fields)} columns, 5 expected")
        try:
            value = float(fields[2])
        except ValueError:
            raise MeasuredError(f"{path}, line {number}: {fields[2]!r} is not a number")
        if not math.isfinite(value):
            raise MeasuredError(f"{path}, line {number}: {fields[2]!r} is not a finite number")
        found.append((fields[0], fields[1], value, fields[3], fields[4]))
    if not found:
        raise MeasuredError(f"{path}: no values")
    return found


def limits(config=CONFIG):
    """Every row of the configuration and the files it includes: name ->
    about, figure, unit, min, max and statistic."""
    found = {}
    seen = set()

    def load(path):
        if path in seen:
            return
        seen.add(path)
        try:
            data = spice.read_toml(path, "configuration")
        except ValueError as error:
            raise MeasuredError(str(error))
        included = data.get("include", [])
        for item in [included] if isinstance(included, str) else included:
            load(item)
        for row in data.get("spec", []):
            found[row["name"]] = {key: row.get(key) for key in
                                  ("about", "figure", "unit", "min", "max", "statistic")}
    load(config)
    return found


def where_key(where):
    """A corner point as (corner, sorted parameters), with the corner's own
    27 C where no temperature is named and samples kept apart."""
    words = where.replace(",", " ").split()
    if not words:
        raise MeasuredError("a values row has no corner point")
    params = {"temp": POINT_TEMP}
    rest = []
    for word in words[1:]:
        name, equals, text = word.partition("=")
        if not equals:
            rest.append(word)
            continue
        try:
            params[name] = float(text)
        except ValueError:
            raise MeasuredError(f"corner point {where!r}: {word!r} is not a number")
    return words[0], tuple(sorted(params.items())), tuple(rest)


def typical(key):
    corner, params, rest = key
    return corner == POINT_CORNER and dict(params)["temp"] == POINT_TEMP and not rest


# ------------------------------------------------------------------------------
#  Specification rows
# ------------------------------------------------------------------------------

def rows(items, figures, values, limits):
    found = []
    for item in items:
        name = item.get("name")
        if name == "corners":
            continue
        if name not in limits:
            raise MeasuredError(f"the report holds row {name!r}, which the configuration lacks")
        row = limits[name]
        key = f"spec.{name}"
        if key not in figures:
            raise MeasuredError(f"the report has no figure {key}")
        match = ITEM.match(item.get("text", ""))
        if not match:
            raise MeasuredError(f"row {name}: the report's text {item.get('text')!r} names no worst point")
        if item.get("status") not in STATUS:
            raise MeasuredError(f"row {name}: status {item.get('status')!r} is neither pass nor fail")
        own = [value for row_name, _, value, _, _ in values if row_name == name]
        if not own:
            raise MeasuredError(f"row {name}: no value in the values table")
        worst = printed(figures[key]["value"] if isinstance(figures[key], dict) else figures[key])
        entry = {"name": name, "about": row["about"] or name, "figure": row["figure"], "unit": row["unit"] or ""}
        if row["min"] is not None:
            entry["min"] = float(row["min"])
            margin = worst - row["min"]
        else:
            entry["max"] = float(row["max"])
            margin = row["max"] - worst
        if row["statistic"]:
            entry["statistic"] = row["statistic"]
        entry.update(worst=worst, where=match.group("where").strip(), margin=printed(margin),
                     least=printed(min(own)), greatest=printed(max(own)), points=len(own),
                     status=STATUS[item["status"]])
        found.append(entry)
    if not found:
        raise MeasuredError("the report holds no specification row")
    return found


def points(layout_values, schematic_values):
    """Each row's figures at tt and 27 C on the schematic and after
    extraction, wherever both runs printed one."""
    schematic = {}
    for name, where, value, _, _ in schematic_values:
        schematic[(name, where_key(where))] = value
    found = []
    for name, where, value, _, _ in layout_values:
        key = where_key(where)
        if not typical(key) or (name, key) not in schematic:
            continue
        found.append({"row": name, "where": where, "schematic": printed(schematic[(name, key)]),
                      "layout": printed(value)})
    if not found:
        raise MeasuredError("the schematic run and the named run share no point at tt and 27 C")
    return found


# ------------------------------------------------------------------------------
#  Curves at tt and 27 C
# ------------------------------------------------------------------------------

def point_folder(run, bench):
    folder = os.path.join(run, "spec", bench, POINT_FOLDER)
    if not os.path.isdir(folder):
        raise MeasuredError(f"{folder}: no {bench} run at tt and 27 C")
    return folder


def loop(run, bench):
    path = os.path.join(point_folder(run, bench), probe.DATA)
    try:
        hz, tv, ti = probe.read(path)
        ratios = [probe.combine(v, i) for v, i in zip(tv, ti)]
        figures = probe.judge(hz, ratios)
    except probe.ProbeError as error:
        raise MeasuredError(str(error))
    gain = [20 * math.log10(abs(t)) for t in ratios]
    phase = probe.unwrap([math.degrees(cmath.phase(t)) for t in ratios])
    keep = range(0, len(hz), LOOP_STEP)
    return {"dc_gain_db": printed(figures.dc_gain_db), "ugf_mhz": printed(figures.ugf_mhz),
            "pm_deg": printed(figures.pm_deg), "gm_db": printed(figures.gm_db),
            "frequency_hz": printed_list(hz[k] for k in keep),
            "gain_db": printed_list(gain[k] for k in keep),
            "phase_deg": printed_list(phase[k] for k in keep)}


def spectrum(run):
    path = os.path.join(point_folder(run, "noise"), noise.DATA)
    try:
        hz, density = noise.read(path)
        figures = noise.judge(hz, density)
    except noise.NoiseError as error:
        raise MeasuredError(str(error))
    hz = np.asarray(hz)
    decades = math.log10(hz[-1] / hz[0])
    targets = hz[0] * 10 ** (np.arange(int(decades * NOISE_PER_DECADE) + 1) / NOISE_PER_DECADE)
    picked = sorted({int(np.argmin(np.abs(np.log(hz / target)))) for target in targets} | {len(hz) - 1})
    return {"vn_uv": printed(figures.vn_uv), "dr_db": printed(figures.dr_db),
            "frequency_hz": printed_list(hz[k] for k in picked),
            "density_nv": printed_list(density[k] * 1e9 for k in picked)}


def distortion(run):
    folder = point_folder(run, "hd3")
    try:
        setup = fft.read_setup(os.path.join(folder, fft.SETUP))
        time, value = fft.read_data(os.path.join(folder, fft.DATA))
        figures = fft.judge(time, value, setup["f_hz"], setup["periods"], setup["settle_us"] * 1e-6,
                            setup["target_vpp"])
        start, end = fft.window(time, setup["f_hz"], setup["periods"], setup["settle_us"] * 1e-6)
    except fft.FftError as error:
        raise MeasuredError(str(error))
    periods = round(setup["periods"])
    count = periods * fft.GRID_PER_PERIOD
    grid = start + (end - start) * np.arange(count) / count
    amplitude = fft.amplitudes(fft.resample(time, value, grid))
    bins = range(1, HARMONICS * periods + 1)
    level = [20 * math.log10(amplitude[k] / amplitude[periods]) if amplitude[k] > 0 else FLOOR_DBC
             for k in bins]
    return {"hd3_dbc": printed(figures.hd3_dbc), "hd2_dbc": printed(figures.hd2_dbc),
            "vout_vpp": printed(figures.vout_vpp),
            "frequency_hz": printed_list(k * setup["f_hz"] / periods for k in bins),
            "level_dbc": printed_list(max(v, FLOOR_DBC) for v in level)}


def areas(figures):
    found = {}
    for key, figure in sorted(figures.items()):
        if key.endswith(".area_um2"):
            value = figure["value"] if isinstance(figure, dict) else figure
            found[key[:-len(".area_um2")]] = printed(value)
    if not found:
        raise MeasuredError("the report holds no cell area")
    return found


# ------------------------------------------------------------------------------
#  The extracted OTA beyond the benches
# ------------------------------------------------------------------------------

# No bench of the run measures the input capacitance or the output limits,
# so both are measured here on the run's own extracted OTA. Cin is the
# admittance of each input at 500 kHz, the band edge, with the loop closed
# at DC only. The limits are each output with the CMFB input driven 0.3 V
# off vcm, which drives both outputs to one rail.
INPUT_DECK = """Vdd  vdd 0 {vdd}
Vss  vss 0 0
Vcm  vcm 0 {vcm_v}
Iref vdd ibias {ibias_a}
Vdrivep drivep 0 dc 0 ac 0.5
Vdriven driven 0 dc 0 ac 0.5 180
Einp inpx drivep fbn 0 1
Einn innx driven fbp 0 1
Vsensep inpx inp 0
Vsensen innx inn 0
Lfbp outp fbp 1G
Lfbn outn fbn 1G
Cfbp fbp 0 1
Cfbn fbn 0 1
xdut inp inn outp outn vcm cm cm ibias vdd vss ota_miller
Cloadp outp 0 1p
Cloadn outn 0 1p
.control
set num_threads=1
ac lin 1 500k 500k
let cin_p = imag(i(vsensep)/v(inp))/(2*pi*500e3)
let cin_n = imag(i(vsensen)/v(inn))/(2*pi*500e3)
print cin_p cin_n
.endc
"""

LIMIT_DECK = """Vdd  vdd 0 {vdd}
Vss  vss 0 0
Vcm  vcm 0 {vcm_v}
Iref vdd ibias {ibias_a}
Vcmi cmi vcm 0
xdut vcm vcm outp outn vcm cms cmi ibias vdd vss ota_miller
Cloadp outp 0 1p
Cloadn outn 0 1p
.control
set num_threads=1
dc vcmi -0.3 0.3 0.6
let high_p = vecmax(v(outp))
let high_n = vecmax(v(outn))
let low_p = vecmin(v(outp))
let low_n = vecmin(v(outn))
print high_p high_n low_p low_n
.endc
"""


def characterise(run, work, osdi=None):
    netlist = os.path.join(run, "netlists", "ota_miller.spice")
    if not os.path.isfile(netlist):
        raise MeasuredError(f"{netlist}: no extracted OTA in the run")
    try:
        head = spice.header([netlist], osdi=osdi)
        capacitance = spice.run("ota_miller input capacitance at tt, 27 C", head + INPUT_DECK,
                                os.path.join(work, "input"))
        limit = spice.run("ota_miller output limits at tt, 27 C", head + LIMIT_DECK,
                          os.path.join(work, "limits"))
    except spice.SpiceError as error:
        raise MeasuredError(str(error))
    found = dict(capacitance, **limit)
    for name in ("cin_p", "cin_n", "high_p", "high_n", "low_p", "low_n"):
        if name not in found:
            raise MeasuredError(f"the characterisation of the extracted OTA printed no {name}")
    return {"cin_ff": printed((found["cin_p"] + found["cin_n"]) / 2 * 1e15),
            "high_v": printed(min(found["high_p"], found["high_n"])),
            "low_v": printed(max(found["low_p"], found["low_n"]))}


# ------------------------------------------------------------------------------
#  500-sample yields
# ------------------------------------------------------------------------------

def list_tables(text):
    """Rows of every list-table in a reStructuredText document, each a list
    of its cells' text with the lines joined."""
    tables = []
    for block in re.split(r"^\.\. list-table::.*$", text, flags=re.M)[1:]:
        body = re.split(r"\n(?=\S)", block, maxsplit=1)[0]
        table = []
        for row in re.split(r"^\s*\* - ", body, flags=re.M)[1:]:
            cells = re.split(r"^\s*- ", row, flags=re.M)
            table.append([" ".join(cell.split()) for cell in cells])
        tables.append(table)
    return tables


def yields_from_report(path=YIELDS_REPORT):
    if not os.path.isfile(path):
        raise MeasuredError(f"{path}: no yields report and no {MC500} run")
    with open(path) as handle:
        tables = list_tables(handle.read())
    header = ["Row", "Figure", "Limit", "Samples", "Yield", "Worst sample"]
    for table in tables:
        if table and table[0] == header:
            found = []
            for cells in table[1:]:
                if len(cells) != len(header):
                    raise MeasuredError(f"{path}: a yields row of {len(cells)} cells, {len(header)} expected")
                found.append(dict(zip(("rows", "figure", "limit", "samples", "yield", "worst"), cells)))
            if found:
                return found
    raise MeasuredError(f"{path}: no yields table with the columns {', '.join(header)}")


def yields_from_run(run=MC500, config=CONFIG):
    try:
        rows = yields.rows(config)
        result = yields.tally(rows, run, 500)
    except yields.YieldError as error:
        raise MeasuredError(str(error))
    units = limits(config)
    found = []
    for name, (met, runs, worst) in sorted(result.items()):
        bench, figure, low, high, statistic = rows[name]
        unit = units[name]["unit"] or ""
        limit = f"at least {low:g} {unit}" if low is not None else f"at most {high:g} {unit}"
        share = f"{statistic} {'met' if met else 'unmet'}" if statistic else f"{100 * met / runs:.3g} %"
        found.append({"rows": name, "figure": f"{bench}.{figure}", "limit": limit, "samples": str(runs),
                      "yield": share, "worst": f"{printed(worst):g} {unit}"})
    return found


def sample_yields():
    if os.path.isdir(MC500):
        return {"command": YIELDS_COMMAND, "source": MC500, "rows": yields_from_run()}
    return {"command": YIELDS_COMMAND, "source": 'the report "Yields over 500 samples"',
            "rows": yields_from_report()}


# ------------------------------------------------------------------------------
#  Record
# ------------------------------------------------------------------------------

def measure(run=RUN, schematic=SCHEMATIC, config=CONFIG, work=None):
    """Everything the record holds that a run gives, yields aside."""
    _, items, figures, verdict = read_report(run)
    values = read_values(run)
    table = limits(config)
    return {
        "run": {"command": RUN_COMMAND, "verdict": verdict},
        "schematic": {"command": SCHEMATIC_COMMAND},
        "ota": characterise(run, work or os.path.join("build", "views", "characterise")),
        "loop": loop(run, "loopgain"),
        "cm_loop": loop(run, "cmloop"),
        "noise": spectrum(run),
        "hd3": distortion(run),
        "area_um2": areas(figures),
        "row": rows(items, figures, values, table),
        "point": points(values, read_values(schematic)),
    }


def record(run=RUN, schematic=SCHEMATIC, config=CONFIG, work=None):
    found = measure(run, schematic, config, work)
    found["yields"] = sample_yields()
    return found


# ------------------------------------------------------------------------------
#  Text
# ------------------------------------------------------------------------------

def value_text(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        text = f"{value:.{DIGITS}g}"
        return text if ("e" in text or "." in text or "n" in text) else text + ".0"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    raise MeasuredError(f"record value {value!r} has no TOML form here")


def list_text(values, indent="    ", per_line=8):
    texts = [value_text(value) for value in values]
    if len(texts) <= per_line:
        return "[" + ", ".join(texts) + "]"
    lines = [indent + ", ".join(texts[k:k + per_line]) + "," for k in range(0, len(texts), per_line)]
    return "[\n" + "\n".join(lines) + "\n]"


def table_text(name, values, array=False):
    lines = [f"[[{name}]]" if array else f"[{name}]"]
    width = max(len(key) for key in values)
    for key, value in values.items():
        text = list_text(value) if isinstance(value, list) else value_text(value)
        lines.append(f"{key.ljust(width)} = {text}")
    return lines


def text(found):
    lines = [GENERATOR,
             "# Figures of ota_miller and flf_stage1 from the named runs, to five significant",
             "# digits; the curves are at tt and 27 C after extraction.", ""]
    for section, values in found.items():
        if isinstance(values, list):
            for entry in values:
                lines += table_text(section, entry, array=True) + [""]
            continue
        plain = {key: value for key, value in values.items() if not isinstance(value, list)
                 or not value or not isinstance(value[0], dict)}
        lines += table_text(section, plain) + [""]
        for key, value in values.items():
            if key not in plain:
                for entry in value:
                    lines += table_text(f"{section}.{key}", entry, array=True) + [""]
    return "\n".join(lines[:-1]) + "\n"


def write(found, path=RECORD):
    body = text(found)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as handle:
        handle.write(body)
    return path


SECTIONS = ("run", "schematic", "ota", "loop", "cm_loop", "noise", "hd3", "area_um2", "row", "point", "yields")
CURVES = {"loop": ("frequency_hz", "gain_db", "phase_deg"), "cm_loop": ("frequency_hz", "gain_db", "phase_deg"),
          "noise": ("frequency_hz", "density_nv"), "hd3": ("frequency_hz", "level_dbc")}


def read(path=RECORD):
    """The committed record, with every section and curve checked."""
    if not os.path.isfile(path):
        raise MeasuredError(f"{path}: no measured record; make datasheet writes it from a run")
    with open(path, "rb") as handle:
        try:
            found = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise MeasuredError(f"{path}: the measured record cannot be read ({error})")
    missing = [section for section in SECTIONS if section not in found]
    if missing:
        raise MeasuredError(f"{path}: no {', '.join(missing)} in the measured record")
    for section, names in CURVES.items():
        curve = found[section]
        lengths = {len(curve.get(name, [])) for name in names}
        if len(lengths) != 1 or 0 in lengths:
            raise MeasuredError(f"{path}: the {section} curve's {', '.join(names)} are missing or of unequal length")
        if any(not isinstance(v, (int, float)) or not math.isfinite(v) for name in names for v in curve[name]):
            raise MeasuredError(f"{path}: the {section} curve holds a value that is not a finite number")
    for row in found["row"]:
        for key in ("name", "about", "worst", "where", "margin", "status"):
            if key not in row:
                raise MeasuredError(f"{path}: a row has no {key}")
        if ("min" in row) == ("max" in row):
            raise MeasuredError(f"{path}: row {row['name']} needs exactly one of min and max")
    return found


# ------------------------------------------------------------------------------
#  Comparison with a fresh run
# ------------------------------------------------------------------------------

def entry_key(entry):
    """The name of a row, or the row and point of a point, that lists of
    entries are matched by."""
    if isinstance(entry, dict) and "row" in entry and "where" in entry:
        return f"{entry['row']} at {entry['where']}"
    if isinstance(entry, dict) and "name" in entry:
        return entry["name"]
    return None


def differences(committed, fresh, path=""):
    """Every place where two records differ, as one line each. Named
    entries are matched by name, other lists by position."""
    found = []
    if isinstance(committed, dict) and isinstance(fresh, dict):
        for key in list(committed) + [k for k in fresh if k not in committed]:
            where = f"{path}.{key}" if path else key
            if key not in fresh:
                found.append(f"{where} is in the record but not in the run")
            elif key not in committed:
                found.append(f"{where} is in the run but not in the record")
            else:
                found += differences(committed[key], fresh[key], where)
    elif isinstance(committed, list) and isinstance(fresh, list):
        keys = [entry_key(entry) for entry in committed + fresh]
        if committed and fresh and None not in keys:
            ours = {entry_key(entry): entry for entry in committed}
            theirs = {entry_key(entry): entry for entry in fresh}
            found += differences(ours, theirs, path)
        elif len(committed) != len(fresh):
            found.append(f"{path} holds {len(committed)} entries in the record and {len(fresh)} in the run")
        else:
            for k, (a, b) in enumerate(zip(committed, fresh)):
                found += differences(a, b, f"{path}[{k}]")
    elif committed != fresh:
        found.append(f"{path} is {committed!r} in the record and {fresh!r} in the run")
    return found


def compare(path=RECORD, run=RUN, schematic=SCHEMATIC, config=CONFIG, work=None):
    committed = read(path)
    committed.pop("yields")
    fresh = json.loads(json.dumps(measure(run, schematic, config, work)))
    return differences(committed, fresh)


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m glelayout.views.measured")
    parser.add_argument("action", choices=("write", "compare"),
                        help="write: the record from the runs; compare: the record against the runs")
    parser.add_argument("--record", default=RECORD)
    parser.add_argument("--run", default=RUN)
    parser.add_argument("--schematic", default=SCHEMATIC)
    parser.add_argument("--config", default=CONFIG)
    args = parser.parse_args(argv)
    prog = "glelayout.views.measured"
    try:
        if args.action == "write":
            write(record(args.run, args.schematic, args.config), args.record)
            print(f"{prog}: {args.record} written from {args.run} and {args.schematic}")
            return 0
        found = compare(args.record, args.run, args.schematic, args.config)
    except (MeasuredError, ValueError) as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1
    if found:
        more = f" (and {len(found) - 1} more)" if len(found) > 1 else ""
        print(f"{prog}: {args.record} is stale against {args.run}: {found[0]}{more}", file=sys.stderr)
        return 1
    print(f"{prog}: {args.record} equals {args.run} and {args.schematic} to the printed digit")
    return 0


if __name__ == "__main__":
    sys.exit(main())
