# ==============================================================================
#  balance.py    Wiring capacitance of differential nets against budget
# ==============================================================================

import argparse
import os
import sys
from typing import NamedTuple, Optional

from . import values
from ..design.records import read_toml

FEMTO = 1e-15
PIECE = "__"
FIGURES = {"ground": "to ground", "partner": "to partner", "output": "to output"}


class BalanceError(Exception):
    """The netlist does not hold what the table asks for."""


class Allowance(NamedTuple):
    net: str
    partner: Optional[str]
    output: Optional[str]
    ground: float
    to_partner: Optional[float]
    to_output: Optional[float]

    def limit(self, figure):
        return {"ground": self.ground, "partner": self.to_partner, "output": self.to_output}[figure]


class Pair(NamedTuple):
    p: str
    n: str
    figure: str
    limit: float


# ------------------------------------------------------------------------------
#  Budget
# ------------------------------------------------------------------------------

# Wiring each net may carry in fF, the primitives' own wiring included. The
# 1 pF load on outp and outn is in the testbench, not in the netlist. A blank
# allowance is printed and not judged.
ALLOWANCES = {
    "ota_miller": [
        #          net     partner  output  ground  partner  output
        Allowance("o1p",  "o1n",   None,   100.0,  20.0,    None),
        Allowance("o1n",  "o1p",   None,   100.0,  20.0,    None),
        Allowance("outp", "outn",  None,   200.0,  10.0,    None),
        Allowance("outn", "outp",  None,   200.0,  10.0,    None),
        Allowance("zp",   "zn",    "outp",  20.0,  None,    40.0),
        Allowance("zn",   "zp",    "outn",  20.0,  None,    40.0),
    ],
}

# Largest difference in fF between the two nets of a pair
PAIRS = {
    "ota_miller": [
        #     p       n       figure    limit
        Pair("o1p",  "o1n",  "ground",  10.0),
        Pair("outp", "outn", "ground",  20.0),
        Pair("zp",   "zn",   "ground",   4.0),
        Pair("zp",   "zn",   "output",   4.0),
    ],
}


STAGE_RECORD = os.path.join("design", "flf_stage1.toml")


def stage_budget(path=STAGE_RECORD):
    """The allowances and balances of flf_stage1 in fF, as its filter record
    states them: each summing node with its x1 as output, and each x1 with
    its summing node, which is printed and not judged from that side."""
    try:
        record = read_toml(path, "filter record")
        found = {key: record["parasitics"][key] / FEMTO for key in (
            "summing_to_ground_f", "summing_to_partner_f", "summing_to_x1_f", "summing_balance_f",
            "x1_to_ground_f", "x1_to_partner_f", "x1_balance_f")}
    except ValueError as error:
        raise BalanceError(str(error))
    except (KeyError, TypeError) as error:
        raise BalanceError(f"{path}: the filter record has no [parasitics] {error}")
    allowances, pairs = [], []
    for side, other in (("p", "n"), ("n", "p")):
        allowances.append(Allowance(f"ii{side}", f"ii{other}", f"x1{side}", found["summing_to_ground_f"],
                                    found["summing_to_partner_f"], found["summing_to_x1_f"]))
    for side, other in (("p", "n"), ("n", "p")):
        allowances.append(Allowance(f"x1{side}", f"x1{other}", f"ii{side}", found["x1_to_ground_f"],
                                    found["x1_to_partner_f"], None))
    pairs = [Pair("iip", "iin", "ground", found["summing_to_ground_f"] / 10),
             Pair("iip", "iin", "output", found["summing_balance_f"]),
             Pair("x1p", "x1n", "ground", found["x1_balance_f"])]
    return allowances, pairs


def budget(block):
    if block == "flf_stage1":
        return stage_budget()
    return ALLOWANCES[block], PAIRS.get(block, [])


# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------

def owner(node, nets):
    """The net of `nets` that `node` is a piece of, or the node itself. Magic
    names the pieces of an rc net NET__<suffix>."""
    for net in nets:
        if node == net or node.startswith(net + PIECE):
            return net
    return node


def nodes(netlist):
    found = set(netlist.ports)
    for _, terminals, _, _ in netlist.devices:
        found.update(terminals)
    for one, two, _ in netlist.wiring + netlist.resistors:
        found.update((one, two))
    return found


def figures(netlist, allowances):
    """{net: {"ground", "partner", "output": fF}} for every row of the table."""
    rows = {row.net: row for row in allowances}
    known = set(rows) | {row.partner for row in allowances} | {row.output for row in allowances}
    known.discard(None)

    missing = sorted(known - {owner(node, known) for node in nodes(netlist)})
    if missing:
        raise BalanceError(f"net {', '.join(missing)} is not in the netlist")

    found = {net: dict.fromkeys(FIGURES, 0.0) for net in rows}
    touched = set()
    for one, two, farads in netlist.wiring:
        ends = (owner(one, known), owner(two, known))
        if ends[0] == ends[1]:
            continue
        for net, other in (ends, ends[::-1]):
            if net not in rows:
                continue
            row = rows[net]
            figure = ("partner" if other == row.partner else
                      "output" if other == row.output else "ground")
            found[net][figure] += farads / FEMTO
            touched.add(net)

    bare = [net for net in rows if net not in touched]
    if bare:
        raise BalanceError(f"net {', '.join(bare)} has no wiring capacitance in the netlist")
    return found


# ------------------------------------------------------------------------------
#  Verdict
# ------------------------------------------------------------------------------

def over(found, allowances):
    """(net, figure, value, allowance) for every figure over its allowance."""
    misses = []
    for row in allowances:
        for figure in FIGURES:
            limit = row.limit(figure)
            if limit is not None and found[row.net][figure] > limit:
                misses.append((row.net, figure, found[row.net][figure], limit))
    return misses


def unbalanced(found, pairs):
    """(pair, difference) for every pair whose nets differ by more than its limit."""
    misses = []
    for pair in pairs:
        difference = abs(found[pair.p][pair.figure] - found[pair.n][pair.figure])
        if difference > pair.limit:
            misses.append((pair, difference))
    return misses


def blank(value):
    return "-" if value is None else f"{value:.1f}"


def report(block, path, found, allowances, pairs):
    """Printed lines and the failures among them."""
    misses = over(found, allowances)
    skewed = unbalanced(found, pairs)
    lines = [
        f"{block} wiring capacitance in fF, from {path}",
        "to ground: every net but the partner and the output, supplies and signals alike, as AC ground",
        f"{'net':6} {'ground':>8} {'partner':>8} {'output':>8}   {'allowance g/p/o':18} verdict",
    ]
    for row in allowances:
        measured = found[row.net]
        failed = [figure for net, figure, _, _ in misses if net == row.net]
        allowance = "/".join(blank(row.limit(figure)) for figure in FIGURES)
        verdict = "FAIL " + ",".join(failed) if failed else "PASS"
        partner = blank(measured["partner"]) if row.partner else "-"
        output = blank(measured["output"]) if row.output else "-"
        lines.append(f"{row.net:6} {measured['ground']:8.1f} {partner:>8} {output:>8}   {allowance:18} {verdict}")

    for pair in pairs:
        p, n = found[pair.p][pair.figure], found[pair.n][pair.figure]
        verdict = "FAIL" if any(miss[0] is pair for miss in skewed) else "PASS"
        lines.append(f"balance {pair.p}/{pair.n} {FIGURES[pair.figure]}: {p:.1f} and {n:.1f},"
                     f" differ by {abs(p - n):.1f} against {pair.limit:.1f}  {verdict}")

    failures = [f"FAIL {net} {FIGURES[figure]} {value:.1f} fF is over its allowance of {limit:.1f} fF"
                for net, figure, value, limit in misses]
    failures += [f"FAIL {pair.p} and {pair.n} {FIGURES[pair.figure]} differ by {difference:.1f} fF,"
                 f" over {pair.limit:.1f} fF" for pair, difference in skewed]
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m glelayout.measure.balance")
    parser.add_argument("--block", default="ota_miller", choices=sorted(ALLOWANCES) + ["flf_stage1"])
    parser.add_argument("netlist", nargs="?",
                        help="extracted netlist (default: the block's in the last signoff run)")
    args = parser.parse_args(argv)
    path = args.netlist or os.path.join(values.NETLISTS, f"{args.block}.spice")

    try:
        allowances, pairs = budget(args.block)
        netlist = values.read(path, args.block, parasitics="rc")
        found = figures(netlist, allowances)
    except (values.ValuesError, BalanceError) as error:
        print(f"FAIL {error}")
        return 1

    lines, failures = report(args.block, path, found, allowances, pairs)
    print("\n".join(lines + failures))
    if failures:
        return 1
    print("PASS every net within its allowance and every pair in balance")
    return 0


if __name__ == "__main__":
    sys.exit(main())
