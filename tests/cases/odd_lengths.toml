# ==============================================================================
#  odd_lengths.toml    DRC and LVS of MOS cells at odd gate lengths
# ==============================================================================

kind = "analog"
kit  = "sky130"

# tests/test_odd_lengths.py writes the cells to a folder of its own and
# passes it as out
[vars]
out = "build/odd_lengths"

[library]
cells     = ["odd_mos_nfet", "odd_mos_pfet", "odd_diffpair_inter", "odd_diffpair_centre",
             "odd_mirror_nfet", "odd_mirror_pfet", "odd_mirror_cascode"]
layout    = "$out/gds/{cell}.gds"
schematic = "$out/spice/{cell}.spice"
