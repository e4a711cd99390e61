# glelayout

glelayout draws SKY130 analog primitives with gdstk and builds from them a fully
differential two-stage Miller OTA and the first stage of a third-order FLF loop
filter. Each primitive is one Python function that validates its parameters and
returns a layout together with its SPICE subcircuit, so the two views of a cell
come from one set of parameters.

## Set-up

Two commands set up a fresh machine from a clone:

| Command     | What it does                                                              |
|-------------|---------------------------------------------------------------------------|
| `make`      | creates the Python environment under build/ and writes every layout and netlist |
| `make test` | the same, then the tests and `signoff run signoff/integrator_1v8.toml`     |

The project needs these tools on the machine: the `signoff` command, Magic,
Netgen, KLayout and ngspice, and the sky130A PDK under `$PDK_ROOT`. `.ci/run`
installs the Debian packages it uses, runs `make test` and prints
`signoff/pending`.

`signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS
is signed off. A run that ends SIGNOFF OPEN has every failing item on a row of
`signoff/pending`, the list of what is not met or not built yet.

## Cells

The signed-off cells are listed in the following table. `make` writes each one
to `build/gds/{cell}.gds` and `build/spice/{cell}.spice`.

| Cell                      | Device    | Drawn as                                             | Ports            |
|---------------------------|-----------|------------------------------------------------------|------------------|
| `guard_ring`              | p-tap     | closed ring around a 4 um x 4 um box                 | ring             |
| `diffpair_interdigitated` | nfet_01v8 | one row ABBA..., 4 fingers a side, W 2 um, L 0.5 um  | da db ga gb s b  |
| `diffpair_centroid`       | nfet_01v8 | two rows ABBA... and BAAB..., 8 fingers a side, W 2 um, L 0.5 um | da db ga gb s b |
| `diffpair_centroid_pfet`  | pfet_01v8 | as above, 4 fingers a side                           | da db ga gb s b  |
| `mos_nfet`                | nfet_01v8 | 3 fingers, W 0.42 um, L 0.15 um                       | d g s b          |
| `mos_pfet`                | pfet_01v8 | 4 fingers, W 1 um, L 0.35 um                          | d g s b          |

## Layout

| Path          | Contents                                                   |
|---------------|------------------------------------------------------------|
| glelayout/    | the library: tech, mos, guard_ring, diffpair, geometry, cells |
| signoff/      | sign-off configuration, copy of the locked limits, pending list |
| tests/        | pytest, tests/cases for the project's own inputs           |
| doc/          | design review table                                        |
| design/       | committed records; flf_stage1.toml is written by `python -m glelayout.flf` |
| doc/flf_scaling.rst | FLF filter scaling and the first-stage R and C study   |
| tests/fixtures/ | figures quoted from the thesis, with their citation      |
