# ==============================================================================
#  spice.py    ngspice decks of the views, run at tt and 27 C
# ==============================================================================

import os
import re
import shutil
import subprocess

from ..design.records import read_toml

CONFIG = os.path.join("signoff", "integrator_1v8.toml")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_LIBRARY = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined", "sky130.lib.spice")

CORNER = "tt"
TEMPERATURE = 27
VDD = 1.8

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+.0-9eE]+|nan|inf)\s*$", re.M)


class SpiceError(RuntimeError):
    pass


def settings(config=CONFIG):
    """The includes and options of the configuration's [spice] table, which
    every signoff run applies."""
    data = read_toml(config, "configuration")
    spice = data.get("spice", {})
    include = spice.get("include", [])
    return [include] if isinstance(include, str) else list(include), spice.get("options", "")


def header(cells, config=CONFIG, osdi=None):
    """Kit models at tt, 27 C and 1.8 V, the configuration's includes and
    options, then the cells. An OSDI file is loaded before the netlist is
    read."""
    if not os.path.isfile(KIT_LIBRARY):
        raise SpiceError(f"{KIT_LIBRARY}: the kit's combined library is missing")
    include, options = settings(config)
    lines = [f".lib {KIT_LIBRARY} {CORNER}", f".temp {TEMPERATURE}", f".param vdd={VDD}"]
    lines += [f".include {os.path.abspath(path)}" for path in include]
    if options:
        lines.append(f".option {options}")
    lines += [f".include {os.path.abspath(path)}" for path in cells]
    if osdi is not None:
        if not os.path.isfile(osdi):
            raise SpiceError(f"{osdi}: no compiled model; run make first")
        lines += [".control", f"pre_osdi {os.path.abspath(osdi)}", ".endc"]
    return "\n".join(lines) + "\n"


def bench(name, root="."):
    """A bench deck without its .end line, so that lines can follow it."""
    path = os.path.join(root, "benches", f"{name}.sp")
    if not os.path.isfile(path):
        raise SpiceError(f"{path}: no such bench")
    with open(path) as handle:
        return re.sub(r"^\.end\s*\Z", "", handle.read(), flags=re.M)


def run(title, text, folder):
    """Write the deck into its own folder and run ngspice there. Returns
    the printed figures; a deck that stops with an error fails."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write(f"* {title}\n{text}\n.end\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        first = errors[0] if errors else f"exit status {result.returncode}"
        raise SpiceError(f"{deck}: ngspice failed ({first.strip()})")
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}
