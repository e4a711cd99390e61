# ==============================================================================
#  gmid.py    gm/ID tables of nfet_01v8 and pfet_01v8
# ==============================================================================

import argparse
import hashlib
import json
import math
import numbers
import os
import re
import subprocess
import sys
import zipfile
import zlib
from concurrent.futures import ThreadPoolExecutor, as_completed

import numpy as np
from scipy import interpolate, optimize

# ------------------------------------------------------------------------------
#  Grid
# ------------------------------------------------------------------------------

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_LIBRARY = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined", "sky130.lib.spice")

DEVICES = ("nfet_01v8", "pfet_01v8")
CORNERS = ("tt", "ff", "ss", "fs", "sf")
TEMPS = (-40, 27, 125)

LENGTHS = (0.15, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 4.0)     # um
VGS_STEP = 0.01                                                # V
VGS = tuple(round(k * VGS_STEP, 2) for k in range(181))        # 0 to 1.8 V
VDS = (0.1, 0.2, 0.4, 0.9, 1.8)                                # V
VSB = (0.0, 0.15, 0.3, 0.45, 0.6)                              # V
WIDTH = 2.0                                                    # um, one finger

AXES = ("l", "vds", "vsb", "vgs")

QUANTITIES = {
    "id":  "A/um",
    "gm":  "S/um",
    "gds": "S/um",
    "gmb": "S/um",
    "cgg": "F/um",
    "cgs": "F/um",
    "cgd": "F/um",
    "cdd": "F/um",
    "vth": "V",
}

QUANTITIES_INDEX = {key: index for index, key in enumerate(QUANTITIES)}

DERIVED = {
    "gm_id":  "1/V",
    "gm_gds": "V/V",
    "ft":     "Hz",
}

# ngspice instance parameters read for each device, from which the table
# quantities are formed in quantities_from_sweep
READ = ("id", "gm", "gds", "gmbs", "vth", "cgg", "cgs", "cgd", "cdd",
        "cgso", "cgdo", "cgbo", "capbd")

FORMAT = "glelayout-gmid-1"
TABLES = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))),
                      "build", "gmid")

SIGNS = ("pfet_01v8 tables use |VGS|, |VDS| and |VSB| as axes and hold magnitudes, "
         "so both devices read with positive numbers")

CAPACITANCES = ("cgg = dQg/dVg, cgs = -dQg/dVs, cgd = -dQg/dVd and cdd = dQd/dVd, "
                "each the BSIM4 intrinsic value plus overlap (cgg adds cgso, cgdo and cgbo, "
                "cgs adds cgso, cgd and cdd add cgdo), and cdd adds the drain junction "
                "capbd, which at the kit's default AD = PD = 0 is the gate-edge sidewall only")


class TableError(Exception):
    """A gm/ID table that is missing, truncated or does not hold what it should."""


# ------------------------------------------------------------------------------
#  Checks on parameters
# ------------------------------------------------------------------------------

def check_choice(name, value, choices):
    if value not in choices:
        raise ValueError(f"{name} {value!r} is unknown; use one of {', '.join(str(c) for c in choices)}")


def check_number(name, value, unit=""):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} {value!r}{unit} is not a finite number")


def check_length(l, lengths):
    check_number("L", l, " um")
    for index, value in enumerate(lengths):
        if abs(l - value) < 1e-9:
            return index
    raise ValueError(f"L {l:g} um is not in the table; use one of "
                     f"{', '.join(f'{v:g}' for v in lengths)} um")


def check_on_axis(name, values, low, high):
    """Raise unless every value lies on [low, high] (V)."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name.upper()} {values!r} is not a number or a list of numbers") from None
    if array.size == 0:
        raise ValueError(f"{name.upper()} holds no value")
    for value in array.ravel():
        if not math.isfinite(value):
            raise ValueError(f"{name.upper()} {value!r} V is not a finite number")
        if value < low - 1e-12 or value > high + 1e-12:
            raise ValueError(f"{name.upper()} {value:g} V is off the table; "
                             f"its {name.upper()} axis spans {low:g} to {high:g} V")
    return array


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------

def model_name(device):
    return f"sky130_fd_pr__{device}"


def instance(device, index):
    """ngspice name of the BSIM4 device inside subcircuit instance index."""
    return f"m.x{device[0]}{index}.m{model_name(device)}"


def deck(corner, temp, devices=DEVICES, lengths=LENGTHS, raw="sweep.raw", library=KIT_LIBRARY):
    """One ngspice deck sweeping every length of every device at one corner."""
    lines = [f"* gmid: {', '.join(devices)} at {corner} and {temp} C",
             f".lib {library} {corner}",
             f".temp {temp}",
             "",
             "* axes",
             "Vgs g 0 0",
             "Vds d 0 0",
             "Vsb sb 0 0",
             ""]

    # Every source is 0 V, the nfet bulk sits at -VSB and the pfet is the
    # mirror image, so one sweep of Vgs drives both devices.
    wiring = {"nfet_01v8": ("d", "g", "nb", ["Enb nb 0 sb 0 -1"]),
              "pfet_01v8": ("pd", "pg", "sb", ["Epd pd 0 d 0 -1", "Epg pg 0 g 0 -1"])}
    for device in devices:
        drain, gate, bulk, sources = wiring[device]
        lines.append(f"* {device}")
        lines += sources
        for index, l in enumerate(lengths):
            lines.append(f"X{device[0]}{index} {drain} {gate} 0 {bulk} {model_name(device)} "
                         f"w={WIDTH:g} l={l:g}")
        lines.append("")

    lines += [".control", "set num_threads=1", "set filetype=binary", "set appendwrite"]
    for device in devices:
        for index in range(len(lengths)):
            name = instance(device, index)
            lines.append("save " + " ".join(f"@{name}[{key}]" for key in READ))

    # one sweep per (VDS, VSB) pair, appended to one raw file in loop order
    for vds in VDS:
        for vsb in VSB:
            lines.append(f"alter Vds dc = {vds:g}")
            lines.append(f"alter Vsb dc = {vsb:g}")
            lines.append(f"dc Vgs {VGS[0]:g} {VGS[-1]:g} {VGS_STEP:g}")
            lines.append(f"write {raw}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
#  Raw file
# ------------------------------------------------------------------------------

def read_raw(path):
    """Plots of an ngspice binary raw file, each a dict of vector name to array.
    ngspice writes a device quantity as i(@m...[id]) or v(@m...[vth]), and the
    wrapper is dropped here."""
    with open(path, "rb") as handle:
        data = handle.read()
    plots = []
    position = 0
    while position < len(data):
        marker = data.find(b"Binary:\n", position)
        if marker < 0:
            raise TableError(f"{path}: no 'Binary:' line after byte {position}")
        header = data[position:marker].decode("ascii", "replace").splitlines()
        fields = {}
        names = []
        in_variables = False
        for line in header:
            if in_variables:
                parts = line.split()
                if len(parts) >= 2 and parts[0].isdigit():
                    names.append(re.sub(r"^[iv]\((.*)\)$", r"\1", parts[1]))
                    continue
                in_variables = False
            key, _, value = line.partition(":")
            if key == "Variables":
                in_variables = True
            else:
                fields[key.strip()] = value.strip()
        try:
            count = int(fields["No. Variables"])
            points = int(fields["No. Points"])
        except (KeyError, ValueError):
            raise TableError(f"{path}: plot at byte {position} has no variable or point count")
        if fields.get("Flags") != "real" or len(names) != count:
            raise TableError(f"{path}: plot at byte {position} is not {count} real vectors")
        start = marker + len(b"Binary:\n")
        end = start + 8 * count * points
        if end > len(data):
            raise TableError(f"{path}: plot at byte {position} is cut short")
        values = np.frombuffer(data[start:end], dtype="<f8").reshape(points, count)
        plots.append({name: values[:, k] for k, name in enumerate(names)})
        position = end
    return plots


# ------------------------------------------------------------------------------
#  Sweeps
# ------------------------------------------------------------------------------

def quantities_from_sweep(plot, device, index):
    """Table quantities of one instance over one VGS sweep, per um of width."""
    name = instance(device, index)

    def read(key):
        vector = plot.get(f"@{name}[{key}]")
        if vector is None:
            raise TableError(f"ngspice wrote no vector @{name}[{key}]")
        return vector

    # ngspice reports a pfet with n-type signs (ID, gm, gds, gmbs and vth
    # positive in normal use), so its values are stored as they come.
    values = {
        "id":  read("id"),
        "gm":  read("gm"),
        "gds": read("gds"),
        "gmb": read("gmbs"),
        "cgg": read("cgg") + read("cgso") + read("cgdo") + read("cgbo"),
        "cgs": -read("cgs") + read("cgso"),
        "cgd": -read("cgd") + read("cgdo"),
        "cdd": read("cdd") + read("cgdo") + read("capbd"),
        "vth": read("vth"),
    }
    return {key: value / WIDTH if key != "vth" else value for key, value in values.items()}


def run_folder(out, corner, temp):
    return os.path.join(out, "run", f"{corner}_{temp}")


def sweep(corner, temp, out, devices=DEVICES, lengths=LENGTHS, library=KIT_LIBRARY):
    """Run one ngspice deck and return {device: data}, data indexed
    [quantity, l, vds, vsb, vgs] in the order of QUANTITIES."""
    library = os.path.abspath(library)
    folder = run_folder(out, corner, temp)
    os.makedirs(folder, exist_ok=True)
    raw = os.path.join(folder, "sweep.raw")
    if os.path.exists(raw):
        os.remove(raw)
    deck_path = os.path.join(folder, "sweep.sp")
    with open(deck_path, "w") as handle:
        handle.write(deck(corner, temp, devices, lengths, "sweep.raw", library))

    log_path = os.path.join(folder, "ngspice.log")
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    with open(log_path) as handle:
        log_text = handle.read()
    errors = [line for line in log_text.splitlines() if re.search(r"\berror\b", line, re.I)]
    if status != 0 or errors:
        detail = errors[0] if errors else f"exit status {status}"
        raise TableError(f"{log_path}: ngspice failed at {corner} {temp} C ({detail})")
    if not os.path.exists(raw):
        raise TableError(f"{log_path}: ngspice wrote no {raw}")

    plots = read_raw(raw)
    expected = len(VDS) * len(VSB)
    if len(plots) != expected:
        raise TableError(f"{raw}: {len(plots)} sweeps, expected {expected}")

    tables = {}
    for device in devices:
        data = np.empty((len(QUANTITIES), len(lengths), len(VDS), len(VSB), len(VGS)))
        for number, plot in enumerate(plots):
            row, column = divmod(number, len(VSB))
            scale = plot.get("v-sweep")
            if scale is None or len(scale) != len(VGS) or np.max(np.abs(scale - VGS)) > 1e-6:
                raise TableError(f"{raw}: sweep {number + 1} does not run over the VGS axis")
            for index in range(len(lengths)):
                values = quantities_from_sweep(plot, device, index)
                for q, key in enumerate(QUANTITIES):
                    data[q, index, row, column] = values[key]
        if not np.all(np.isfinite(data)):
            raise TableError(f"{raw}: {device} holds a value that is not finite")
        tables[device] = data
    os.remove(raw)
    return tables


# ------------------------------------------------------------------------------
#  Table files
# ------------------------------------------------------------------------------

def table_path(device, corner, temp, folder=None):
    return os.path.join(folder or TABLES, f"{device}_{corner}_{temp}.npz")


def digest(path):
    with open(path, "rb") as handle:
        return hashlib.sha256(handle.read()).hexdigest()


def kit_inputs(corner, library=KIT_LIBRARY):
    """Kit files a sweep reads for its FETs, with their SHA-256."""
    root = os.path.dirname(os.path.realpath(library))
    paths = [os.path.realpath(library),
             os.path.join(root, "continuous", "models_fet.spice"),
             os.path.join(root, "continuous", f"parameters_fet_{corner}.spice")]
    return {path: digest(path) for path in paths}


def ngspice_version():
    text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    found = re.search(r"ngspice-(\S+)", text)
    return found.group(1) if found else "unknown"


def write_table(path, device, corner, temp, lengths, data, inputs, version, library=KIT_LIBRARY):
    header = {
        "format": FORMAT,
        "generator": "glelayout/design/gmid.py",
        "kit": os.path.realpath(library),
        "device": device,
        "model": model_name(device),
        "corner": corner,
        "temp": temp,
        "width": WIDTH,
        "axes": list(AXES),
        "quantities": list(QUANTITIES),
        "units": dict(QUANTITIES, l="um", vds="V", vsb="V", vgs="V"),
        "signs": SIGNS,
        "capacitances": CAPACITANCES,
        "ngspice": version,
        "inputs": inputs,
    }

    # Write beside the target and rename, so a killed build never leaves a
    # half-written table under the final name.
    partial = path + ".part"
    with open(partial, "wb") as handle:
        np.savez_compressed(handle, header=np.array(json.dumps(header)),
                            l=np.array(lengths, dtype=float),
                            vds=np.array(VDS), vsb=np.array(VSB), vgs=np.array(VGS),
                            data=data)
    os.replace(partial, path)


def build(out=TABLES, devices=DEVICES, corners=CORNERS, temps=TEMPS, lengths=LENGTHS,
          jobs=None, log=print):
    """Sweep every corner and temperature in a pool of ngspice runs and write
    one table per device, corner and temperature. Returns the table paths."""
    for device in devices:
        check_choice("device", device, DEVICES)
    for corner in corners:
        check_choice("corner", corner, CORNERS)
    for temp in temps:
        check_choice("temperature", temp, TEMPS)
    for l in lengths:
        check_length(l, LENGTHS)
    if not devices or not corners or not temps or not lengths:
        raise ValueError("a table build needs at least one device, corner, temperature and L")
    if jobs is None:
        jobs = len(os.sched_getaffinity(0))
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise ValueError(f"job count {jobs!r} is below the limit of 1")
    temps = tuple(int(temp) for temp in temps)

    library = KIT_LIBRARY
    if not os.path.isfile(library):
        raise TableError(f"{library}: the kit's combined model library is missing")
    os.makedirs(out, exist_ok=True)
    version = ngspice_version()
    runs = [(corner, temp) for corner in corners for temp in temps]
    written = []
    with ThreadPoolExecutor(max_workers=min(jobs, len(runs))) as pool:
        futures = {pool.submit(sweep, corner, temp, out, devices, lengths, library): (corner, temp)
                   for corner, temp in runs}
        for done, future in enumerate(as_completed(futures), 1):
            corner, temp = futures[future]
            try:
                tables = future.result()
            except BaseException:
                for other in futures:
                    other.cancel()
                raise
            inputs = kit_inputs(corner, library)
            inputs[os.path.abspath(__file__)] = digest(__file__)
            for device, data in tables.items():
                path = table_path(device, corner, temp, out)
                write_table(path, device, corner, temp, lengths, data, inputs, version, library)
                written.append(path)
            log(f"gmid: {done}/{len(runs)} {' '.join(devices)} {corner} {temp} C done")
    return sorted(written)


# ------------------------------------------------------------------------------
#  Loading
# ------------------------------------------------------------------------------

# ID, gm, gds and gmb span up to twelve decades along VGS and are interpolated
# as logarithms, so they must be positive throughout.
LOGARITHMIC = ("id", "gm", "gds", "gmb")

# interpolants kept per table before the cache starts again
CURVE_CACHE = 20000

HEADER_KEYS = ("format", "kit", "device", "corner", "temp", "width", "axes", "quantities")


class Table:
    """One device at one corner and temperature, as written by build."""

    def __init__(self, path, device=None, corner=None, temp=None):
        self.path = path
        if not os.path.isfile(path):
            raise TableError(f"{path}: gm/ID table is missing; `make` builds the tables in build/gmid")
        try:
            with np.load(path, allow_pickle=False) as archive:
                members = {key: archive[key] for key in archive.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error) as error:
            raise TableError(f"{path}: gm/ID table is unreadable ({error})") from None

        def fail(reason):
            raise TableError(f"{path}: {reason}")

        for key in ("header",) + AXES + ("data",):
            if key not in members:
                fail(f"no '{key}' array")
        try:
            header = json.loads(str(members["header"]))
        except ValueError:
            fail("header is not JSON")
        if not isinstance(header, dict) or any(key not in header for key in HEADER_KEYS):
            fail(f"header lacks one of {', '.join(HEADER_KEYS)}")
        if header["format"] != FORMAT:
            fail(f"format {header['format']!r} is not {FORMAT!r}")
        for key, wanted in (("device", device), ("corner", corner), ("temp", temp)):
            if wanted is not None and header[key] != wanted:
                fail(f"holds {key} {header[key]!r}, not {wanted!r}")
        if header["axes"] != list(AXES) or header["quantities"] != list(QUANTITIES):
            fail("axes or quantities differ from this version of glelayout.design.gmid")

        axes = {}
        for key in AXES:
            axis = np.asarray(members[key], dtype=float)
            if axis.ndim != 1 or axis.size < (1 if key == "l" else 2) \
                    or not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
                fail(f"axis {key} is not a rising list of numbers")
            axes[key] = axis
        data = np.asarray(members["data"], dtype=float)
        shape = (len(QUANTITIES),) + tuple(len(axes[key]) for key in AXES)
        if data.shape != shape:
            fail(f"data has shape {data.shape}, its axes need {shape}")
        if not np.all(np.isfinite(data)):
            fail("data holds a value that is not finite")
        for key in LOGARITHMIC:
            if np.any(data[QUANTITIES_INDEX[key]] <= 0):
                fail(f"{key} is not positive everywhere")

        self.header = header
        self.device = header["device"]
        self.corner = header["corner"]
        self.temp = header["temp"]
        self.kit = header["kit"]
        self.lengths = tuple(float(value) for value in axes["l"])
        self.vds = axes["vds"]
        self.vsb = axes["vsb"]
        self.vgs = axes["vgs"]
        self.data = data
        self.curves = {}
        self.domain = {key: np.log(data[index]) if key in LOGARITHMIC else data[index]
                       for key, index in QUANTITIES_INDEX.items()}

    # --------------------------------------------------------------------------
    #  Interpolation
    # --------------------------------------------------------------------------

    def check_bias(self, vds, vsb):
        check_number("VDS", vds, " V")
        check_number("VSB", vsb, " V")
        self.check_axis("vds", vds)
        self.check_axis("vsb", vsb)

    def check_axis(self, name, values):
        axis = getattr(self, name)
        try:
            return check_on_axis(name, values, axis[0], axis[-1])
        except ValueError as error:
            if self.device.startswith("p"):
                raise ValueError(f"{error}; {self.device} takes |{name.upper()}|") from None
            raise

    def curve(self, quantity, l, vds, vsb):
        """Interpolation domain of a stored quantity at every VGS node."""
        return self.along_vgs(quantity, l, vds, vsb).y

    def along_vgs(self, quantity, l, vds, vsb):
        """The interpolant in VGS at one L, VDS and VSB. A sizing asks for the
        same bias many times, so each one is kept once built."""
        key = (quantity, float(l), float(vds), float(vsb))
        if key not in self.curves:
            block = self.domain[quantity][check_length(l, self.lengths)]
            along_vds = interpolate.PchipInterpolator(self.vds, block, axis=0)(vds)
            nodes = interpolate.PchipInterpolator(self.vsb, along_vds, axis=0)(vsb)
            if len(self.curves) > CURVE_CACHE:
                self.curves.clear()
            self.curves[key] = interpolate.PchipInterpolator(self.vgs, nodes)
        return self.curves[key]

    def stored(self, quantity, l, vgs, vds, vsb):
        values = self.along_vgs(quantity, l, vds, vsb)(vgs)
        return np.exp(values) if quantity in LOGARITHMIC else values

    def value(self, quantity, l, vgs, vds, vsb=0.0):
        """quantity (unit in QUANTITIES or DERIVED) at L (um), VGS, VDS and
        VSB (V). vgs may be a number or an array; None gives the whole VGS axis."""
        check_choice("quantity", quantity, tuple(QUANTITIES) + tuple(DERIVED))
        check_length(l, self.lengths)
        self.check_bias(vds, vsb)
        if vgs is None:
            vgs = self.vgs
        elif isinstance(vgs, numbers.Real):
            check_number("VGS", vgs, " V")
        vgs_array = self.check_axis("vgs", vgs)
        scalar = np.ndim(vgs) == 0

        def get(key):
            return self.stored(key, l, vgs_array, vds, vsb)

        if quantity == "gm_id":
            result = get("gm") / get("id")
        elif quantity == "gm_gds":
            result = get("gm") / get("gds")
        elif quantity == "ft":
            result = get("gm") / (2 * math.pi * get("cgg"))
        else:
            result = get(quantity)
        return float(result) if scalar else result

    # --------------------------------------------------------------------------
    #  Inverse lookups
    # --------------------------------------------------------------------------

    def solve_vgs(self, name, unit, target, function, nodes, bias):
        """Highest VGS on the axis at which function(VGS) equals target, from
        its values at the VGS nodes."""
        difference = nodes - target
        crossings = np.nonzero(difference[:-1] * difference[1:] <= 0)[0]
        if crossings.size == 0:
            l, vds, vsb = bias
            raise ValueError(f"{name} {target:g} {unit} is out of reach; {self.device} at L {l:g} um, "
                             f"VDS {vds:g} V and VSB {vsb:g} V spans {nodes.min():.4g} to "
                             f"{nodes.max():.4g} {unit} over VGS {self.vgs[0]:g} to {self.vgs[-1]:g} V")
        k = crossings[-1]
        if difference[k + 1] == 0:
            return float(self.vgs[k + 1])
        if difference[k] == 0:
            return float(self.vgs[k])
        return float(optimize.brentq(lambda v: function(v) - target, self.vgs[k], self.vgs[k + 1],
                                     xtol=1e-9, rtol=1e-12))

    def vgs_for_id(self, l, id_w, vds, vsb=0.0):
        """VGS (V) that gives a drain current density id_w (A/um) at L, VDS and VSB."""
        check_number("ID/W", id_w, " A/um")
        if id_w <= 0:
            raise ValueError(f"ID/W {id_w:g} A/um is not above 0 A/um")
        check_length(l, self.lengths)
        self.check_bias(vds, vsb)
        current = self.along_vgs("id", l, vds, vsb)

        def density(v):
            return math.exp(current(v))

        return self.solve_vgs("ID/W", "A/um", id_w, density, np.exp(current(self.vgs)),
                              (l, vds, vsb))

    def vgs_for_gm_id(self, l, gm_id, vds, vsb=0.0):
        """VGS (V) at which gm/ID equals gm_id (1/V) at L, VDS and VSB. The
        pfet's gm/ID has a second rise in moderate inversion, so a value can
        be met at more than one VGS, and the highest of them is returned."""
        check_number("gm/ID", gm_id, " 1/V")
        if gm_id <= 0:
            raise ValueError(f"gm/ID {gm_id:g} 1/V is not above 0 1/V")
        check_length(l, self.lengths)
        self.check_bias(vds, vsb)
        gm = self.along_vgs("gm", l, vds, vsb)
        current = self.along_vgs("id", l, vds, vsb)

        def ratio(v):
            return math.exp(gm(v) - current(v))

        nodes = np.exp(gm(self.vgs) - current(self.vgs))
        return self.solve_vgs("gm/ID", "1/V", gm_id, ratio, nodes, (l, vds, vsb))


# ------------------------------------------------------------------------------
#  Lookup
# ------------------------------------------------------------------------------

_loaded = {}


def table(device, corner="tt", temp=27, tables=None):
    """Table of device at a corner and temperature, loaded once per file version."""
    check_choice("device", device, DEVICES)
    check_choice("corner", corner, CORNERS)
    check_choice("temperature", temp, TEMPS)
    temp = int(temp)
    path = table_path(device, corner, temp, tables)
    try:
        stamp = os.stat(path)
        key = (os.path.abspath(path), stamp.st_mtime_ns, stamp.st_size)
    except OSError:
        key = None
    if key is None or key not in _loaded:
        loaded = Table(path, device, corner, temp)
        if key is not None:
            _loaded[key] = loaded
        return loaded
    return _loaded[key]


def lookup(device, quantity, l, vgs=None, vds=None, vsb=0.0, corner="tt", temp=27,
           gm_id=None, tables=None):
    """quantity of device at L (um), VDS and VSB (V), and either VGS (V, a
    number or an array, the whole axis when left out) or a gm/ID (1/V)."""
    if vds is None:
        raise ValueError("VDS is not given; a lookup holds L, VDS and VSB fixed")
    if gm_id is not None and vgs is not None:
        raise ValueError("give VGS or gm/ID, not both")
    found = table(device, corner, temp, tables)
    if gm_id is not None:
        vgs = found.vgs_for_gm_id(l, gm_id, vds, vsb)
    return found.value(quantity, l, vgs, vds, vsb)


def vgs_for_id(device, l, id_w, vds, vsb=0.0, corner="tt", temp=27, tables=None):
    """VGS (V) that gives the drain current density id_w (A/um)."""
    return table(device, corner, temp, tables).vgs_for_id(l, id_w, vds, vsb)


def vgs_for_gm_id(device, l, gm_id, vds, vsb=0.0, corner="tt", temp=27, tables=None):
    """VGS (V) at which gm/ID equals gm_id (1/V), the highest where several do."""
    return table(device, corner, temp, tables).vgs_for_gm_id(l, gm_id, vds, vsb)


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m glelayout.design.gmid")
    parser.add_argument("--out", default=TABLES)
    parser.add_argument("--device", action="append", choices=DEVICES)
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--temp", action="append", type=int, choices=TEMPS)
    parser.add_argument("--length", action="append", type=float, metavar="UM")
    parser.add_argument("--jobs", type=int)
    args = parser.parse_args(argv)
    try:
        build(args.out, tuple(args.device or DEVICES), tuple(args.corner or CORNERS),
              tuple(args.temp or TEMPS), tuple(args.length or LENGTHS), args.jobs)
    except (ValueError, TableError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
