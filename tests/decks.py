# ==============================================================================
#  decks.py    Bench decks run on stand-ins in the tests
# ==============================================================================

import math
import os
import re
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "benches")
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+.0-9e]+)$", re.M)


def ngspice(deck, folder):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    return subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)


def run_bench(tmp_path, bench, header, params="", edit=None):
    """The bench deck under a header of parameters and cells, as signoff
    would give it, run once in tmp_path."""
    with open(os.path.join(ROOT, "benches", f"{bench}.sp")) as handle:
        body = handle.read()
    if edit:
        body = edit(body)
    body = re.sub(r"^\.end\s*\Z", "", body, flags=re.M)
    deck = tmp_path / "run.sp"
    deck.write_text(f"* {bench}\n{header}{body}\n{params}\n.end\n")
    return ngspice(deck, tmp_path)


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


# The last period of a ring up to 1 GHz is read at no less than cos(pi/20)
# of its peak on the decks' grid, and a sample never reads past the peak.
READ = math.cos(math.pi / 20)


def ring(ring_hz, quarter, start=0.0, ring_v=0.0, tail_ring_v=0.0):
    """Parameters of the ringing stand-ins, with the ring from start or a
    quarter period later, so its peaks fall on other samples."""
    ring_td = start + quarter / (4 * ring_hz)
    return f".param ring_v={ring_v} tail_ring_v={tail_ring_v} ring_hz={ring_hz} ring_td={ring_td}"


def uniform(tmax):
    """The deck with its grid removed and a uniform step of tmax."""
    def edit(body):
        assert "alter @vgrid[pwl] = grid_pwl" in body
        body = body.replace("alter @vgrid[pwl] = grid_pwl", "")
        body, count = re.subn(r"tran 2n 20u 0 \S+ uic", f"tran 2n 20u 0 {tmax} uic", body)
        assert count == 1
        return body
    return edit
