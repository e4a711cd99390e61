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
| `make`      | creates the Python environment under build/, sweeps the gm/ID tables, writes every layout, netlist, symbol and LEF and compiles the behavioural model |
| `make test` | the same, then the tests and the geometry check beside `signoff run signoff/integrator_1v8.toml`, then the schematic run at tt and 27 C and the checks of the measured record, the behavioural model and the datasheet against those runs |
| `make datasheet` | after a sign-off run: the schematic run, the measured record, the model's parameters and `doc/datasheet.rst` with its plots, all to be committed |

The project needs these tools on the machine: the `signoff` command, Magic,
Netgen, KLayout, ngspice, xschem and OpenVAF, and the sky130A PDK under `$PDK_ROOT`. `.ci/run`
installs the Debian packages it uses, runs `make test` and prints
`signoff/pending`.

`signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS
is signed off. A run that ends SIGNOFF OPEN has every failing item on a row of
`signoff/pending`, the list of what is not met or not built yet. Every row of
the specification gates the run, the stretch rows and the project's own rows
included, so a row that is not met is unmet and pending, with its best figure,
its worst point and the run that gave it. The tables below mark such rows.

### Run time

`.ci/run` on a clean clone of b065e51 with an empty HOME took 27 min 54 s
on the 8 cores with nothing else running, against 33 min 52 s idle and
53 min 34 s on a loaded machine before the run-time work of issue 23. The
time went as given in the following table, from the file times of that
run's build folder and signoff's own step times.

| Step                                                            | Wall time   |
|-----------------------------------------------------------------|-------------|
| apt packages and the Python environment                         | 1 min 0 s   |
| gm/ID tables                                                    | 27 s        |
| layouts, netlists, symbols, LEF and the OTA model               | 1 min 46 s  |
| `signoff run`: drc, lvs and pex                                 | about 40 s  |
| `signoff run`: spec, 448 runs                                   | 15 min 4 s  |
| `signoff run`: faults, 7 items                                  | 7 min 58 s  |
| pytest (1494 tests) and the geometry check, beside the sign-off | 12 min 45 s |
| schematic run at tt, 27 C, record, model and datasheet checks   | 1 min 37 s  |

The spec's 448 runs took 7880 s of ngspice and post-script time between
them: hd3 1731 s (105 runs), loopgain 1461 s (45), op 789 s (90),
startup_ota 656 s (15), cmloop 608 s (15), psrr 401 s (35), startup 393 s
(15), cmrr 344 s (30), cm_step 305 s (5) and noise 192 s (15). The time was
cut by run-time engineering alone, every row, point, sample and fault kept:
the loop sweeps run at 50 points a decade in place of 100, hd3 takes steps
of at most 10 ns, cm_step 0.5 ns and startup_ota 40 ns with its sampling
grid over the whole last microsecond, the faults that patch the OTA rebuild
only the OTA and the stage, and pytest runs beside the sign-off instead of
before it. At tt and 27 C on the extracted netlists (eae105a) HD3 read
-94.444 dBc with the 10 ns step against -94.453 dBc with 5 ns, and
startup_ota the same 18.229 mV and 0.3745 V with its 40 ns step; the
sections of each bench below give these comparisons.

## Cells

The signed-off cells are listed in the following table. `make` writes each one
to `build/gds/{cell}.gds` and `build/spice/{cell}.spice`. Every cell carries a
closed guard ring with its port `b`, a p-tap ring around nfet devices and an
n-tap ring in an n-well around pfet devices, so LVS checks the ring as the body
terminal. The two passive arrays carry a p-tap ring with the port `sub`
instead, and their dummy units are tied to it. A lone ring holds no device,
so it is not a cell of its own.

| Cell                      | Device    | Ring  | Drawn as                                              | Ports           |
|---------------------------|-----------|-------|-------------------------------------------------------|-----------------|
| `diffpair_interdigitated` | nfet_01v8 | p-tap | one row ABBA..., 4 fingers a side, W 2 um, L 0.5 um   | da db ga gb s b |
| `diffpair_centroid`       | nfet_01v8 | p-tap | two rows ABBA... and BAAB..., 8 fingers a side, W 2 um, L 0.5 um | da db ga gb s b |
| `diffpair_centroid_pfet`  | pfet_01v8 | n-tap | as above, 4 fingers a side                            | da db ga gb s b |
| `mos_nfet`                | nfet_01v8 | p-tap | 3 fingers, W 0.42 um, L 0.15 um                        | d g s b         |
| `mos_pfet`                | pfet_01v8 | n-tap | 4 fingers, W 1 um, L 0.35 um                           | d g s b         |
| `mirror_cascode`          | nfet_01v8 | p-tap | reference and two outputs 1:1:4 with cascodes, 4 fingers a unit, W 1 um, L 1 um, cascode L 0.5 um | ref out0 out1 casc s b |
| `mirror_cascode_pfet`     | pfet_01v8 | n-tap | reference and one output 1:2 with cascodes, 2 fingers a unit, W 2 um, L 1 um, cascode L 0.5 um | ref out0 casc s b |
| `resistor_array`          | res_high_po_0p69 | p-tap | one row of 16 units 0.69 um x 51.9 um in ABBA order, two groups of eight in series, a dummy at each end | a1 b1 a2 b2 sub |
| `mim_array`               | cap_mim_m3_1 | p-tap | four rows ABBA of four 9.53 um square units, two capacitors of eight, a ring of 20 dummy units, plates out on met3 stubs | ta ba tb bb sub |

The plates of `mim_array` leave the array on met3 stubs 0.33 um wide, one
below or above each spine, in the channel between two dummy units. Each stub
passes a slot in the met3 dummy frame, runs under the met4 frame and ends
0.73 um past the ring, so that a met3 wire across its end clears the frame by
0.4 um. The top plates drop from met4 to met3 by a via3 just below the first
row, clear of every capm. The part of a stub past the ring is the port's edge
pin, as listed in the following table.

| Port | Plate         | Cell edge | Column           |
|------|---------------|-----------|------------------|
| `ta` | top of A      | bottom    | left spine (A)   |
| `tb` | top of B      | bottom    | right spine (B)  |
| `ba` | bottom of A   | top       | left spine (A)   |
| `bb` | bottom of B   | top       | right spine (B)  |

Each primitive returns a `glelayout.primitives.cell.Cell`, which holds its gdstk cell,
its subcircuit, its ports, its ring kind and ring box, and for each port its
pins. A pin is a metal box that a wire from outside the cell reaches without
crossing another net of the cell, either at the edge past the ring (an edge
pin) or by a via from the layer above, which the cell leaves free over the
whole box (an above pin). Where each primitive offers its pins is given in
the following table.

| Primitive                 | Pins                                                              |
|---------------------------|-------------------------------------------------------------------|
| `mos.transistor`, `diffpair_interdigitated`, `mirror_cascode` | above pins on every stretch of a port's met2 bus or gate pad that met3 leaves free |
| `diffpair_centroid`       | edge pins: the gate tracks leave at the bottom and the drain joiners at the top on met3, the source bus at both sides on met2, so no block wire runs over the pair |
| `resistor_array`          | edge pins: each port leaves past the ring on a met3 stub at its own end of the row |
| `mim_array`               | edge pins on met3 stubs, as above                                 |
| every cell                | the body port (`b` or `sub`): above pins on the four met1 sides of the ring |

`geometry.pin_faults` holds a cell's pins to that rule. It traces the metal
nets of the written GDS and fails a port with no pin, a pin off its metal or
off its port's net, an above pin under metal of the layer above, and an edge
pin on or inside the ring or with metal of another net on its way out.
`tests/test_pins.py` runs it on every built cell and on every instance of the
OTA, and holds cases that must fail (a pin under the mirror's met3 gate
track, an edge pin moved into the ring, a pin on the other drain, a port with
no pin and a missing GDS).

`python -m glelayout.primitives.cells [--out DIR] [--param KEY=VALUE] [CELL ...]` draws
the named cells, with any parameter replaced. A refused value prints one line
naming the value and its limit and exits with status 2, and nothing is written.

The MOS primitives take any gate length on the 5 nm grid. Each finger is
placed by the left edge of its gate and drawn exactly L long. Where L or the
source/drain length is an odd number of grid steps, its centre lies off the
grid, so the gate pad, its licons and the source/drain contact column are
placed at offsets from the finger's edge that are rounded down once for the
whole row. Every finger of a row is therefore drawn alike. At an even number
of grid steps the offsets are exact and the layout is the same as with the
gates placed by their centres. `tests/test_odd_lengths.py` draws seven cells
at odd lengths, six of them from a seeded random draw that failed LVS while
the gates were placed by their centres, and checks that their fingers are
alike. It then runs `signoff run tests/cases/odd_lengths.toml --only drc,lvs`
on all seven in one run. In three runs of `pytest -q tests/test_odd_lengths.py`
the sign-off test took 13.5 to 15.3 s and the whole file 16 to 17 s.

The two arrays state their values from the kit's models, without wiring. The
following table gives them at tt and 27 C, from `glelayout.primitives.resistor.group_ohms`
and `glelayout.primitives.mim.capacitor_farads`.

| Cell             | Item                    | Stated value  |
|------------------|-------------------------|---------------|
| `resistor_array` | each group, a to b      | 199.75 kohm   |
| `mim_array`      | each capacitor, t to b  | 1.4992 pF     |

`make values` compares them with the devices in the netlists that the last
`signoff run` extracted, and prints the wiring capacitance between the plates
of each capacitor beside them. `make test` runs it after the sign-off.

## Geometry check

`make check-geometry` reads every built GDS with KLayout, cells and blocks
alike, flattens the named cell through the transform of every instance below
it, and traces the gate, source and drain nets from the drawn layers. The
body of a res_high_po unit (poly under the polyres marker) is no wire, and a
via3 that lands on capm joins a MIM top plate to met4 and not met3, so the
resistors and capacitors of a block keep its nets apart. A net carries every label that
lies on it, at any level of the hierarchy, so a block works as a cell does.
The named cell is found in the extracted netlist through the extractor's own
top cell, so it need not be the first cell of the file. A GDS written by
KLayout, which writes every cell after the cells it places, is judged as the
drawn one. Where the number of traced devices differs from the number of drawn
gates, the check cannot run and fails.

The input pair is chosen by the labels on gate nets. Where gate nets carry
`inp` and `inn`, the pair is the fingers on those two nets, A on `inp` and B
on `inn`. Where no gate net carries either, the pair is the fingers on the
gate net labelled `ga` and the one labelled `gb`, as in a primitive. A label
that reaches no gate is ignored, so the filter input `inp` at the top of
`flf_stage1`, which reaches only resistors, leaves the OTA's input pair one
level down to be judged. The check fails when several gate nets carry one of
the two labels, when both are on one net or when one of them reaches no gate,
and it prints the labels of the pair it judged (`input pair on inp/inn`).

On that pair it checks that the gate centroids of A and B agree within one
5 nm step and that each device is kept on itself by the reflection in the
vertical axis or the 180 degree rotation about that centroid, that every row
of the pair ends in a dummy at both ends, and that the innermost tap ring
around the pair is closed, holds no other device and lies no farther out than
`guard_ring` draws it. A row ends where tap lies between two fingers, so the
row of a neighbouring instance never continues the pair's row. A wire of the
block that reaches a pad inside the ring is not taken as part of the pair.

Every tap of the library is drawn as a closed ring, so in every cell and
block each tap shape must enclose an area, whatever its shape and however far
it lies from the next tap. Each ring must also be contacted on li and met1 on
all four sides and labelled.

Every instance whose own labels include `ta`, `ba`, `tb` and `bb`, the top
cell included, is a capacitor pair, judged on the MIM units within its extent.
The check traces each unit's plates and takes as A the units between the nets
under that instance's `ta` and `ba` labels, and as B those under `tb` and `bb`.
A and B must share a common centroid with the same symmetry, and every unit on
the edge of the grid must be a dummy. The Miller and bypass arrays of the OTA
are therefore judged as two pairs, each on its own grid. MIM units that lie in
no labelled array are not judged.

The planted faults `centroid_finger_moved`, `dummy_removed` and `ring_opened`
under tests/faults must each fail it. `tests/test_geometry_blocks.py` applies
each one to a copy of the project and holds that it also fails, for its own
rule, on an OTA-like block and an `flf_stage1`-like block built from the
patched primitive (`tests/cases/blocks.py`).

## Testbenches

The testbenches are plain ngspice decks under `benches/`. signoff runs them
over the corners on the extracted netlists, or on the schematic of a cell that
has no layout yet. Each deck instantiates `ota_miller` or `flf_stage1`, feeds
it from `{vdd}` and prints its figures as `name = number`. The common-mode reference `vcm_v`
and the reference current `ibias_a` are parameters in
`design/ota_miller.param`, which the configuration's `[spice] include` adds to
every simulation.

The benches are listed in the following table.

| Bench         | Circuit                                                                 | Figures                               |
|---------------|-------------------------------------------------------------------------|---------------------------------------|
| `op`          | unity-gain differential feedback, .op, input common mode `vicm_mv` above the output common mode | idd_ma, vos_mv, vcm_out_v, tail_vds_v |
| `startup_ota` | the same loop with no shift, and vdd, vcm and the reference ramped from 0 V in 1 us from an all-zero state, 20 us transient sampled finely towards its end | vcm_err_mv, tail_vds_v |
| `loopgain`    | the op loop broken between each output and its 1 pF load by a differential Middlebrook probe, AC from 1 Hz to 10 GHz at 50 points a decade | dc_gain_db, ugf_mhz, pm_deg, gm_db |
| `cmloop`      | unity-gain differential feedback with the input common mode held at vcm + `vicm_mv`, the CMFB loop broken between `cms` and `cmi` by a Middlebrook probe, the same sweep | dc_gain_db, ugf_mhz, pm_deg, gm_db |
| `hd3`         | flf_stage1, 500 kHz sine for 1 Vpp differential at x1, input common mode `vin_cm_mv` off vcm, `idac_ua` drawn from each summing node, FFT of four coherent periods | hd3_dbc, hd2_dbc, vout_vpp |
| `noise`       | flf_stage1, .noise at the differential output from 10 Hz to 500 kHz, against a 600 mV peak differential sine, with each device's noise integrated by ngspice | vn_uv, dr_db, mos_noise_share |

In op and startup_ota each input follows the opposite output, so the false low
state of the OTA (outputs and inputs near ground, tail off) is a solution of
the bench too and shows as a miss of `tail_headroom`, `startup_ota_vcm_out` or
`startup_ota_tail_vds`. In startup_ota, vcm_err_mv is the largest magnitude of
the output common mode less vcm over the samples of the last microsecond, and
tail_vds_v the lowest tail voltage there, so a common-mode loop that still
rings reads as an error. `tests/test_benches.py` runs both decks on stand-in
OTAs made of ideal sources (`tests/cases/benches`) and compares their figures
with hand values.

### Start-up sampling

The two start-up benches, startup_ota and startup, judge the last microsecond
of a 20 us transient. startup runs the stage with a maximum step of 10 ns, and
startup_ota runs the OTA alone, whose extracted netlist is the slower to
solve, with a maximum step of 40 ns. Such a step alone reads a ring above
5 MHz (1.25 MHz at 40 ns) low, and it can sample a ring at a multiple of
100 MHz (25 MHz) at its zero crossings, where ngspice's truncation-error
control sees nothing that would shorten the step. Each deck therefore holds
an idle source, `Vgrid`, whose PWL corners its control section lays out
before the run. ngspice lands on every corner and leaves it with short
steps. The samples of the last microsecond are given in the following table,
by the time left to the end of the run.

| Deck        | Time left      | Corners of Vgrid                                   | Gap between samples, as checked       |
|-------------|----------------|----------------------------------------------------|---------------------------------------|
| startup     | 1 us to 250 ns | none, the 10 ns maximum step                       | at most 5 % of the time left after it |
| startup     | 250 ns to 1 ns | 67, at 250 ns x 0.92^k of time left, so 8 % of the time left apart | at most 5 % of the time left after it |
| startup_ota | 1 us to 1 ns   | 170, at 1 us x 0.96^k of time left, so 4 % of the time left apart | at most 5 % of the time left after it |
| both        | last 1 ns      | 12, 80 ps apart                                    | at most 50 ps                         |

After the run each deck checks every gap in the last microsecond against the
last column, and a run that misses the bound prints no figure, which voids it.
Every period of a ring of up to 1 GHz that ends with the run then holds
samples at most a twentieth of a period apart, so its largest sample lies
within 1 - cos(pi/20) = 1.2 % of the peak, and no sample reads past the peak.
A ring that lasts to the end of the run is therefore read at no less than
98.8 % of its amplitude, at any phase. A ring that dies away before the end is
read only as well as the samples of the time it ran, which are 10 ns apart
in startup before the last 250 ns and 40 ns apart in startup_ota before the
last microsecond. Like any source corner, each corner of Vgrid restarts the
integration at first order for one step.

The grid of startup adds 334 samples to the 2017 to 2019 of a run on the
extracted netlists, and every figure of both benches stayed the same to the
printed digit at all 15 points (`signoff sim signoff/integrator_1v8.toml
startup startup_ota --corner tt,ss,ff,sf,fs --at temp=-40,27,125 --samples 0
-j 3`, with and without the grid). startup_ota's deck of that run at tt and
27 C, run again with ngspice, read the same figures with its 40 ns step and
1 us grid as with the 10 ns step and 250 ns grid (18.229 mV and 0.3745 V), in
31 s of CPU time against 57 s.

In `tests/test_benches.py` and `tests/test_stage.py` the stand-ins ring at
33, 100 and 250 MHz and at 1 GHz, from two starting phases a quarter period
apart, with amplitudes just past each limit by more than the 1.2 % and just
inside it: 50.7 and 49.9 mV in the output common mode, 101.3 and 99.9 mV about
a tail at 0.25 V, and 12.2 and 11.9 mV about a 1.2 V common mode, whose band
in startup is 12 mV. Each deck is also run without its grid, cut short, and
with a uniform step of 51 and 49 ps, just past and just inside the last
bound. Only the 49 ps run prints a figure.

### Loop probe

Each loop bench runs two AC analyses. The first injects a voltage in series
at the break and the second a current into its load side, and the deck writes
the ratios tv = -v_y/v_x and ti = -i_y/i_x to `loop.dat` in `$SIGNOFF_DIR`,
with y on the driving side of the break and x on the load side. In loopgain
the two halves take +v/2 and -v/2 (and +i/2 and -i/2), so only the
differential loop is excited and the DC operating point is that of op. The
post script `python3 -m glelayout.measure.probe` combines the ratios into the return
ratio T = (tv ti - 1)/(tv + ti + 2), which is positive at DC for negative
feedback, and prints its figures by the rules in the following table.

| Figure     | Rule |
|------------|------|
| dc_gain_db | 20 log10 \|T\| at 1 Hz |
| ugf_mhz    | the last 0 dB crossing of the sweep, interpolated linearly in log frequency, if it is downward, and otherwise 0 |
| pm_deg     | 180 deg plus the phase at that crossing, with the phase unwrapped continuously from 1 Hz and no modulo. It is -180 with no UGF, and -180 when Re T < 0 at 1 Hz (positive feedback). |
| gm_db      | the gain below 0 dB at the -180 deg phase crossing nearest the UGF, which is the first above it when pm_deg is 0 or more, the last below it when pm_deg is negative, and the first of the sweep with no UGF. Positive feedback gives -dc_gain_db. With no such phase crossing it is the gain below 0 dB at 10 GHz, a bound only while the gain keeps falling. |

The last crossing is judged because above it the gain stays below 0 dB to the
end of the sweep. An earlier crossing is not judged, so a margin lost at a
lower crossing of a conditionally stable loop is not seen. A missing or
garbled `loop.dat`, or one that does not run from 1 Hz to 10 GHz, makes the
post script exit non-zero without a figure, which voids the run.

cmloop holds the input common mode because with the inputs following the
outputs, as in op, the input common mode feeds the output common mode back
with a positive gain. The probe at `cms` then reads that path in series with
the CMFB. `signoff sim signoff/integrator_1v8.toml cmloop
--schematic --corner tt --at temp=27 --at cm_tracking=0,1 --samples 0` gives
T = +2797 at DC with the input common mode held (68.9 dB, 35.7 MHz, 92.0 deg)
and T = -44 with it tracking (32.9 dB and pm_deg -180 by the rule above), so
the input path has a gain of about +64 with the CMFB open. The same loop with
tracking inputs settles in startup_ota at all 15 points (`signoff sim
signoff/integrator_1v8.toml startup_ota --schematic --corner tt,ss,ff,sf,fs
--at temp=-40,27,125 --samples 0`), so the sign rule misjudges that form of
the loop as positive feedback. `cm_tracking = 1` selects it.

`tests/test_probe.py` checks the rules on return ratios of known loops
(`tests/cases/loops.py`) and the post script on good, garbled and missing
files. `tests/test_loops.py` runs both decks on stand-in OTAs of ideal sources
(`tests/cases/benches/loop_*.spice`, `cmloop_*.spice`) against hand values,
among them a three-pole loop with a margin of -13.0 deg. At tt and 27 C it
holds loopgain on `ota_miller` within 3 % in DC gain and UGF and 2 deg in
phase margin of an open loop whose DC loop is closed through 1 GH and 1 F.
The same comparison for cmloop is a listed miss. Driving `cmi` from an ideal
source leaves `cms` without the CMFB gate's load (cgg 21 fF), so that open
loop reads 38.5 MHz against the probe's 35.7 MHz.

`make corners-schematic` runs every deck under `benches/` through
`signoff sim --schematic` at the five corners and at -40, 27 and 125 C, spread
over all cores, without mismatch samples. It writes to
`build/signoff/corners-schematic` and fails when a run gives no figure or a
row is missed.

### Rejection and common-mode step

cmrr and psrr hold `ota_miller` in gain-of-one resistive feedback. Each input
is fed from its source through 20 kohm, and each output returns to the
opposite input through 20 kohm. The resistors are ideal, so the figures are
those of the OTA. With 100 kohm the input pair's capacitance at the summing
nodes gave 2.9 dB of peaking in the closed-loop response at ff and -40 C,
and 20 kohm gave none there or at ss and 125 C (scratch AC runs, not kept).
cm_step uses the loop of op, so the input common mode follows the output
common mode.

The benches and their figures are listed in the following table.

| Bench   | Stimulus | Figure | Definition |
|---------|----------|--------|------------|
| cmrr    | inputs driven 1 V apart, then 1 V together, AC at 1 MHz | cmrr_db | 20 log10 of the differential gain over the gain from the input common mode to the differential output |
| psrr    | 1 V of AC on vdd, sources at vcm, 1 kHz and 1 MHz | psrr_dm_db | -20 log10 of the gain from vdd to the differential output, the lower of the two frequencies |
|         |          | psrr_se_db | the same to outp and to outn, the lowest of the four values |
| cm_step | vcm 100 mV up at 50 ns and back at 550 ns, 1 ns edges, 1050 ns transient with steps of at most 0.5 ns | cm_settle_ns | from the start of an edge to the last time the output common mode lies more than 1 mV from its value at the end of that step's 500 ns window, the longer of the two steps |
|         |          | cm_overshoot_pct | the greatest excursion past that final value, in percent of 100 mV, the larger of the two steps |

The decks write `cmrr.dat`, `psrr.dat` and `cm_step.dat` to `$SIGNOFF_DIR`,
and the post scripts `python3 -m glelayout.measure.rejection cmrr` (or `psrr`) and
`python3 -m glelayout.measure.settle` print the figures. A missing or garbled file,
a frequency other than those above, or a vcm that does not step as the deck
applies it makes the post script exit non-zero without a figure. An output
common mode that moves less than half the step reads the whole window of
500 ns. The reference current and vcm are ideal sources, so in psrr the
ripple reaches the OTA only through its vdd pin.

Without mismatch the schematic is symmetric, and the gain from the input
common mode or from vdd to the differential output is rounding noise, at
least 282 dB below the reference at all 15 points. A gain under 1e-10 of
the reference prints 200 dB, so cmrr_db and psrr_dm_db print 200 at every
corner point and mean something only over mismatch samples. The cmrr row is
judged over 30 samples at tt. The project row psrr_dm has no samples and
reads 200 dB, so the project row psrr_dm_mismatch holds the same 60 dB over
30 samples.

The worst figures on the schematic are given in the following table, from
`signoff sim signoff/integrator_1v8.toml cmrr psrr cm_step --schematic
--corner tt,ss,ff,sf,fs --at temp=-40,27,125 --samples 0 -j 3` and, for the
sample rows, `signoff sim signoff/integrator_1v8.toml cmrr psrr --schematic
--corner tt --samples 30 -j 3`.

| Figure           | Row              | Limit           | Worst on the schematic        |
|------------------|------------------|-----------------|-------------------------------|
| cmrr_db          | cmrr             | at least 60 dB  | 76.8 dB at tt, sample 28      |
| psrr_dm_db       | psrr_dm_mismatch | at least 60 dB  | 70.7 dB at tt, sample 30      |
| psrr_dm_db       | psrr_dm          | at least 60 dB  | 200 dB (the ceiling) at every point |
| psrr_se_db       |                  |                 | 21.2 dB at sf, -40 C, 1 MHz   |
| cm_settle_ns     | cm_settle        | at most 100 ns  | 94.6 ns at ss, 125 C          |
| cm_overshoot_pct |                  |                 | 17.9 % at sf, -40 C           |

Over the 30 samples cmrr_db runs from 76.8 to 113.7 dB and psrr_dm_db from
70.7 to 104.2 dB, nearly the same at both frequencies. psrr_se_db is set
by the output common mode, which moves equally on both outputs by 28.7 dB
less than the ripple at tt and 27 C.

In `signoff run` the three benches add 70 runs: cmrr over 30 samples, psrr at
the five corners and over 30 samples, and cm_step at the five corners. One
`signoff sim` call at ss and 125 C took 2.9 s for cmrr or psrr and 13.3 s
for cm_step, so they add about 4.3 CPU-minutes.

`tests/test_ota_benches.py` runs the decks on stand-ins of ideal sources
(`tests/cases/benches/rejection_ideal.spice`, `cm_step_*.spice`) against
hand values. With equal resistors the loop's CMRR is that of the OTA, so a
stand-in with a differential gain of 1000 and a gain of 1 from the input
common mode to the differential output reads 60.000 dB. Supply gains through
a 10 kHz low-pass or high-pass reach both outputs in known shares, so each
frequency and each output is the worse one in some case. A one-pole output
common mode with a time constant of 20 ns reads 92.60 ns against 92.61 ns by
hand for a 1 ns ramp, and two poles at 10 MHz with a damping of 0.5 read an
overshoot of 16.301 % against 16.301 %. The post scripts are also tested on
hand-made gains and waveforms, with each order of the two frequencies, the
two outputs and the two steps, and with missing and garbled files.

### Distortion and noise

hd3 and noise run on `flf_stage1` with x2 and x3 held at vcm and 1 pF from
each output to ground. In hd3 the filter input is a 500 kHz sine about vcm
plus `vin_cm_mv`, and a current source draws `idac_ua` from each summing
node. Two AC runs, at 1 Hz and 500 kHz, set the drive for 1 Vpp differential
at x1 and its start phase to -arg(h(500 kHz) - h(1 Hz)). From that phase a
one-pole stage takes no step from its operating point, so the sine starts
at steady state. The transient runs 14 us with steps of at most 10 ns (200 a
period) and writes the differential output to `hd3.dat`. At tt and 27 C on
the extracted stage a 5 ns step read HD3 as -94.453 dBc and the 10 ns step
-94.444 dBc, in 20 s of CPU time against 30 s.

The post script `python3 -m glelayout.measure.fft` takes the four periods after
6 us, resamples them onto 128 points a period by cubic interpolation
through the four nearest simulator points, and reads HD3 and HD2 from the
FFT bins of the third and second harmonics. vout_vpp is twice the
fundamental's peak. The script refuses a capture and prints no figure in
the cases given in the following table.

| Refused when                                                   | Because |
|----------------------------------------------------------------|---------|
| the window is not a whole number of at least four periods, or the data do not span it | the bins would not fall on the harmonics |
| a simulator step in the window is longer than 1/50 of a period | the interpolation would not hold |
| a bin other than DC is as large as the fundamental's           | the signal is not coherent with the window |
| a bin next to the third harmonic is within 25 dB of it          | leakage or start-up residue would move HD3 by 0.5 dB or more |
| the fundamental is more than 1 % off the swing the deck set     | HD3 would be read at another level |

The settling time was chosen from a copy of the deck that settles 17 us,
run at the five corners and three temperatures and at ss with the 12
input common-mode points. After 3 us HD3 was within 0.37 dB of its value
at 17 us at every point, and after 2.5 us within 1.59 dB. The residue next
to the third harmonic comes from the start-up of the distortion products
themselves. It decays with R C and scales with HD3, so its distance below
HD3 depends on the time alone. At ss and 125 C with vin_cm_mv = 100, the
worst point, it lies 14.8 dB below HD3 after 3 us, 24.9 dB after 5 us and
30.0 dB after 6 us, which is why the bench settles 6 us. HD2 below about -130 dBc reads this residue and not the
circuit. At tt and 27 C on the schematic the FFT reads HD3 as -94.55 dBc and
ngspice's `fourier` over the last period of the same run as -94.58 dBc.

noise runs .noise from the differential output to a differential source at
the input. A decade sweep from 10 Hz cannot end on 500 kHz, so the band is
swept at 100 points a decade to 100 kHz and then in 1 kHz steps from
101 kHz. `python3 -m glelayout.measure.noise` integrates the squared density with
the trapezoid rule in log frequency, which is exact for 1/f noise. It prints
vn_uv and dr_db = 20 log10((0.6 V / sqrt 2) / vn).

The deck asks ngspice for a noise summary at every frequency point, so
ngspice also integrates the output noise of every device and of each of its
generators over each sweep. These values go in the integrated plots, noise2
for the first sweep and noise4 for the second, in rms volts, beside
onoise_total and inoise_total. The deck writes the two plots to
`noise_parts.dat`, each as one header line and one row. The first column is
ngspice's default scale of the plot, a copy of some other column, so every
column is read by its name. A summary count above 1 would shorten the
spectral plot to the summary points, so the count stays at 1.

The post script classes each device by the element letter that begins its
flattened name, m for a MOSFET and r for a resistor. BSIM4 devices are named
onoise_total.m.xdut.x3.msky130_fd_pr__nfet_01v8 in the extracted stage, and
resistors and MOS levels 1 to 3 onoise_total_r.xdut.x5.x0.rbody. The kit's
nfet_01v8 and pfet_01v8 are subcircuits around one M element, and
res_high_po is a subcircuit of two R elements (rhead and rbody). The class
therefore follows the device model, while the instance names differ between
the schematic and Magic's extraction. A generator's column (the device's
name followed by .1overf, .id, _thermal and the like) lies inside the
device's own sum and is not counted again, and the input-referred columns
(inoise_total and its parts) are not counted at all. A device's noise power
is the square of its value, and mos_noise_share is the MOS devices' power
over that of every device, both added over the two sweeps.

Two sums are checked in each sweep, each within 1 % of the power. The
devices must add up to the integral of onoise_spectrum from `noise.dat` over
the sweep's own points (up to 100 kHz, or from 101 kHz on), and to the
sweep's onoise_total squared where that is a number. The step from 100 kHz
to 101 kHz lies in neither sweep, as in ngspice's own integrals.

ngspice integrates each device between neighbouring points as a power of
frequency. For a device that reaches the differential output through a
nearly zero gain, such as one acting on the common mode, the tiny density
jumps between points, the fitted power overflows and the device and
onoise_total come out nan. Such a device is left out, which the check
against the spectrum bounds to 1 % of the sweep's power, and where it is a
MOS device the whole shortfall against the spectrum is counted as MOS
noise, so mos_noise_share errs high.

The script prints no figure and exits with 1 in the cases given in the
following table.

| Refused when                                                   | Because |
|----------------------------------------------------------------|---------|
| the spectrum does not run from exactly 10 Hz to 500 kHz, or a step is wider than 5 % | the integral would not be that of the band |
| `noise.dat` is missing, has no header of its own, a row of another column count, or a density that is negative or not a number | the data are not those the deck writes |
| `noise_parts.dat` is missing, is not two pairs of a header and a row, has a header without onoise_total, a row of another length than its header, a value that is negative or infinite, or one name twice with two values | the data are not those the deck writes |
| a column is no noise contribution, or its device is neither an M nor an R element | noise of an unknown kind would be left out of the share |
| no device's contribution is found in a sweep                   | the deck ran without the summary |
| a sweep's finite devices differ from the integral of onoise_spectrum over the sweep, or from its onoise_total squared where that is a number, by more than 1 % of that power | a device is missing, counted twice or hidden by a nan, or the two files are not of the same run |

`tests/test_fft.py` and `tests/test_noise.py` run both decks on stand-in
stages (`tests/cases/benches/stage_*.spice`). An OTA of y = a1 e + a3 e^3 in
the stage's resistors without C reads HD3 as -100.09 dBc against -100.03 dBc
from the closed-loop formula. The record's R and C around a noiseless ideal OTA read
139.965 uV against the 139.971 uV of the resistor formula and the filter
record, and ngspice's own integration of the same spectrum agrees within
0.001 %. The same stand-in reads mos_noise_share = 0. A stand-in with 10 kohm
from each output to vcm and the drain of a level-1 nfet of gm = 100 uS on x1p
reads 0.25, which is gm R / (3 + gm R). A stand-in whose outputs take their
common mode from vcm through 1 Tohm makes ngspice write nan for that
resistor and for onoise_total in the second sweep, and reads 139.965 uV and
mos_noise_share = 0. Synthetic files hold a MOS and a resistor contribution
of unequal size in both column orders, sweeps of unequal share in both
orders (the share weighs them by power), generators under their device and
one without it, both sums just inside and just past 1 % on both sides for
either sweep, and the refusals of the table above. For nan they hold a
resistor left out, a MOS device whose unequal shortfalls in the two sweeps
go to the MOS devices in both orders, a nan device hiding just under and
just over 1 %, a nan onoise_total beside finite devices, and the bounds of
zero and infinity.

The test also runs the deck on the schematic of flf_stage1 at tt and 27 C
with ngspice directly (15 s with the machine's load average near 12). The
resistors' part reads 137.22 uV, 0.17 dB under the formula's 139.971 uV,
against a limit of 0.5 dB. No device is nan there. Read from the run's
folder, each sweep's devices add up to its onoise_total squared within
2e-9 of the power and to the integral of onoise_spectrum over its points
within 3.1e-6, against a limit of 1 %.

The rows read as follows on the schematic, from `signoff sim
signoff/integrator_1v8.toml hd3 noise --schematic -j 3`.

| Row           | Limit           | Worst on the schematic                             |
|---------------|-----------------|----------------------------------------------------|
| hd3           | at most -66 dBc | -86.9 dBc at ff, 125 C                             |
| hd3_mismatch  | at most -66 dBc | -89.9 dBc, sample 22 of 30 at tt                   |
| hd3_input_cm  | at most -66 dBc | -85.6 dBc at ff, 125 C, vin_cm_mv 100, idac_ua 0   |
| dynamic_range | at least 80 dB  | 52.6 dB at ff, 125 C, unmet and pending            |

The output noise is 916 to 989 uV against the 140 uV of the resistors
alone, so the dynamic range is about 17 dB short of the record's 69.6 dB.
One hd3 run on the schematic at tt and 27 C took 13 s and one noise run,
before the deck wrote the contributions, 6 s, with the machine's load average
near 9 on its 8 cores.

The project row ota_noise_share holds mos_noise_share at most 0.5 at every
corner at 27 C and 125 C after extraction. The OTA's flicker noise hardly
moves with temperature while the resistors' noise follows kT, so the share is
largest at -40 C. The row leaves -40 C out because the total noise is lowest
and the dynamic range highest there. The row reads as follows after
extraction, from `signoff sim signoff/integrator_1v8.toml noise --corner
tt,ss,ff,sf,fs --at temp=27,125 --samples 0 -j 3 --out
build/signoff/noise-share` at fae3ed7. It is unmet and pending, at 0.981 at
ss, 27 C, and the least share is 0.973 at ff, 125 C. The -40 C points were
not run, nor was the share run on the schematic at any corner other than tt,
27 C.

| Corner | 27 C  | 125 C |
|--------|-------|-------|
| tt     | 0.980 | 0.974 |
| ss     | 0.981 | 0.976 |
| ff     | 0.979 | 0.973 |
| sf     | 0.979 | 0.974 |
| fs     | 0.980 | 0.974 |

At all ten points each sweep's devices add up to its onoise_total squared
within 4e-11 of the power. Both sweeps' devices read 0.097 % to 0.135 % under
the integral of onoise_spectrum, and the 100 kHz to 101 kHz step accounts
for this within 3e-6 of the integral at every point.

The contributions of the same run at tt and 27 C are grouped in the
following table. The extracted devices carry Magic's names, so they were
grouped by their nets with a scratch script that is not committed: the input
pair by a gate on iip or iin, the stage-one loads as pfets on o1p or o1n, the
pull-downs as nfets gated by ibias on o1p or o1n, and every other MOS device
under others (the load's own reference among them). The devices add up to
950.66 uV over the two sweeps, and the output noise is 951.22 uV.

| Group           | Share of the devices' noise power | Noise in the two sweeps |
|-----------------|-----------------------------------|-------------------------|
| input pair      | 0.867                             | 885.0 uV                |
| stage-one loads | 0.085                             | 277.5 uV                |
| pull-downs      | 0.027                             | 156.9 uV                |
| other MOS       | 0.0005                            | 21.8 uV                 |
| resistors       | 0.020                             | 135.8 uV                |

Flicker noise (the .1overf generators) makes 0.971 of the devices' noise
power and the MOS channel's thermal noise 0.009. The resistors' part of
135.83 uV lies 0.26 dB under the formula's 139.971 uV.

`noise_parts.dat` holds 11267 columns in each of its two rows, the output
and the input-referred noise of every device and generator, 1.49 MB a run
and 14.9 MB for the ten runs above. The ten runs took 69 s and 57 s in two
runs of the command, the first on the same deck and post script before their
commit, each with the extraction and with the machine's load average between
14 and 22 on its 8 cores. Earlier runs of the same command took 65 s at
b6496c5 and 128 s and 148 s at 53a2e42, at a load average between 15 and 22. Copies of the tt, 27 C run
folder with signoff's .spiceinit were run three times each, one run at a
time in a rotating order, with the deck and post script of b6496c5 (no
share), of 53a2e42 (every device's spectrum in `noise_parts.dat`) and of
fae3ed7, at a load average of 16 to 19. The times are given in the following
table as the least to the greatest of the three.

| Deck    | ngspice wall   | ngspice CPU    | Post script wall | Contributions file |
|---------|----------------|----------------|------------------|--------------------|
| b6496c5 | 8.9 to 9.5 s   | 8.8 to 9.5 s   | 0.3 to 0.7 s     | none               |
| 53a2e42 | 12.6 to 15.7 s | 12.5 to 15.5 s | 6.8 to 8.6 s     | 81.7 MB            |
| fae3ed7 | 9.5 to 10.6 s  | 9.3 to 10.4 s  | 0.5 to 0.9 s     | 1.49 MB            |

One run with the share therefore takes about 1.1 times as long as one
without it, against 2.3 times with every device's spectrum.

## gm/ID tables

`make` sweeps sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 in ngspice
with the kit's combined model library
(`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`) and writes one table
per device, corner and temperature to `build/gmid/{device}_{corner}_{temp}.npz`,
for example `nfet_01v8_ss_-40.npz`. Each table is a compressed NumPy archive
whose header holds the resolved library path, the device, corner and
temperature, the axes, the quantity names and the SHA-256 of every input. The
tables are swept again only when `glelayout/design/gmid.py` or one of the kit's FET
model files changes, and they are never committed.

Each point holds the values of one 2 um wide finger divided by its width. The
grid is given in the following table.

| Axis        | Values                                       |
|-------------|----------------------------------------------|
| L           | 0.15, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 4 um |
| VGS         | 0 to 1.8 V in 10 mV steps                    |
| VDS         | 0.1, 0.2, 0.4, 0.9, 1.8 V                    |
| VSB         | 0, 0.15, 0.3, 0.45, 0.6 V                    |
| corner      | tt, ff, ss, fs, sf                           |
| temperature | -40, 27, 125 C                               |

The pfet tables take |VGS|, |VDS| and |VSB| as axes and hold magnitudes, so
both devices are read with positive numbers. The stored and derived quantities
are listed in the following table, with the ngspice instance parameters of the
BSIM4 device they come from.

| Quantity | Unit | From                           |
|----------|------|--------------------------------|
| `id`     | A/um | `id`                           |
| `gm`     | S/um | `gm`                           |
| `gds`    | S/um | `gds`                          |
| `gmb`    | S/um | `gmbs`                         |
| `cgg`    | F/um | `cgg + cgso + cgdo + cgbo`     |
| `cgs`    | F/um | `-cgs + cgso`                  |
| `cgd`    | F/um | `-cgd + cgdo`                  |
| `cdd`    | F/um | `cdd + cgdo + capbd`           |
| `vth`    | V    | `vth`                          |
| `gm_id`  | 1/V  | gm / id                        |
| `gm_gds` | V/V  | gm / gds                       |
| `ft`     | Hz   | gm / (2 pi cgg)                |

The capacitances are therefore the intrinsic BSIM4 values plus overlap, in the
sense cgg = dQg/dVg, cgs = -dQg/dVs, cgd = -dQg/dVd and cdd = dQd/dVd. `cdd`
also holds `capbd`, which at the kit's default AD = PD = 0 is only the
gate-edge junction sidewall, so the drawn drain area adds to it. The
conductances and capacitances are those between the model's internal source
and drain nodes and leave out its series resistance (about 34 ohm at each end
of a 2 um finger).

The lookup functions of `glelayout.design.gmid` are listed in the following table.
Every one takes `corner="tt"` and `temp=27` as well, L in um and voltages in V.

| Function                                         | Returns                                               |
|--------------------------------------------------|-------------------------------------------------------|
| `lookup(device, quantity, l, vgs, vds, vsb=0.0)` | the quantity at L, VDS and VSB, at one VGS, at an array of them, or over the whole VGS axis when `vgs` is left out |
| `lookup(device, quantity, l, vds=.., vsb=.., gm_id=..)` | the quantity at the VGS where gm/ID has the given value |
| `vgs_for_id(device, l, id_w, vds, vsb=0.0)`      | VGS for a current density `id_w` in A/um              |
| `vgs_for_gm_id(device, l, gm_id, vds, vsb=0.0)`  | VGS for a gm/ID in 1/V, the highest VGS where several give it |
| `table(device, corner, temp)`                    | the loaded table, with the same lookups as methods    |

For example `lookup("nfet_01v8", "id", 0.5, vds=0.9, vsb=0.3, gm_id=15)` gives
the current density of an L = 0.5 um nfet at gm/ID = 15 1/V. The pfet's gm/ID
rises a second time in moderate inversion, which is why `vgs_for_gm_id` can
meet a value more than once.

The lookup interpolates with monotone piecewise-cubic (PCHIP) curves along VDS,
then VSB, then VGS, on the logarithm of `id`, `gm`, `gds` and `gmb` and on the
value of the others, so a node of the table returns its stored value. L, the
corner and the temperature are not interpolated. A query off any axis raises
`ValueError` naming the axis, the value and its span, an L that is not in the
table raises `ValueError` naming the list, and a table that is missing,
truncated or unreadable raises `gmid.TableError` naming the file. The VDS axis
is coarse. Near the edge of saturation a value between two VDS nodes can be
well off, `gds` most of all, and `gds` is best read at a tabulated VDS where it
matters.

`tests/test_gmid.py` sweeps a tt, 27 C table of both devices once per test
run and compares it with direct ngspice runs of `tests/cases/gmid_op.sp`:
ID, gm and vth at one point off the grid in VGS, VDS and VSB within 2 %, every
L at one node within 0.1 %, and the four capacitances against AC terminal
currents within 1 %. `test_built_tables` reads the 30 tables under
`build/gmid`, so `make` must run before pytest, as it does in `make test`.

A full build (`rm -rf build/gmid && time make gmid`, 15 ngspice runs of both
devices in a pool of 8 workers, one per core) took 30 s on this machine's
8 cores. The load average was 1.9 when it started, and no other flow showed in
the process list. The 30 tables take 77 MB.

## OTA

`ota_miller` is a fully differential two-stage Miller OTA with continuous-time
CMFB, built only from the primitives' own subcircuits. `python -m
glelayout.design.sizing` sizes it from the gm/ID tables, the specification's limits
and the filter record, and writes `build/sizing/ota_miller.toml` and
`ota_miller.param`. The committed copies under `design/` are what the cells
are drawn from, and two `[[rebuilt]]` entries hold them equal to a fresh
sizing. `python -m glelayout.blocks.ota` writes the schematic
`build/spice/ota_miller.spice` and the layout `build/gds/ota_miller.gds` from
one instance table, and signoff judges every OTA row on the netlist that
Magic extracts from the layout with wire resistance.

The ports are listed in the following table, in subcircuit order, with the
bias and supply at which every figure of the project was measured.

| Port       | Direction | Function                                                                             |
|------------|-----------|--------------------------------------------------------------------------------------|
| inp, inn   | in        | differential input                                                                   |
| outp, outn | out       | differential output                                                                  |
| vcm        | in        | output common-mode reference, 1.16 V (`vcm_v` of the sizing record)                  |
| cms        | out       | CMFB sense midpoint of the output resistor strings                                   |
| cmi        | in        | CMFB sense gate, joined to cms outside the cell                                      |
| ibias      | in        | 10 uA reference current drawn into the pin from vdd (`ibias_a` of the sizing record) |
| vdd        | supply    | 1.8 V                                                                                |
| vss        | supply    | ground                                                                               |

The instances are listed in the following table, as the record of the last
sizing gives them.

| Instance   | Primitive                 | Devices                                                    | Nets                          |
|------------|---------------------------|------------------------------------------------------------|-------------------------------|
| `pair`     | diffpair_centroid         | nfet_01v8, 10 fingers of 2 um x 0.5 um a side              | inp, inn to o1n, o1p; tail    |
| `tail`     | mirror_cascode, no cascode | nfet_01v8, 1 um x 1 um, 2 fingers a unit, 2:26:14:4       | ibias to tail, ctail, pb      |
| `pulldown` | diffpair_interdigitated   | nfet_01v8, 2 fingers of 1 um x 1 um a side                 | ibias, ibias to o1p, o1n      |
| `load1`    | mirror_cascode, no cascode | pfet_01v8, 4 um x 0.35 um, 2 fingers a unit, 1:2:2        | cmg to o1p, o1n               |
| `cmfb`     | diffpair_interdigitated   | nfet_01v8, 4 fingers of 2 um x 0.5 um a side               | cmi, vcm to cmg, vdd; ctail   |
| `stage2`   | diffpair_interdigitated   | nfet_01v8, 8 fingers of 2.5 um x 0.5 um a side             | o1n, o1p to outp, outn        |
| `load2`    | mirror_cascode, no cascode | pfet_01v8, 4 um x 1 um, 2 fingers a unit, 1:14:14         | pb to outp, outn              |
| `miller`   | mim_array                 | two 1.5 pF capacitors of eight 9.53 um units               | zp to outp, zn to outn        |
| `nulling`  | resistor_array            | two 0.69 um units in parallel a side, 627 ohm              | o1n to zp, o1p to zn          |
| `sense`    | resistor_array            | two strings of eight 0.69 um units, 200 kohm each          | outp, outn to cms             |
| `bypass`   | mim_array                 | two 106 fF capacitors of two 5 um units                    | outp, outn to cms             |

The sizing works in a designer's order. The input pair and Cc are chosen so
that gm1 / (2 pi Cc) is at least 70 MHz at the slowest of the 15 corner and
temperature points, cap corner included. `vcm` is the lowest value, on a
10 mV grid, that keeps 160 mV across the tail at the low end of the input
common-mode range at every point, with the DAC current through the summing
node's resistance at the resistor's own corner. Then the least stage-two
current is taken whose second pole lies 2.2 times above gm1 / (2 pi Cc) at
the fastest point and whose predicted DC gain stays at 63 dB or more at every
point and both ends of the input range. The record states each device, every
bias current, Cc, Rz, `vcm` and, at every point and three input levels, the
predicted tail voltage, input-pair drain-gate margin, gm1, DC gain, UGF and
phase margin. Its figures come from the tables and a three-node half-circuit,
so they are predictions, not simulations.

A pull-down of one tail unit (5 uA) on each stage-one output removes the
false low state of unity-gain feedback. With the input pair off, the
stage-one loads carry no current, the pull-downs hold the stage-one outputs
low, stage two lets its outputs rise and the pair turns on. The pull-downs are
a pair of their own, `pulldown`, with side A on o1p, side B on o1n and both
gates on the tail mirror's diode at `ibias`. Each side is the tail mirror's
unit device, so the current is that of a mirror output, while the pair can be
placed beside the input pair instead of along the tail mirror's row. With the
two pull-downs taken out of the schematic, .op of the op bench's circuit at
-40 C settles with both outputs between 0.05 and 0.24 V and the tail at 0 V at
all five corners (a scratch run with ngspice, not kept).

The following table gives the rows that the OTA's schematic meets, from
`make corners-schematic` on the schematic with the pull-down pair, at the five
corners and three temperatures, with the configuration's `rshunt = 1e12`.

| Row                    | Limit           | Worst on the schematic              |
|------------------------|-----------------|-------------------------------------|
| dc_gain                | at least 60 dB  | 64.7 dB at sf, 125 C                |
| ugf                    | at least 60 MHz | 65.9 MHz at ss, 125 C               |
| phase_margin           | at least 60 deg | 70.9 deg at ff, 125 C               |
| cmfb_phase_margin      | at least 50 deg | 75.7 deg at ff, 125 C               |
| dc_gain_input_cm       | at least 60 dB  | 62.7 dB at sf, 125 C, vcm + 90 mV   |
| ugf_input_cm           | at least 60 MHz | 64.4 MHz at ss, 125 C, vcm - 160 mV |
| phase_margin_input_cm  | at least 60 deg | 70.9 deg at ff, 125 C, vcm + 90 mV  |
| supply_current         | at most 1.5 mA  | 0.785 mA at ff, 125 C               |
| tail_headroom          | at least 0.15 V | 0.180 V at fs, -40 C, vcm - 160 mV  |
| startup_ota_vcm_out    | at most 50 mV   | 21.9 mV at sf, -40 C                |
| startup_ota_tail_vds   | at least 0.15 V | 0.316 V at fs, -40 C                |

The row offset_3sigma is unmet and pending. It reads 8.4 mV over 30 mismatch
samples at tt against 5 mV (`signoff sim signoff/integrator_1v8.toml op
--schematic --corner tt --samples 30`). The schematic writes every finger as
a device of its own, because the kit's models draw one mismatch sample for a
whole m-fold instance, which read 22.7 mV for the same circuit.

### Layout of the OTA

`glelayout.blocks.ota.layout` places every instance of the table as a reference to
its own cell and routes the nets between their pins with `glelayout.blocks.route`.
The router works on one grid of nodes 0.65 um apart on met2 and met3, one
net to a node, with met2 running along x and met3 along y at the lower cost.
The pitch holds a via2 landing beside a wire of another net on either layer,
so the wires are clean in DRC by construction, and every landing is taken
from the rule table in `glelayout.primitives.tech`. Each net is grown as a tree from its
first pin to the nearest pin not yet reached. The metal of every instance
blocks the nodes within spacing of it, met3 keeps 1.34 um from every capm
(Magic's capm.11), and over the input pair and the two MIM arrays only the
body net may run, on the ring, to reach it. The nodes at a pin that can be
reached only from the cell's edge are kept for their own net, and a net of a
differential pair pays more for a node within two tracks of its partner.
An edge stub is offered the two grid lines either side of its centre, or,
where its centre lies on a grid line, that line and its two neighbours. A
met2 wire that steps along y is as wide as the via landings it joins, so a
landing beside the rail that the wire reaches leaves no notch under the
spacing.

Every instance that carries both halves of a differential signal is centred
on x = 0, one above the other. The tail mirror, which carries none, is turned
90 degrees and stands at the left, and the sense array is turned 90 degrees
to save height. The rails run the width of the block on met1 and met2, 2 um
wide. The floorplan is given in the following table, bottom to top, from the
layout that `make` writes.

| Band or instance | Primitive                 | y (um)          | Size (um)      |
|------------------|---------------------------|-----------------|----------------|
| vss rail         |                           | -5.5 to -3.5    | 98.2 x 2.0     |
| `cmfb`           | diffpair_interdigitated   | 0 to 5.9        | 11.6 x 5.9     |
| `pulldown`       | diffpair_interdigitated   | 9.9 to 14.8     | 11.5 x 4.9     |
| `pair`           | diffpair_centroid         | 18.8 to 35.4    | 13.6 x 16.6    |
| `load1`          | mirror_cascode, pfet      | 39.4 to 47.3    | 11.5 x 7.9     |
| `stage2`         | diffpair_interdigitated   | 51.3 to 57.7    | 18.0 x 6.4     |
| `load2`          | mirror_cascode, pfet      | 61.7 to 69.6    | 81.3 x 7.9     |
| `nulling`        | resistor_array            | 73.6 to 81.8    | 8.6 x 8.1      |
| `miller`         | mim_array                 | 85.8 to 153.5   | 69.0 x 67.7    |
| `bypass`         | mim_array                 | 157.5 to 198.0  | 24.3 x 40.5    |
| `sense`          | resistor_array, turned    | 202.0 to 224.6  | 58.3 x 22.6    |
| vdd rail         |                           | 228.4 to 230.4  | 98.2 x 2.0     |
| `tail`           | mirror_cascode, turned    | 0 to 125.0, at x -49.9 to -44.6 | 5.3 x 125.0 |

The outline is 98.15 um x 235.95 um, 23158 um2, against the plan's estimate
of about 12000 um2. The instance boxes add up to 8903 um2. The block is tall
because the centred instances stand in one column, and wide because the
125 um tail mirror stands beside the 81 um stage-two load.

The ports are labelled on met3 at the outline, in the subcircuit order that
the configuration's `ports` key gives: `inp` on the left and `inn` on the
right at the pair's height, `outp` and `outn` likewise at the stage-two
load's height, `cmi` left and `vcm` right at the CMFB pair, `cms` left at
the sense array, `ibias` left at the pull-down pair, and `vdd` and `vss` on
met3 patches at the left end of their rails. `make picture` writes a KLayout
picture of the layout to `build/pictures/ota_miller.png`, which is not
committed.

Three changes to the primitives came from the parasitic budget. The source
bus of an interdigitated pair now runs between its two drain buses, and a
mirror without cascodes puts its source bus between its first two outputs,
so the stage-two drains and the stage-two load's outputs no longer run side
by side the length of their rows. The second group of a resistor array runs
right to left, so the two groups' `a` ports lie near mirror places. Before
these changes outp and outn shared 21.3 fF, 8.9 fF of it inside the
stage-two load alone. `python -m glelayout.measure.balance` reads the netlist that
signoff extracted and gives the following report after `signoff run
signoff/integrator_1v8.toml`.

```
net      ground  partner   output   allowance g/p/o    verdict
o1p        26.4      6.5        -   100.0/20.0/-       PASS
o1n        27.3      6.5        -   100.0/20.0/-       PASS
outp      136.3      9.7        -   200.0/10.0/-       PASS
outn      124.9      9.7        -   200.0/10.0/-       PASS
zp         13.8      1.7     36.7   20.0/-/40.0        PASS
zn         11.8      1.7     34.9   20.0/-/40.0        PASS
balance o1p/o1n to ground: 26.4 and 27.3, differ by 0.9 against 10.0  PASS
balance outp/outn to ground: 136.3 and 124.9, differ by 11.4 against 20.0  PASS
balance zp/zn to ground: 13.8 and 11.8, differ by 2.0 against 4.0  PASS
balance zp/zn to output: 36.7 and 34.9, differ by 1.7 against 4.0  PASS
```

Most of the zp and zn wiring to the output is the Miller array's own: its
met4 straps over the bottom plates give 36.7 and 34.9 fF in the array alone,
so the block's wiring adds almost nothing to it.

### OTA after extraction

The OTA is extracted with `parasitics = "rc"`. Its netlist holds 17507 wire
resistors, 82 % of them on vss. A loopgain point at tt and 27 C took 97 s
with them and 8 s in a scratch copy with the pieces of vss and vdd merged
into one node each, so the supply networks set the simulation time. The
configuration therefore selects ngspice's KLU solver, which ran the same
point in 38 s against 87 s with the default solver, the two started
together, with the same figures to the last printed digit.

Every OTA row is met on the extracted netlist at all 15 points and at both
ends of the input common-mode range. The worst figures are given in the
following table, from `signoff run signoff/integrator_1v8.toml`, beside the
schematic's.

| Row                    | Limit           | Worst after extraction               | On the schematic |
|------------------------|-----------------|--------------------------------------|------------------|
| dc_gain                | at least 60 dB  | 64.4 dB at sf, 125 C                 | 64.7 dB          |
| ugf                    | at least 60 MHz | 65.2 MHz at ss, 125 C                | 65.9 MHz         |
| phase_margin           | at least 60 deg | 71.1 deg at ff, 125 C                | 70.9 deg         |
| cmfb_phase_margin      | at least 50 deg | 72.8 deg at ff, 125 C                | 75.7 deg         |
| dc_gain_input_cm       | at least 60 dB  | 62.7 dB at sf, 125 C, vcm + 90 mV    | 62.7 dB          |
| ugf_input_cm           | at least 60 MHz | 63.5 MHz at ss, 125 C, vcm - 160 mV  | 64.4 MHz         |
| phase_margin_input_cm  | at least 60 deg | 71.1 deg at ff, 125 C, vcm + 90 mV   | 70.9 deg         |
| supply_current         | at most 1.5 mA  | 0.788 mA at ff, 125 C                | 0.785 mA         |
| tail_headroom          | at least 0.15 V | 0.182 V at fs, -40 C, vcm - 160 mV   | 0.180 V          |
| startup_ota_vcm_out    | at most 50 mV   | 27.5 mV at sf, -40 C                 | 21.9 mV          |
| startup_ota_tail_vds   | at least 0.15 V | 0.318 V at fs, -40 C                 | 0.316 V          |

The remaining rows of the OTA read as follows after extraction. offset_3sigma
reads 7.8 mV against 5 mV, unmet and pending. cmrr reads 76.5 dB at worst
over 30 samples, psrr_dm reads 79.4 dB at ff (no longer the schematic's
ceiling, because the layout is not exactly symmetric) and psrr_dm_mismatch
71.0 dB, all met. cm_settle reads 105.3 ns at ss, 27 C against 100 ns, up
from 94.6 ns on the schematic, unmet and pending.

The Miller faults open both Miller capacitors in the layout alone
(tests/faults/miller_open.patch): the routing table gives each top plate a
net of its own, so the nulling resistor and the plate are left unjoined.
`miller_open_lvs` must fail lvs and `miller_open_pm` must fail
spec:phase_margin. In the faults item of `signoff run
signoff/integrator_1v8.toml`, lvs caught the open plates on flf_stage1,
which holds the OTA: 14 res_high_po devices in the layout against 16 in the
schematic (parallel ones counted as one), with the nulling ends and the
plates on nets of their own. The extracted loop read UGFs of 454 to 653 MHz
with phase margins of -5.9 to -9.3 deg at all 15 points (548.6 MHz and
-7.7 deg at tt and 27 C), while its DC gain stayed that of the clean OTA. That is the signature of lost
compensation, with rshunt giving the open plates their DC path.

## Integrator stage

`flf_stage1` is stage one of the loop filter, a fully differential lossy
summing integrator. It is built from `ota_miller`, one `mim_array` for the two
integrating capacitors and one `resistor_bank` for every resistor of both
sides, and it holds no ideal element. `python -m glelayout.blocks.stage` writes its
schematic to `build/spice/flf_stage1.spice` and its layout to
`build/gds/flf_stage1.gds` from the filter record and the OTA's sizing
record, and `make` runs it. signoff judges its rows on the netlist that Magic
extracts from the layout.

The ports are listed in the following table, in subcircuit order.

| Port                 | Function                                        |
|----------------------|-------------------------------------------------|
| inp, inn             | filter input                                    |
| x2p, x2n             | state x2 feedback                               |
| x3p, x3n             | state x3 feedback                               |
| iip, iin             | summing nodes, where a DAC current can be injected |
| x1p, x1n             | state x1, the outputs                           |
| vcm, ibias, vdd, vss | bias and supply, as in the port table under OTA |

One instance table in `glelayout.blocks.stage` names each instance, its primitive
and its nets, and every parameter comes from the committed records, so the
layout writer can read the same table. The instances are listed in the
following table with the values of the current records.

| Instance | Primitive     | Contents                                                     | Nets |
|----------|---------------|--------------------------------------------------------------|------|
| `ota`    | ota_miller    | the OTA of the sizing record, with cms and cmi joined        | iip, iin to inp, inn; outn to x1p, outp to x1n |
| `integ`  | mim_array     | two 8.11 pF capacitors of 50 units of 8.855 um, 10 rows of 5 each | top plates on iip, iin; bottom plates on x1p, x1n |
| `bank`   | resistor_bank | 160 units of 0.69 um x 7.375 um (4.0 kohm) a side, in 6 rows of 54 | as in the next table |

The resistor groups of each side are listed in the following table. The
counts come from the filter record, and the values are its drawn values at
tt and 27 C.

| Group        | Units a side | Value a side | From       | To         |
|--------------|--------------|--------------|------------|------------|
| `feedback`   | 40           | 160.0 kohm   | x1p, x1n   | iip, iin   |
| `input`      | 2            | 8.0 kohm     | inp, inn   | iip, iin   |
| `x2`         | 57           | 228.0 kohm   | x2p, x2n   | iip, iin   |
| `tee_top`    | 18           | 72.0 kohm    | x3p, x3n   | teep, teen |
| `tee_bottom` | 2            | 8.0 kohm     | teep, teen | vcm        |
| `tee_series` | 41           | 164.0 kohm   | teep, teen | iip, iin   |

Each side is an inverting integrator with negative feedback. The OTA's inp
drives outp without inversion, so iip goes to inp and x1p is taken from
outn. A rise at iip then pulls x1p down, and C and the feedback resistor
return it to iip.

The top plates of the integrating capacitors sit on the summing nodes. The
bottom plate carries the larger parasitic capacitance to the substrate and
to anything drawn under the array. The OTA drives it at low impedance on
x1, while on a summing node it would lower the feedback factor. Where the
array is placed over the resistor bank, the x1 plate then lies between the
resistors and the summing nodes.

`mim_array` gives every row to one capacitor and needs an even row count per
capacitor for its ABBA order. The record's grid of 10 by 10 units for both
capacitors is therefore drawn as 20 rows of 5, which needs 54 dummy units
against 62 for 4 rows of 25. With its dummy ring the array holds 154 units,
against the 144 of the record's area estimate.

### Layout of the stage

`glelayout.blocks.stage.layout` places the three instances of the table and routes
the stage with the same router as the OTA. The OTA, a block of its own, is a
keep-out: nothing of the stage runs over it but a wire to its rails, and its
ports are reached at its outline. The bank stands at the OTA's left with the
filter inputs, and the integrating array at its right with the state
outputs. The floorplan is given in the following table, from the layout that
`make` writes.

| Instance | x (um)             | y (um)          | Size (um)      |
|----------|--------------------|-----------------|----------------|
| `bank`   | -126.7 to -59.6    | 18.5 to 92.5    | 67.1 x 74.1    |
| `ota`    | -53.6 to 44.5      | -5.5 to 230.4   | 98.2 x 236.0   |
| `integ`  | 50.5 to 125.2      | -5.5 to 223.5   | 74.6 x 229.0   |

The outline is 259.35 um x 247.65 um, 64228 um2, against 20000 um2 for the
row area, which is unmet and pending. The instance boxes alone add up to 45219 um2. The filter
inputs, the summing nodes and vcm enter on the left in the channel under the
bank, where the bank's pins leave, ibias enters on the left at the OTA's
pull-down pair, and x1p and x1n leave on the right beside the array.

The stage is extracted without wire resistance (`parasitics = "c"`). With
"rc" its netlist holds 49070 wire resistors, 45156 of them on vss. By the
place of their first node, 27216 of the vss resistors lie at the OTA, 11167
in the integrating array and 6773 at the bank. The netlist keeps 3060 of the
31952 nodes of Magic's mesh, so its resistors join the kept nodes directly,
up to 171 at one node, with values from 0.001 ohm to 1e15 ohm. One hd3 run on
it takes 21 to 22 minutes with the sparse solver, against about 20 s with
"c", so the 105 hd3 runs of a `signoff run` would not fit CI's 60 minutes,
and the stage's wire resistance is left out. The OTA keeps its own
extraction with wire resistance, on which its rows are judged.

`make stage-rc` measures once what that leaves out. It is not run by `make
test`. `signoff/integrator_1v8_rc.toml` holds the cells, spice options and
hd3 and noise benches of the main configuration, with flf_stage1 set to
"rc", the sparse solver and 120 minutes a run, and `tests/test_stage_rc.py`
fails when it differs from the main configuration in anything else. The
target extracts the stage from it and runs `signoff sim
<configuration> hd3 --corner <corner> --at temp=<temp> --at vin_cm_mv=<mV>
--at idac_ua=0 --samples 0 -j 1` (noise without the two parameters) at each
point of the following table, on that configuration and on
`signoff/integrator_1v8.toml`, three runs at a time, with the logs in
`build/signoff/stage-rc` and `build/signoff/stage-rc-sim`. The run times are
those of ngspice and the post script, from the files of each run folder. The
whole target took 28.6 minutes at a load average of 7 to 12 on the 8 cores.

| Figure        | Point                                | "c"        | "rc"       | Change   | Run time "c" | Run time "rc" |
|---------------|--------------------------------------|------------|------------|----------|--------------|---------------|
| hd3           | tt, 27 C                             | -94.45 dBc | -89.80 dBc | +4.65 dB | 19 s         | 22.3 min      |
| hd3           | ff, 125 C                            | -86.90 dBc | -81.62 dBc | +5.28 dB | 23 s         | 22.2 min      |
| hd3_input_cm  | ff, 125 C, vin_cm_mv 100, idac_ua 0  | -85.66 dBc | -80.43 dBc | +5.23 dB | 20 s         | 20.6 min      |
| dynamic_range | tt, 27 C                             | 52.99 dB   | 53.03 dB   | +0.04 dB | 7 s          | 5.1 min       |
| dynamic_range | ff, 125 C                            | 52.67 dB   | 52.71 dB   | +0.04 dB | 8 s          | 4.7 min       |

HD3 moves by more than 1 dB at every point. With wire resistance it reads
4.7 to 5.3 dB higher, still at least 14 dB inside the -66 dBc limit.
The dynamic range moves by 0.04 dB. The "rc" netlist also gives x1 a
differential offset of 9.4 mV at tt, 27 C and 9.6 to 10.0 mV at ff, 125 C,
against 1 uV with "c", and HD2 rises from -138.5 to -104.0 dBc at tt, 27 C
and from -126.2 to -95.5 dBc at ff, 125 C. The OTA's own "rc" netlist reads
vos_mv = -0.423 in op at tt, 27 C (`signoff sim signoff/integrator_1v8.toml
op --corner tt --at temp=27 --samples 0`), and the stage's DC noise gain of
22.6 (160 kohm over the record's 7066.8 ohm at the summing node) makes that
9.58 mV at x1, within 2 % of the 9.41 mV seen. The offset fits the OTA's
wiring, which the stage's "c" extraction drops along with its own.

The "rc" configuration selects ngspice's sparse solver in place of KLU. With
KLU, in a copy of that configuration, the hd3 run at tt, 27 C took 66
minutes at a load average near 20, and its output moved by up to 0.7 mV from
one period to the next, so `glelayout.measure.fft` refused the capture, with HD3
only 10.7 dB above the bins beside it. Copies of its deck run with ngspice's
`acct` option took 31.7 Newton iterations a time point with KLU, with 356 of
3922 time points rejected, and 2.0 with the sparse solver over 2808 points,
as KLU takes on the "c" netlist. On the "c" netlist a copy of the main
configuration with the sparse solver read the same HD3 at tt, 27 C as KLU,
-94.4531 dBc.

Every binding row and every project row of the stage that the run held is
met on the extracted netlist in `signoff run signoff/integrator_1v8.toml`,
and dynamic_range and area are unmet and pending. The row ota_noise_share
came later and is given under Distortion and noise. The worst figures are given in
the following table, beside the schematic's from the same benches.

| Row           | Limit            | Worst after extraction                       | On the schematic |
|---------------|------------------|----------------------------------------------|------------------|
| hd3           | at most -66 dBc  | -86.9 dBc at ff, 125 C                       | -86.9 dBc        |
| hd3_mismatch  | at most -66 dBc  | -88.8 dBc, sample 13 of 30                   | -89.9 dBc        |
| hd3_input_cm  | at most -66 dBc  | -85.7 dBc at ff, 125 C, input +100 mV, no DAC current | -85.6 dBc |
| startup       | at most 5 us     | 0.994 us at ff, 125 C                        | 0.999 us         |
| dynamic_range | at least 80 dB   | 52.7 dB at ff, 125 C, unmet and pending      | 52.6 dB          |
| area          | at most 20000 um2 | 64228 um2, unmet and pending                |                  |

`python -m glelayout.measure.values` prints the stage's R C after extraction against
1/k = 1.29725 us, with the kit's models at tt. The feedback chain reads
159966 ohm a side and the integrating units 8.109 pF, which alone give the
record's -0.0066 %. The wiring between each summing node and its x1 adds
215.2 fF on the p side and 218.8 fF on the n side, so R C reads 2.65 % and
2.69 % long. Most of that wiring is the array's own: Magic counts the met4
straps over the capacitors as met4 to met3 overlap, as it does in the Miller
array (section "Layout of the OTA").

`python -m glelayout.measure.balance --block flf_stage1` judges the summing nodes and
x1 against the allowances that the filter record states in its
`[parasitics]` table, and gives the following report after the same run.

```
net      ground  partner   output   allowance g/p/o    verdict
iip        92.2     17.0    215.2   162.2/40.5/243.3   PASS
iin        93.1     17.0    218.8   162.2/40.5/243.3   PASS
x1p       269.9     43.9    215.2   500.0/100.0/-      PASS
x1n       270.6     43.9    218.8   500.0/100.0/-      PASS
balance iip/iin to ground: 92.2 and 93.1, differ by 0.9 against 16.2  PASS
balance iip/iin to output: 215.2 and 218.8, differ by 3.6 against 20.3  PASS
balance x1p/x1n to ground: 269.9 and 270.6, differ by 0.8 against 50.0  PASS
```

The geometry check judges the stage on the OTA's `inp` and `inn` pair one
level down, and the Miller, bypass and integrating arrays as three capacitor
pairs.

`python -m glelayout.blocks.stage --drawing stacked` draws the same schematic a
second way, with the bank under the integrating array and its ports leaving
on met2 at the left ends of its rows (above), for the area study. `make
stacked` writes it to `build/stacked/` and runs `signoff run --only
drc,lvs,pex` and `signoff sim hd3 noise --samples 0` on it, with the stage's
layout set by `-D stage_layout=...` and the logs in `build/signoff/stacked`
and `build/signoff/stacked-sim`. It is 47648 um2 against 64228 um2, with the
same worst hd3 and dynamic range to the printed digit; the report "flf_stage1
area" gives the comparison, and the one allowance of the balance report that
the stacked drawing misses.

`make mc500` runs the op and hd3 benches over 500 mismatch samples at tt and
27 C on the extracted netlists, and `python -m glelayout.measure.yields` reports the
yield of every binding row they read. Every sample met every row in the run
that the report "Yields over 500 samples" gives, with -87.7 dBc the worst
HD3.

### Resistor bank

`resistor_bank(width, length, groups, rows)` draws named groups of
res_high_po units of one size, each group as two series chains, side p and
side n. The units of a group follow each other in the order p n n p, and an
odd count ends n p instead of p n. The groups follow each other along the
rows in the order given, left to right in even rows and right to left in
odd ones, so a chain that runs off the end of a row goes on in the row above
at the same end. Within a row side p is strapped on met1 and side n on met2
over the heads, as in `resistor_array`. Between rows a chain rises from a
top head to a bottom head of the next row, on its own metal, through the
0.48 um gap that poly.9 sets between rows.

A chain can only rise where it leaves its row at the top, so each side needs
an odd count of units in a full row. Over several rows the row length is
therefore the least count of 2 mod 4 that holds every unit, which is 54 for
the 320 units in 6 rows, and the unused end of the last row holds dummy
units. Every row ends in a dummy unit at each end, with both heads tied to
the p-tap ring, whose port is `sub`.

The two sides of a group share a row centroid exactly. Their column
centroids differ by about one unit pitch over the count for every row the
group spans. At the record's size the worst is `tee_top`, at 0.11 of the
1.17 um pitch.

The ports of a group are `<group>_p_a`, `<group>_p_b`, `<group>_n_a` and
`<group>_n_b`, each chain running from a to b, and the bank adds `sub`. Each
port leaves on a met3 stub straight
along its column, over the other rows, to the nearer edge and past the
ring. A column can carry two ports, one leaving at each edge, and a bank
that puts three ports in one column is refused. Every refusal is one line
that names the value and its limit, before any shape is drawn.

A bank drawn under a MIM array cannot use met3 stubs, because the array's
bottom plates and dummy frame fill its footprint on met3 and Magic's capm.8
keeps via2 away from capm. With `exit = "left"` or `"right"`, `resistor_bank`
brings every port out on met2 at that end of the rows instead. Each port
drops from its pad to the inner side of its head, on met1 for side p, under
the n straps, and on met2 for side n, and runs on a met2 channel of its own
to `reach` past the ring. `sub` leaves the same way from a via1 on the ring.
The channels lie 0.65 um apart on the router's grid, counted from the
bank's origin, and on one head the port nearest the exit takes the channel
nearest the head, so no drop crosses a channel that reaches its column. A
row whose channels from its two heads would meet is refused. Such a bank
holds no via2 and no metal above met2.

`python -m glelayout.blocks.stage --out build/bank --bank` also writes the bank
alone to `build/bank/gds/flf_stage1_bank.gds` and its schematic. A scratch
configuration under `build/` that lists it as its only cell passed
`signoff run --only drc,lvs`, with 336 devices and 25 ports matched and an
area of 4966.5 um2. A second one passed with five smaller banks drawn by
`resistor_bank` directly, among them one where a chain rises one column
over and one with a single unit a side.

### Start-up bench

`benches/startup.sp` ramps vdd, vcm and ibias from 0 V in 1 us from an
all-zero state (uic), with the filter input and both states held at vcm,
the summing nodes left to the stage and 1 pF on each output. `settle_us` is
the time from the start of the ramp to the first sample after the last one
where the x1 common mode lies more than 1 % of its final value away from
it, about 11.7 mV. The final value is the midpoint of the highest and lowest
x1 common mode over the last microsecond of the 20 us run, on the samples
that section "Start-up sampling" gives. A mean over that microsecond would be
pulled off by a ring near a multiple of 100 MHz, which the 10 ns samples
before the grid alias to DC, and a ring just inside the band would then read
as unsettled. A crossing before the last 250 ns is read at most one 10 ns
step late. A final common mode more than 10 % off vcm is a false state and
reads the whole run, 20 us, as does a common mode still outside the band at
the last sample, such as one that rings 50 mV at 100 MHz to the end. A
transient cut short, or a last microsecond sampled more sparsely than that
section allows, prints nothing, which voids the run.

`signoff sim signoff/integrator_1v8.toml startup startup_ota --corner
tt,ss,ff,sf,fs --at temp=-40,27,125 --samples 0 -j 3 --out
build/signoff/startup-sim` met the startup row at all 15 points on the
extracted netlists, from 0.983 to 0.994 us (worst at ff, 125 C) against
5 us. The same run read startup_ota_vcm_out at 27.5 mV at worst (sf, -40 C)
and startup_ota_tail_vds at 0.318 V (fs, -40 C). The 30 runs took 7 min 35 s
with 3 jobs on a machine that other jobs loaded as well. The same command
with `--schematic` gave 0.991 to 0.999 us (worst at sf, -40 C), 21.9 mV and
0.316 V, in 1 min 48 s.

On both netlists the final common mode was 1.169 to 1.181 V, 9 to 21 mV
above vcm, with the highest and lowest samples of the last microsecond equal
to the printed digit. The common mode follows vcm up the ramp, so the figure
is the moment that vcm plus this offset comes within 1 % of the final value.
At tt and 27 C that gives 0.990 us from the final 1.1752 V, against 0.994 us
simulated on the schematic.

`tests/test_stage.py` checks the schematic against both records, the bank's
placement, schematic, pins and refusals, and the deck on stand-ins of ideal
sources (`tests/cases/benches/stage_*.spice`) against hand values, among them
a case just past 5 us, excursions in both orders, a common mode that never
settles, the rings of section "Start-up sampling", and final common modes
that fall or rise in the last microsecond to a midpoint 12.5 % below vcm.

## Views

Two hand-over views are generated from the cells they describe: an xschem
symbol for every signed-off cell and both blocks, and a LEF abstract of
`ota_miller` and `flf_stage1`. `python -m glelayout.views` writes them to
`build/xschem/` and `build/lef/`, and `make views`, which `make` runs after
the layouts, calls it. The committed copies under `xschem/` and `lef/` name
their generator in their first lines, and two `[[rebuilt]]` entries of the
configuration hold them equal to a fresh build. After a change to a cell or
a layout, `make views` followed by `python -m glelayout.views --out .`
rewrites the committed copies. Magic's run folders stay under `build/views/`
in either case.

### Symbols

Each symbol is drawn from the cell object that also writes the cell's GDS
and subcircuit, so its pins are the cell's ports in subcircuit order. A
symbol holds the items listed in the following table.

| Item      | Content                                                                 |
|-----------|-------------------------------------------------------------------------|
| pins      | one for each port, in subcircuit order, with its direction (in, out or inout) |
| body pin  | `b` or `sub` of a cell, `vdd` and `vss` of a block                      |
| `format`  | `@name @pinlist CELL`, so an instance is netlisted as a call of the subcircuit `CELL` |
| type      | `primitive`, so xschem looks for no schematic below the symbol          |
| drawing   | `ota_miller`: an amplifier triangle; every other cell: a box            |

The OTA's triangle takes `inp`, `inn`, `vcm`, `ibias` and `cmi` on its left
edge, `outp` and `outn` at the tip, `vdd` above and `vss` and `cms` below, so
`cms` and `cmi` sit next to each other for the joint outside the cell. The
box of `flf_stage1` takes every input on the left and `x1p` and `x1n` on the
right, with `vdd` above and `vss` below. The directions of the block ports
are those of the port tables in the glelayout architecture, sections 5.2 and
6.3. In the cells, gates, `ref` and `casc` are inputs on the left, drains and
mirror outputs are outputs on the right, and the passive terminals are inout,
the `a` and top-plate ends on the left. Source and body go below the box in
nfet and passive cells and above it in pfet cells. A port with no direction
in `glelayout.views.symbols` is refused, with its name.

A symbol names the subcircuit only, so a schematic that uses it must include
the cell's netlist, `build/spice/CELL.spice`, as a bench does.

### Symbol check

`tests/test_views.py` netlists one test schematic for each block with xschem
in batch (`xschem -n -s -q -x`), with the kit's xschemrc and the committed
symbols on the search path. Each run gets a HOME of its own that holds an
empty `.xschem`, because without it some batch runs exit 1 and write no
netlist, and it keeps the undo buffer in memory. The schematics under
`tests/cases/views/` are listed in the following table.

| Schematic            | Testbench                                                           | Reference deck                      |
|----------------------|---------------------------------------------------------------------|-------------------------------------|
| `op_ota_miller.sch`  | the op bench: unity-gain differential feedback, cms joined to cmi by a 0 V source, 1 pF loads | `benches/op.sp`         |
| `op_flf_stage1.sch`  | .op with each input and state 3 to 30 mV off vcm and 0.2 and 0.1 uA drawn from the summing nodes, 1 pF loads | `tests/cases/views/op_flf_stage1.sp` |

Each net on a pin of the block is named after the port it stands for, so
the check holds the nets of the netlisted instance equal to the subcircuit's
ports in order. The netlisted testbench is then simulated with ngspice under
the header that signoff gives a bench (the kit's models at tt, 27 C, vdd of
1.8 V, `design/ota_miller.param` and the block's netlist), and every figure
must lie within 0.1 % of the reference deck's, run the same way, or within
1 nV where the reference is near zero (`vos_mv` of the symmetric OTA). The
inputs of the stage testbench all differ, so that exchanging any two of them
moves the outputs.

`tests/cases/views/ota_miller_pins_exchanged.patch` is a deliberate test bug
that exchanges the places of the pins `inp` and `inn` in a copy of the OTA's
symbol. The check reports pins 1 and 2 of the instance on the wrong nets.
The op figures alone do not catch it, because the op testbench is symmetric
and .op lands on the same point with only the sign of `vos_mv` changed. That
case stands in the tests as a listed miss.

`python -m pytest tests/test_views.py` passed 55 tests, with the listed miss
as expected, in 80 s.

### LEF

Magic reads the built GDS with the kit's magicrc. The point labels of the
block's top cell are replaced by one port label over the met3 rectangle
under each label, which is the stub that carries the port out to the
outline, or for `vdd` and `vss` the 1 um met3 patch at the left end of each
rail. `lef write -hide -toplayer` then writes a pin on met3 for each port,
in subcircuit order, and obstructions over all other metal of each layer.
Each pin carries the direction of the symbol and USE ANALOG, POWER (`vdd`)
or GROUND (`vss`). Magic writes no date or path into the file, so its text
depends on the GDS alone. The LEF abstracts that `make views` wrote from the
present layouts are listed in the following table.

| Block        | Size                 | Pins | Obstructions                        |
|--------------|----------------------|------|-------------------------------------|
| `ota_miller` | 98.15 um x 235.95 um | 10   | nwell, li1, met1, met2, met3, met4  |
| `flf_stage1` | 259.35 um x 247.65 um | 14  | nwell, li1, met1, met2, met3, met4  |

The supply pins are only the met3 patches, and the met1 and met2 rails lie
under obstructions, so a floorplan reaches each supply through its patch.

Both blocks carry `lef` keys in the configuration, so signoff's lef check
judges the committed files. `signoff run signoff/integrator_1v8.toml --only
lef,rebuilt,drc,lvs -j 3` passed every item in 28 s: lef 6 of 6 (on both
blocks every metal under a pin or an obstruction, every pin on its own net's
metal, and the size), rebuilt 16 of 16 (the 11 symbols and 2 LEF files
among them), drc 11 of 11 and lvs 13 of 13. `tests/test_views.py` also reads
the committed LEF and holds its pins to the ports, each on one met3
rectangle inside the outline and, but for the supplies, at its edge, and
writes the OTA's LEF twice to hold the two texts equal.

## Behavioural model and datasheet

The datasheet of the two blocks is `doc/datasheet.rst`, with its plots and
layout pictures in `doc/datasheet/`. `veriloga/ota_miller.va` is a behavioural
model of `ota_miller` with the OTA's ports, for simulating the loop filter
at system level. Both are generated from one committed record of measured
figures, because `build/` is empty before CI's own run and `signoff run`
empties its folder first ("Design review of the architecture", R32).

### Measured record

`python -m glelayout.views.measured write` writes `design/measured.toml`
from the last sign-off run (`build/signoff/integrator_1v8`) and the
schematic run at tt and 27 C (`build/signoff/schematic-tt`, written by
`make schematic-tt`). Every figure is kept to five significant digits, as
signoff's table prints it. The record holds the sections in the following
table.

| Section     | Contents                                                          | Source |
|-------------|-------------------------------------------------------------------|--------|
| `row`       | every row's limit, worst figure, worst point, margin, least and greatest value, and state | report.json, spec/values.csv, the configuration |
| `point`     | each row's figure at tt and 27 C on the schematic and after extraction | both runs' spec/values.csv |
| `loop`, `cm_loop` | figures and the return ratio ten points a decade, 1 Hz to 10 GHz | loop.dat of loopgain and cmloop at tt, 27 C |
| `noise`     | output noise, dynamic range and the density ten points a decade | noise.dat at tt, 27 C |
| `hd3`       | HD3, HD2, swing and the spectrum to the ninth harmonic            | hd3.dat at tt, 27 C |
| `area_um2`  | the bounding box of every cell                                    | report.json |
| `ota`       | input capacitance at 500 kHz and the highest and lowest output    | two decks of `glelayout.views.measured` on the run's extracted OTA at tt, 27 C |
| `yields`    | the 500-sample yields and the command that made them             | `build/signoff/mc500` if present, else the report "Yields over 500 samples" |

No bench of the sign-off reads the input capacitance or the output limits,
so the record measures both on the run's own extracted OTA. Each input's
capacitance is read at 500 kHz with the loop closed at DC only, and the
limits are the outputs with the CMFB input held 0.3 V above and below vcm.

`python -m glelayout.views.measured compare` builds the same record from the
runs again and fails with one line naming the first figure that differs in
its printed digits, and how many more do. The yields are left out of the
comparison, because `make mc500` takes some 30 minutes and CI does not run
it.

### Model

The model holds the paths in the following table. Its parameters are
fitted by `python -m glelayout.views.model fit` and written to
`design/ota_miller_model.toml`. `make` compiles the model with OpenVAF to
`build/veriloga/ota_miller.osdi` and writes
`build/veriloga/ota_miller_model.spice`, a subcircuit `ota_miller` of the
model with those parameters. A deck loads the model with `pre_osdi` in a
`.control` block before the netlist and includes the subcircuit.

| Part           | Model                                                      | Parameters from |
|----------------|------------------------------------------------------------|-----------------|
| differential gain | DC gain, dominant pole, second pole and a zero, on two internal nodes | DC gain of the record; the poles and the zero fitted to the loop's gain and phase up to three times the UGF, twenty times heavier near the UGF |
| common-mode loop | the error of `cmi` against `vcm` through the same form to the output common mode; `cms` follows the outputs' mean through 1 kohm, `cmi` carries 1 fF | the same fit on the cmloop data |
| outputs        | each output limited smoothly inside its rails, the difference first limited to the full swing, 10 ohm in series | the `ota` section |
| input          | capacitance from each input to vss, an offset parameter (0 by default) | the `ota` section |
| noise          | white and flicker (`flicker_noise`) noise in series with the differential input | the noise fit below |
| supply         | constant current from vdd to vss, while the outputs' load current returns through vss alone; ibias is 60 kohm to vss | supply_current at tt, 27 C less ibias_a |

The outputs carry 10 ohm so that the loop probe's current injection has a
finite impedance on the OTA's side, which the Middlebrook combination needs.
It adds a pole above 10 GHz with the benches' 1 pF loads.

The input noise is fitted on the stage. The stage's schematic is run in the
noise bench twice with the model in place of the OTA, once noiseless, which
gives the resistors' part, and once with a known white input noise, which
gives the noise gain from the OTA's input. The extracted spectrum less the
resistors' part, over that gain, is the OTA's input noise. A white part and
a flicker part with its own exponent are fitted to it at every point where
the OTA's part is a fifth or more of the whole. The resistors' part is kept
in the parameter file, and the datasheet plots it.

### Model check

`python -m glelayout.views.model check` runs the loopgain, cmloop and noise
benches with the model, the last on the stage's schematic with the model in
place of the OTA, and compares them with the last sign-off run at tt and
27 C. The figures that the run judged come from its values table, and the
common-mode DC gain and UGF and the noise densities from its bench data. The
limits are given in the following table.

| Figure                                   | Limit                  |
|------------------------------------------|------------------------|
| DC gain of each loop                     | within 10 % as a ratio |
| UGF of each loop                         | within 10 %            |
| phase margin of each loop                | within 5 deg           |
| output noise density at 1 kHz and 100 kHz | within 1 dB           |
| dynamic range of the stage               | within 1 dB            |

A miss fails the check unless `unbuilt:view:veriloga` stands in
`signoff/pending`, and a check that passes fails while that row still
stands. Against the sign-off run behind the committed record, the model
read the figures in the following table (the check took 37 s).

| Figure                  | Model         | Extracted     |
|-------------------------|---------------|---------------|
| loop DC gain            | 68.12 dB      | 68.12 dB      |
| loop UGF                | 88.84 MHz     | 88.82 MHz     |
| loop phase margin       | 79.16 deg     | 79.45 deg     |
| cm_loop DC gain         | 67.52 dB      | 67.52 dB      |
| cm_loop UGF             | 29.71 MHz     | 29.70 MHz     |
| cm_loop phase margin    | 77.36 deg     | 77.46 deg     |
| noise at 1 kHz          | 9244.9 nV/rtHz | 9212.9 nV/rtHz |
| noise at 100 kHz        | 1034.5 nV/rtHz | 1036.1 nV/rtHz |
| stage dynamic range     | 52.99 dB      | 52.99 dB      |

The check is made at tt and 27 C only. The model has one set of
parameters, so it does not follow the corners, and its second pole does not
move with the load, which the extracted OTA's does.

### Datasheet

`python -m glelayout.datasheet` writes `doc/datasheet.rst` and its plots from
the record and the parameter file, takes `vcm` and the bias current from the
sizing record, and pictures each cell from the built GDS. The datasheet
names the command of the run behind each table and no commit. `python -m
glelayout.datasheet --check` compares its text with a fresh one and writes
nothing. A missing or garbled record, parameter file or sizing record fails
the generator with one line.

### Regenerating for a new design

After the design changes, the record, the parameters and the datasheet are
written again and committed with it:

1. `signoff run signoff/integrator_1v8.toml`
2. `make datasheet`
3. commit `design/measured.toml`, `design/ota_miller_model.toml`,
   `doc/datasheet.rst` and `doc/datasheet/`.

`make test` then runs, after the sign-off, the schematic run, the record
comparison, the model check and the datasheet check, so a record that no
longer equals the fresh run fails CI. The committed record was written by
`make test` followed by `make datasheet` at 0038128, in a clean worktree;
that run ended SIGNOFF OPEN after 39 min 33 s on the 8 cores, shared with
other runs at a load average of 11 to 15. The record's comparison, the
model check and the datasheet check then passed against that run. The
runs of two clean clones (b065e51 and da866df) gave every figure of the
record to its printed digit.

### Tests

`tests/test_measured.py` builds a small run in a temporary folder
(`tests/cases/views.py`) and holds the record to its known loops, noise and
spectrum. It holds a figure off by one in its last printed digit in both
directions, a curve point and a row missing from the record as
differences, and a missing or garbled values table, report and record as
refusals. `tests/test_model.py` runs the model in the loopgain, cmloop and
op benches and in open loop against its own parameters (loop figures,
supply current, output common mode, input noise, output limits and input
capacitance), recovers known poles and zeros by the loop fit, holds every
limit of the check just inside and just past it in both directions, and
fails on a missing OSDI file, values table or parameter file. It also fits
the committed record again and requires the committed parameter file.
`tests/test_datasheet.py` requires the committed datasheet to equal a fresh
one, holds the generator's one-line failures (a sizing record without `vcm_v`,
with a text or a zero `ibias_a` among them), and draws every plot and
picture.

## Layout

The library follows the data flow of the design, from the rules to the
checks. Its folders are given in the following table.

| Path                   | Contents                                                   |
|------------------------|------------------------------------------------------------|
| glelayout/primitives/  | the rule table and what draws from it: tech, units, draw, cell, spice, guard_ring, mos, diffpair, mirror, resistor, mim, and cells, which writes the signed-off cells |
| glelayout/design/      | the design records: gmid (gm/ID and noise tables), flf (the filter record), sizing (the OTA record) and records (reading and writing them) |
| glelayout/blocks/      | the blocks from their instance tables: block, route, ota, stage |
| glelayout/measure/     | what reads benches and runs: probe, fft, noise, settle, rejection and post (the benches' post scripts), balance, values, yields and picture |
| glelayout/checks/      | geometry, the check of centroid, dummies, rings and pins on the built GDS |
| glelayout/views/       | the hand-over views: symbols (xschem), lef (Magic), check (a symbol's testbench netlisted by xschem), measured (the record of a run's figures), model (the behavioural OTA's fit and check) and datasheet |

The rest of the project is laid out as in the following table.

| Path          | Contents                                                   |
|---------------|------------------------------------------------------------|
| signoff/      | sign-off configuration, copy of the locked limits, pending list |
| xschem/       | xschem symbols of the cells and blocks, written by `python -m glelayout.views` |
| lef/          | LEF abstracts of the blocks, written by `python -m glelayout.views` |
| tests/        | pytest, tests/cases for the project's own inputs, tests/faults for the planted faults |
| doc/          | design review table, the stage's area, the 500-sample yields and the datasheet with its plots |
| veriloga/     | the behavioural model of ota_miller                        |
| benches/      | ngspice testbenches, one deck a bench, named as in the configuration |
| design/       | committed records; flf_stage1.toml is written by `python -m glelayout.design.flf`, measured.toml by `python -m glelayout.views.measured` and ota_miller_model.toml by `python -m glelayout.views.model` |
| doc/flf_scaling.rst | FLF filter scaling and the first-stage R and C study   |
| tests/fixtures/ | figures quoted from the thesis and taken from runs, with their source |
