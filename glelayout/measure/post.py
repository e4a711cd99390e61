# ==============================================================================
#  post.py    Common end of the benches' post scripts
# ==============================================================================

import os
import sys


def run(prog, given, measure, errors, name=None):
    """Measure what a bench wrote and print each figure as signoff reads it.
    The input is `given`, or else $SIGNOFF_DIR (with `name` inside it).
    Returns 2 when there is no input to read, 1 when the measurement refuses
    it and 0 with every figure printed."""
    path = given
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print(f"{prog}: SIGNOFF_DIR is not set and no input was given", file=sys.stderr)
            return 2
        path = folder if name is None else os.path.join(folder, name)
    try:
        found = measure(path)
    except errors as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    return 0
