# ==============================================================================
#  capacitors.py    MIM arrays for the capacitor rules, good and broken
# ==============================================================================

from glelayout import mim


def array(columns=4, rows=2, pattern=None):
    """mim_array, with its row order replaced where `pattern` is given."""
    original = mim.row_pattern
    if pattern is not None:
        mim.row_pattern = lambda count: list(pattern)
    try:
        shapes = mim.mim_array(9.53, 9.53, columns, rows).shapes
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
    "rows_aabb":         (lambda: array(pattern="AABB"), "centroid"),
    "rows_abab":         (lambda: array(pattern="ABAB"), "centroid"),
    "floating_dummies":  (floating_dummy_tops, "dummies"),
}
