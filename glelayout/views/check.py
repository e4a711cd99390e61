# ==============================================================================
#  check.py    Symbol check: xschem's netlist against the subcircuit
# ==============================================================================

import os
import shutil
import subprocess

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
XSCHEMRC = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "xschem", "xschemrc")


class CheckError(Exception):
    """The check could not run on its input."""


# ------------------------------------------------------------------------------
#  xschem in batch
# ------------------------------------------------------------------------------

def netlist(schematic, folder, libraries):
    """xschem's SPICE netlist of a schematic, netlisted without a display
    with the kit's xschemrc and `libraries` on the symbol search path.

    xschem gets a HOME of its own under `folder` that holds an empty .xschem,
    because without that folder some batch runs exit 1 and write nothing. The
    undo buffer is kept in memory for the same reason, and the kit's rc file
    would open a TCP port for bespice, which a batch run must not do."""
    if shutil.which("xschem") is None:
        raise CheckError("xschem is not on PATH")
    for path, what in ((schematic, "schematic"), (XSCHEMRC, "xschemrc of the kit")):
        if not os.path.isfile(path):
            raise CheckError(f"{path}: no {what}")
    folder = os.path.abspath(folder)
    home = os.path.join(folder, "home")
    os.makedirs(os.path.join(home, ".xschem"), exist_ok=True)
    stem = os.path.splitext(os.path.basename(schematic))[0]
    output = os.path.join(folder, f"{stem}.spice")
    if os.path.exists(output):
        os.remove(output)

    search = "".join(f":{os.path.abspath(library)}" for library in libraries)
    tcl = ("set undo_type memory; unset -nocomplain bespice_listen_port; "
           f"append XSCHEM_LIBRARY_PATH {{{search}}}")
    command = ["xschem", "-n", "-s", "-q", "-x", "-r", "--rcfile", XSCHEMRC, "--tcl", tcl,
               "-o", folder, os.path.abspath(schematic)]
    env = dict(os.environ, HOME=home, PDK_ROOT=PDK_ROOT)
    result = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "xschem.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or not os.path.isfile(output):
        raise CheckError(f"xschem exited {result.returncode} on {schematic} "
                         f"and wrote {'a' if os.path.isfile(output) else 'no'} netlist: "
                         f"{log.strip()[-400:]}")
    with open(output) as handle:
        return handle.read()


# ------------------------------------------------------------------------------
#  SPICE text
# ------------------------------------------------------------------------------

def statements(text):
    """Lines of a SPICE text with continuations joined and comments left
    out, lower case as ngspice reads them."""
    joined = []
    for raw in text.lower().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def subckt_ports(text, name):
    found = [line.split()[2:] for line in statements(text)
             if line.startswith(".subckt ") and len(line.split()) > 1
             and line.split()[1] == name.lower()]
    if len(found) != 1:
        raise CheckError(f"the subcircuit netlist defines {name} {len(found)} times, not once")
    ports = [token for token in found[0] if "=" not in token]
    if not ports:
        raise CheckError(f"subcircuit {name} has no ports")
    return ports


def instance(text, name):
    """The nets and the subcircuit of one instance line."""
    found = [line.split() for line in statements(text) if line.split()[0] == name.lower()]
    if len(found) != 1:
        raise CheckError(f"the netlist holds instance {name} {len(found)} times, not once")
    tokens = [token for token in found[0][1:] if "=" not in token]
    if len(tokens) < 2:
        raise CheckError(f"instance {name} has no nets")
    return tokens[:-1], tokens[-1]


# ------------------------------------------------------------------------------
#  Checks
# ------------------------------------------------------------------------------

def pin_order_faults(netlisted, name, cell_netlist, cell):
    """Where the instance `name` that xschem netlisted differs from the
    subcircuit `cell`. The test schematic names the net on each pin after
    the port that the pin stands for, so the nets of the instance line must
    be the subcircuit's ports, in its order."""
    ports = subckt_ports(cell_netlist, cell)
    nets, subckt = instance(netlisted, name)
    faults = []
    if subckt != cell.lower():
        faults.append(f"{name} calls subcircuit {subckt}, not {cell}")
    if len(nets) != len(ports):
        faults.append(f"{name} has {len(nets)} pins, subcircuit {cell} has {len(ports)} ports")
    for position, (net, port) in enumerate(zip(nets, ports), start=1):
        if net != port:
            faults.append(f"pin {position} of {name} meets net {net}, where {cell} has port {port}")
    return faults


def figure_faults(found, reference, rel=1e-3, floor=0.0):
    """Figures that differ from the reference by more than `rel` of it, or
    by more than `floor` where the reference is nearly zero, and figures
    that either run left out."""
    if not reference:
        return ["the reference run printed no figures"]
    faults = []
    for figure, value in sorted(reference.items()):
        if figure not in found:
            faults.append(f"{figure} is missing")
            continue
        limit = max(rel * abs(value), floor)
        if abs(found[figure] - value) > limit:
            faults.append(f"{figure} = {found[figure]:.6g} against {value:.6g}, "
                          f"off by more than {limit:.3g}")
    faults += [f"{figure} is not in the reference" for figure in sorted(set(found) - set(reference))]
    return faults
