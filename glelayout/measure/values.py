# ==============================================================================
#  values.py    Stated array values against the extracted netlists
# ==============================================================================

import math
import os
import re
import sys
from dataclasses import dataclass, field

from ..design import records
from ..primitives import cells, mim, resistor, units

TOLERANCE = 1e-3
NETLISTS = "build/signoff/integrator_1v8/netlists"
RESISTOR_MODEL = re.compile(r"sky130_fd_pr__res_high_po_(\d+)p(\d\d)$")


class ValuesError(Exception):
    """The comparison could not run on its input."""


@dataclass
class Netlist:
    ports: list
    devices: list = field(default_factory=list)    # (name, nodes, model, params)
    wiring: list = field(default_factory=list)     # (net, net, farads)
    resistors: list = field(default_factory=list)  # (net, net, ohms), rc only


# ------------------------------------------------------------------------------
#  Input
# ------------------------------------------------------------------------------

def read(path, cell, parasitics="c"):
    """The subcircuit `cell` of an extracted netlist; every line must parse.
    With parasitics "rc" the wire resistors between a net's pieces are read
    too, and an R line is refused otherwise."""
    if not os.path.isfile(path):
        raise ValuesError(f"{path}: no such netlist")
    with open(path) as handle:
        lines = handle.read().splitlines()
    netlist = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        where = f"{path}:{number}"
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            netlist = Netlist(ports=words[2:])
        elif netlist is None:
            continue
        elif words[0].lower() == ".ends":
            return netlist
        elif words[0][0] in "Xx":
            netlist.devices.append(device(words, where))
        elif words[0][0] in "Cc" and len(words) == 4:
            netlist.wiring.append((words[1], words[2], element_value(words[3], "capacitance", where)))
        elif words[0][0] in "Rr" and len(words) == 4 and parasitics == "rc":
            netlist.resistors.append((words[1], words[2], element_value(words[3], "resistance", where)))
        else:
            raise ValuesError(f"{where}: unparsed line {line.strip()!r}")
    if netlist is None:
        raise ValuesError(f"{path}: no subcircuit {cell}")
    raise ValuesError(f"{path}: subcircuit {cell} has no .ends")


# SPICE scale suffixes; Magic writes the substrate tie of a cell with no
# substrate contact as 1m
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18, "": 1.0}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa]?)", re.I)


def element_value(word, kind, where):
    found = NUMBER.fullmatch(word)
    if found is None:
        if word.lower() in ("nan", "inf", "-inf", "+inf"):
            raise ValuesError(f"{where}: {kind} {word!r} is negative or not finite")
        raise ValuesError(f"{where}: {kind} {word!r} is not a number")
    value = float(found.group(1)) * SCALE[found.group(2).lower()]
    if not math.isfinite(value) or value < 0:
        raise ValuesError(f"{where}: {kind} {word!r} is negative or not finite")
    return value


def device(words, where):
    split = next((k for k, word in enumerate(words) if "=" in word), len(words))
    if split < 3:
        raise ValuesError(f"{where}: device {words[0]} has no nodes and model")
    params = {}
    for word in words[split:]:
        key, _, value = word.partition("=")
        try:
            params[key] = float(value)
        except ValueError:
            raise ValuesError(f"{where}: parameter {word!r} is not a number")
    return words[0], words[1:split - 1], words[split - 1], params


# ------------------------------------------------------------------------------
#  Resistor groups
# ------------------------------------------------------------------------------

def unit_ohms(entry, corner="tt"):
    name, nodes, model, params = entry
    found = RESISTOR_MODEL.match(model)
    if not found or "l" not in params or len(nodes) != 3:
        raise ValuesError(f"device {name} is not a res_high_po with l ({model})")
    width = float(f"{found.group(1)}.{found.group(2)}")
    return units.res_high_po_ohms(width, params["l"], corner)


def group_ohms(netlist, a, b, corner="tt", length=None):
    """Resistance from port a to port b: a chain in series or a parallel set,
    of units `length` long where it is given."""
    bodies = [d for d in netlist.devices if RESISTOR_MODEL.match(d[2]) and d[1][0] != d[1][1]
              and (length is None or abs(d[3].get("l", -1) - length) < 1e-6)]
    touching = [d for d in bodies if a in d[1][:2] or b in d[1][:2]]
    if touching and all(set(d[1][:2]) == {a, b} for d in touching):
        return 1 / sum(1 / unit_ohms(d, corner) for d in touching)

    total, net, used = 0.0, a, set()
    while net != b:
        nexts = [d for d in bodies if net in d[1][:2] and d[0] not in used]
        if len(nexts) != 1:
            raise ValuesError(f"net {net} from {a} to {b} has {len(nexts)} unvisited resistors, not one")
        entry = nexts[0]
        used.add(entry[0])
        total += unit_ohms(entry, corner)
        ends = entry[1][:2]
        net = ends[1] if ends[0] == net else ends[0]
        if net in netlist.ports and net != b:
            raise ValuesError(f"the chain from {a} reaches port {net} before {b}")
    return total


# ------------------------------------------------------------------------------
#  Capacitors
# ------------------------------------------------------------------------------

def capacitor_farads(netlist, top, bottom, corner="tt", alone=True):
    """(devices, wiring) between two plates: cap_mim_m3_1 units, then the
    extracted wiring capacitance between the same nets. Where `alone` is
    set, no other capacitor may touch either net."""
    found = 0.0
    for name, nodes, model, params in netlist.devices:
        if model != mim.MODEL:
            continue
        if nodes == [top, bottom]:
            if "w" not in params or "l" not in params:
                raise ValuesError(f"device {name} has no w and l")
            found += units.mim_farads(params["w"], params["l"], corner)
        elif alone and nodes[0] != nodes[1] and (top in nodes or bottom in nodes):
            raise ValuesError(f"device {name} joins {nodes[0]} and {nodes[1]}, not {top} and {bottom}")
    if not found:
        raise ValuesError(f"no {mim.MODEL} joins {top} and {bottom}")
    wiring = sum(c for n1, n2, c in netlist.wiring if {n1, n2} == {top, bottom})
    return found, wiring


# ------------------------------------------------------------------------------
#  Comparison
# ------------------------------------------------------------------------------

def agree(stated, extracted):
    return abs(extracted / stated - 1) <= TOLERANCE


def rows(folder):
    """(item, stated, extracted, wiring) for every group and capacitor."""
    found = []
    params = cells.RESISTOR_ARRAY
    netlist = read(os.path.join(folder, "resistor_array.spice"), "resistor_array")
    stated = resistor.group_ohms(params["width"], params["length"], params["count"], params["connect"])
    for group in params["groups"]:
        extracted = group_ohms(netlist, f"a{group}", f"b{group}")
        found.append((f"resistor_array a{group}-b{group} (ohm)", stated, extracted, None))

    params = cells.MIM_ARRAY
    netlist = read(os.path.join(folder, "mim_array.spice"), "mim_array")
    stated = mim.capacitor_farads(params["width"], params["height"], params["columns"], params["rows"])
    for top, bottom in (("ta", "ba"), ("tb", "bb")):
        extracted, wiring = capacitor_farads(netlist, top, bottom)
        found.append((f"mim_array {top}-{bottom} (F)", stated, extracted, wiring))
    return found


STAGE = "flf_stage1"
STAGE_RECORD = os.path.join("design", "flf_stage1.toml")


def time_constants(folder, record):
    """(side, R, C of the units, C of the wiring, error of R C against 1/k)
    of each side of the extracted stage: R is the feedback chain from x1 to
    the summing node, and C the integrating capacitor between them with the
    wiring that joins the same two nets."""
    netlist = read(os.path.join(folder, f"{STAGE}.spice"), STAGE)
    try:
        k = record["flf"]["k_rad_s"]
        length = record["resistor_unit"]["length_um"]
    except (KeyError, TypeError):
        raise ValuesError("the filter record has no k_rad_s in [flf] or length_um in [resistor_unit]")
    found = []
    for side in ("p", "n"):
        ohms = group_ohms(netlist, f"x1{side}", f"ii{side}", length=length)
        devices, wiring = capacitor_farads(netlist, f"ii{side}", f"x1{side}", alone=False)
        found.append((side, ohms, devices, wiring, ohms * (devices + wiring) * k - 1))
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else NETLISTS
    try:
        found = rows(folder)
    except ValuesError as error:
        print(f"FAIL {error}")
        return 1
    failed = False
    print(f"{'item':34} {'stated':>12} {'extracted':>12} {'wiring':>12}")
    for item, stated, extracted, wiring in found:
        ok = agree(stated, extracted)
        failed |= not ok
        extra = f"{wiring:12.4g}" if wiring is not None else f"{'':12}"
        print(f"{item:34} {stated:12.6g} {extracted:12.6g} {extra}  {'PASS' if ok else 'FAIL'}")
    print(f"stated and extracted device values agree within {TOLERANCE:.1%}" if not failed
          else f"FAIL a device value is off by more than {TOLERANCE:.1%}")

    # the stage's time constant, printed and judged by nothing
    try:
        record = records.read_toml(STAGE_RECORD, "filter record")
        found = time_constants(folder, record)
        error = record["stage"]["time_constant_error_pct"]
    except (ValuesError, KeyError, TypeError) as problem:
        print(f"FAIL {problem}")
        return 1
    print(f"\n{STAGE}: R C against 1/k = {1e6 / record['flf']['k_rad_s']:.5f} us, "
          f"by the kit's models at tt; the record gives {error:+.4f} % without wiring")
    print(f"{'side':6} {'R (ohm)':>12} {'C units (F)':>14} {'C wiring (F)':>14} {'error':>9}")
    for side, ohms, devices, wiring, off in found:
        print(f"{side:6} {ohms:12.6g} {devices:14.6g} {wiring:14.4g} {off:+9.3%}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
