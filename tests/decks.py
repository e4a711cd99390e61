# ==============================================================================
#  decks.py    Bench decks run on stand-ins in the tests
# ==============================================================================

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
