# ==============================================================================
#  picture.py    PNG of a built layout, drawn by KLayout
# ==============================================================================

import argparse
import os
import sys

import klayout.lay as lay

from ..primitives import tech

# layer -> fill colour; the rest stay hidden
COLOURS = {
    "nwell": 0xccccff, "diff": 0x00cc00, "tap": 0x66aa66, "poly": 0xff0000, "li": 0xaa66ff,
    "met1": 0x0000ff, "met2": 0xff00ff, "met3": 0x00aaaa, "met4": 0xaaaa00, "capm": 0x888888,
}
SIZE = (1600, 2000)


def picture(gds, png, size=SIZE):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    shown = {tech.LAYERS[name]: colour for name, colour in COLOURS.items()}
    item = view.begin_layers()
    while not item.at_end():
        props = item.current()
        colour = shown.get((props.source_layer, props.source_datatype))
        props.visible = colour is not None
        if colour is not None:
            props.fill_color = props.frame_color = colour
        view.set_layer_properties(item, props)
        item.next()
    view.zoom_fit()
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image(png, *size)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m glelayout.measure.picture")
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    if not os.path.isfile(args.gds):
        print(f"glelayout.measure.picture: {args.gds}: no such GDS file", file=sys.stderr)
        return 2
    picture(args.gds, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
