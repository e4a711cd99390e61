# ==============================================================================
#  __main__.py    Symbols and LEF of the cells and blocks
# ==============================================================================

import argparse
import os
import sys

from . import lef, symbols
from ..blocks import ota, route, stage
from ..primitives import cells

VIEWS = ("symbols", "lef")
LEF_BLOCKS = {"ota_miller": ota.PORTS, "flf_stage1": stage.PORTS}


def drawn_cells():
    """Every signed-off cell and block as a cell object, with the module
    that draws it."""
    found = [(cells.draw(name), "glelayout.primitives.cells") for name in cells.CELLS]
    found.append((ota.ota_miller(), "glelayout.blocks.ota"))
    found.append((stage.layout(stage.read()), "glelayout.blocks.stage"))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m glelayout.views")
    parser.add_argument("--out", default="build",
                        help="writes OUT/xschem/*.sym and OUT/lef/*.lef")
    parser.add_argument("--gds", default=os.path.join("build", "gds"))
    parser.add_argument("--runs", default=os.path.join("build", "views"),
                        help="Magic's run folders")
    parser.add_argument("views", nargs="*", metavar="VIEW", help="symbols, lef or both (default)")
    args = parser.parse_args(argv)
    unknown = [view for view in args.views if view not in VIEWS]
    if unknown:
        parser.error(f"views {unknown} are unknown; use {' or '.join(VIEWS)}")
    chosen = args.views or VIEWS

    # Every symbol is drawn before any is written, so a refused port leaves
    # no file.
    try:
        if "symbols" in chosen:
            texts = [(cell.name, symbols.symbol(cell, source)) for cell, source in drawn_cells()]
            for name, text in texts:
                symbols.write(os.path.join(args.out, "xschem"), name, text)
        if "lef" in chosen:
            for name, ports in LEF_BLOCKS.items():
                lef.write(os.path.join(args.gds, f"{name}.gds"), name, ports,
                          os.path.join(args.out, "lef"), args.runs)
    except (ValueError, route.RouteError, lef.LefError) as error:
        print(f"glelayout.views: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
