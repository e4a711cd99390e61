# ==============================================================================
#  odd_lengths.py    MOS cells at gate lengths of odd grid steps
# ==============================================================================

import os

from glelayout.primitives import cells, diffpair, mirror, mos

CONFIG = os.path.join(os.path.dirname(__file__), "odd_lengths.toml")

# Drawn from a seeded random draw of primitive parameters. Each one failed LVS
# while its gates were centred on the grid, with fingers of unequal length.
CASES = {
    "odd_mos_nfet":        (mos.transistor,
                            dict(kind="nfet_01v8", w=1.0, l=0.155, fingers=3)),
    "odd_mos_pfet":        (mos.transistor,
                            dict(kind="pfet_01v8", w=2.75, l=2.865, fingers=4)),
    "odd_diffpair_inter":  (diffpair.diffpair_interdigitated,
                            dict(kind="nfet_01v8", w=2.0, l=2.865, fingers=4)),
    "odd_diffpair_centre": (diffpair.diffpair_centroid,
                            dict(kind="nfet_01v8", w=2.0, l=2.865, fingers=4)),
    "odd_mirror_nfet":     (mirror.mirror_cascode,
                            dict(kind="nfet_01v8", w=1.0, l=0.505, ratios=(1, 2),
                                 cascode=False, unit_fingers=2)),
    "odd_mirror_pfet":     (mirror.mirror_cascode,
                            dict(kind="pfet_01v8", w=2.75, l=2.865, ratios=(3, 3, 2, 2),
                                 cascode=False, unit_fingers=2)),
}

# Not from the draw: a cascode row of its own odd length, centred over a
# bottom row whose width differs from its own by an odd count of grid steps
CASES["odd_mirror_cascode"] = (mirror.mirror_cascode,
                               dict(kind="nfet_01v8", w=1.0, l=0.505, ratios=(1, 2),
                                    cascode=True, l_casc=0.155, unit_fingers=2))


def draw(name):
    function, params = CASES[name]
    return function(name=name, **params)


def build(out):
    """GDS and SPICE of every case under out/gds and out/spice."""
    for name in CASES:
        cells.write(str(out), draw(name))
