# ==============================================================================
#  capacitors.py    MIM arrays for the capacitor rules, good and broken
# ==============================================================================

from dataclasses import replace

from glelayout.primitives import mim, tech
from glelayout.primitives.cell import Pin
from glelayout.primitives.draw import Shapes


def array(columns=4, rows=2, pattern=None, width=9.53, height=9.53):
    """mim_array, with its row order replaced where `pattern` is given."""
    original = mim.row_pattern
    if pattern is not None:
        mim.row_pattern = lambda count: list(pattern)
    try:
        shapes = mim.mim_array(width, height, columns, rows).shapes
    finally:
        mim.row_pattern = original
    return shapes


def floating_dummy_tops():
    """The via3 band left out, so the dummy units' top plates float."""
    shapes = array()
    capm = [r for r in shapes.rects if r[0] == "capm"]

    def on_capm(rect):
        return any(c[1] <= rect[1] and rect[3] <= c[3] and c[2] <= rect[2] and rect[4] <= c[4]
                   for c in capm)

    shapes.rects = [r for r in shapes.rects if r[0] != "via3" or on_capm(r)]
    return shapes


# name -> (maker, the rule that must fail or None)
CASES = {
    "four_by_two":       (lambda: array(), None),
    "one_by_two":        (lambda: array(1, 2), None),
    "three_by_four":     (lambda: array(3, 4), None),
    "bypass_size":       (lambda: array(1, 2, width=5.0, height=5.0), None),
    "rows_aabb":         (lambda: array(pattern="AABB"), "centroid"),
    "rows_abab":         (lambda: array(pattern="ABAB"), "centroid"),
    "floating_dummies":  (floating_dummy_tops, "dummies"),
}


# ------------------------------------------------------------------------------
#  Pins
# ------------------------------------------------------------------------------

def with_pins(change, **size):
    """mim_array with its pins edited by `change`, which gets the cell and
    returns the new pin lists by port."""
    drawn = mim.mim_array(**size)
    pins = dict(drawn.pins)
    pins.update(change(drawn))
    return replace(drawn, pins=pins)


def moved(pin, dx=0.0, dy=0.0, grow=0.0):
    x0, y0, x1, y1 = pin.box
    box = tuple(tech.snap(v) for v in (x0 + dx - grow, y0 + dy, x1 + dx + grow, y1 + dy))
    return Pin(pin.layer, box, pin.access)


def on_plate(drawn, port, layer):
    """An edge pin claimed at the port's label on the plate, inside the frame."""
    half = mim.STUB / 2
    for text, _, x, y in drawn.shapes.labels:
        if text == port:
            return {port: [Pin(layer, (x - half, y - half, x + half, y + half), "edge")]}
    raise ValueError(f"no label {port}")


def blocked_outside():
    """A floating met3 square in the way out of the pin of bb."""
    drawn = mim.mim_array()
    x0, _, x1, y1 = drawn.pins["bb"][0].box
    shapes = Shapes()
    shapes.extend(drawn.shapes)
    shapes.rect("met3", x0, y1 + 1.0, x1, y1 + 1.75)
    return replace(drawn, shapes=shapes)


def part_of_stub(drawn):
    """The pin of ba cut to the first track width past the ring."""
    x0, y0, x1, _ = drawn.pins["ba"][0].box
    return {"ba": [Pin("met3", (x0, y0, x1, tech.snap(y0 + mim.STUB)), "edge")]}


BYPASS = dict(width=5.0, height=5.0, columns=1, rows=2)
STEP = tech.GRID

# name -> (maker of a cell, the port whose pin must fail or None, the fault)
PIN_CASES = {
    "as_drawn":            (lambda: mim.mim_array(), None, None),
    "bypass_as_drawn":     (lambda: mim.mim_array(**BYPASS), None, None),
    "bottom_plate_inside": (lambda: with_pins(lambda c: on_plate(c, "ba", "met3")), "ba", "ring"),
    "top_plate_inside":    (lambda: with_pins(lambda c: on_plate(c, "ta", "met4")), "ta", "ring"),
    "top_plate_on_met3":   (lambda: with_pins(lambda c: on_plate(c, "ta", "met3")), "ta", "net"),
    "one_step_into_ring":  (lambda: with_pins(lambda c: {"ta": [moved(c.pins["ta"][0], dy=STEP)]}),
                            "ta", "ring"),
    "bypass_into_ring":    (lambda: with_pins(lambda c: {"bb": [moved(c.pins["bb"][0], dy=-STEP)]},
                                              **BYPASS), "bb", "ring"),
    "one_step_wide":       (lambda: with_pins(lambda c: {"ba": [moved(c.pins["ba"][0], grow=STEP)]}),
                            "ba", "metal"),
    "pins_swapped":        (lambda: with_pins(lambda c: {"ta": c.pins["tb"], "tb": c.pins["ta"]}),
                            "ta", "net"),
    "part_of_the_stub":    (lambda: with_pins(part_of_stub), None, None),
    "blocked_outside":     (blocked_outside, "bb", "blocked"),
    "no_pin":              (lambda: with_pins(lambda c: {"tb": []}), "tb", "none"),
    "unknown_layer":       (lambda: with_pins(lambda c: {"ba": [Pin("met9", c.pins["ba"][0].box, "edge")]}),
                            "ba", "layer"),
    "unknown_access":      (lambda: with_pins(lambda c: {"ba": [Pin("met3", c.pins["ba"][0].box, "side")]}),
                            "ba", "access"),
}
