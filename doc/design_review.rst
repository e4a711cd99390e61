=========================
glelayout design review
=========================

The design review of the architecture found twelve ways in which the plan for
``ota_miller`` and ``flf_stage1`` would fail sign-off or let a fault pass,
ten more (R13 to R22) were found while the first cells were built and by later
readings of the plan, five (R23 to R27) by the review of the block
assembly, and five (R28 to R32) by the review of the noise sizing, the
compact drawing and the views. These tables tie each finding to its fix and to the test
or run that catches it, so that a finding stays closed while the parts are
built.

The plan is cited as "glelayout architecture" and its review as "Design review
of the architecture", each by section number.


1 Findings of the design review
===============================

1.1 Parts in place
------------------

Whether a finding is covered today depends on which parts exist. The following
table gives the state of each part once the current work has landed.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Part
     - State
     - Sign-off
   * - guard ring (primitive)
     - built
     - signed off inside every cell below, where lvs checks it as the body
       terminal ``b`` (R16). The lone ring is a case in tests/cases and no
       longer a cell of the configuration.
   * - ``diffpair_interdigitated``
     - built
     - drc, lvs and pex pass in ``signoff run signoff/integrator_1v8.toml``
   * - ``diffpair_centroid``
     - built
     - drc, lvs and pex pass in the same run
   * - ``diffpair_centroid_pfet``
     - built
     - drc, lvs and pex pass in the same run
   * - ``mos_nfet``, ``mos_pfet``
     - built
     - drc, lvs and pex pass in the same run
   * - ``signoff/integrator_1v8.toml``
     - written
     - project rows open under ``integrator_1v8:spec:startup*``,
       ``tail_headroom*``, ``dc_gain*``, ``ugf*``, ``phase_margin*`` and
       ``hd3*``
   * - ``mirror_cascode``, ``mirror_cascode_pfet``
     - built
     - drc, lvs and pex pass in the same run
   * - ``resistor_array``, ``mim_array``
     - built
     - drc, lvs and pex pass in the same run, and ``make values`` holds
       their stated values to the extracted devices
   * - FLF record ``design/flf_stage1.toml``
     - built
     - the rebuilt item of the same run holds it equal to a fresh build
   * - gm/ID tables, OTA sizing, ``ota_miller`` schematic
     - built
     - the rebuilt item holds the sizing record; the op and startup_ota
       benches run on the schematic
   * - ``ota_miller``
     - built
     - drc, lvs and pex (with wire resistance) pass, and every OTA row is met
       on the extracted netlist in the same run
   * - ``flf_stage1``
     - built
     - drc, lvs and pex (capacitance only) pass, and every row of the stage
       is met on the extracted netlist in the same run
   * - geometry checker (``make check-geometry``)
     - built
     - runs on every built cell in ``make test``; its three faults are caught
       in the faults item of the same signoff run
   * - loop probe (``glelayout/measure/probe.py``), loopgain and cmloop benches
     - built
     - The benches run on the OTA's schematic. ``tests/test_probe.py`` and
       ``tests/test_loops.py`` hold the probe's rules, the decks on stand-ins,
       and loopgain on the schematic at tt against an open loop.
   * - every bench of the plan, the faults ``input_pair_quarter``,
       ``cmfb_swapped``, ``miller_open_lvs`` and ``miller_open_pm``
     - built
     - the benches run in the spec item and the faults in the faults item of
       the same run
   * - xschem symbols, LEF
     - not built yet
     -
   * - Verilog-A model, measured record, datasheet
     - built
     - the record comparison, the model check and the datasheet check run
       after ``signoff run`` in ``make test`` (R32)

1.2 Failing cases
-----------------

Each finding is listed below with the case that fails and its severity in the
words of the review. The review grades none of the smaller points of R11, and
they are split into four rows here.

.. list-table::
   :header-rows: 1
   :widths: 8 70 22

   * - ID
     - Failing case
     - Severity
   * - R1
     - The CMFB loop is broken at the sense node inside ``ota_miller``. After
       extraction no source can be placed in series with that net, so
       ``cmloop.pm_deg`` cannot be measured and ``cmfb_swapped`` is never
       caught.
     - blocks sign-off
   * - R2
     - Exchanging the sense string ends at ``outp`` and ``outn`` leaves
       (outp + outn)/2 unchanged, so the planted CMFB fault changes nothing.
     - lets a fault through
   * - R3
     - A phase past -180 deg is wrapped. With the Miller capacitor open, a
       crossing near 700 MHz at -193 deg reads as +167 deg, a margin of
       347 deg.
     - lets a fault through
   * - R4
     - A UGF sized at tt shrinks at ss, 125 C and cap high (gm1 falls to
       0.83 of tt and Cc rises by 13.6 %), which leaves no margin on the
       60 MHz row before extraction.
     - breaks a binding row
   * - R5
     - The project's binding start-up row had no locked pending row, and the
       project may add only ``tool:`` rows. Every landing before the
       extracted integrator starts up would end in SIGNOFF FAIL.
     - blocks sign-off
   * - R6
     - Every block has a closed p-tap ring around the NMOS region outside the
       input-pair ring. A checker that accepts any closed ring passes
       ``ring_opened``.
     - lets a fault through
   * - R7
     - A centroid finger moved by one pitch lands its poly on a neighbour or
       uncovers the channel. The net trace fails first and the symmetry check
       is never reached.
     - lets a fault through
   * - R8
     - The quarter-width patch went to the committed sizing record while the
       cells were drawn from the build copy, so ``spec:ugf`` saw no change.
     - blocks sign-off
   * - R9
     - Rule capm.2b keeps separate met3 bottom plates 1.2 um apart after a
       0.14 um grow. The 2 x 8 pF array with its dummy ring takes 12000 to
       15000 um2, and the stage about 25000 um2 against the 20000 um2 row.
     - breaks a stretch row
   * - R10
     - Locked drc, lvs, pex and fault rows have nothing under them until
       their parts exist, and signoff refuses such rows. A full copy of the
       locked list fails the first run.
     - wastes time
   * - R11a
     - The resistor array used ``b`` for a group end and for the substrate.
     - not graded
   * - R11b
     - The OTA sizing needs the integrator's feedback factor and load, which
       only the filter record holds.
     - not graded
   * - R11c
     - An hd3 capture of 32 periods is longer than needed, and hd3 dominates
       the CI time.
     - not graded
   * - R11d
     - The tee's series resistor R/(10 F3') adds 10 F3' to the noise
       weight, not F3'.
     - not graded
   * - R12
     - With an NMOS pair and the inputs tied to the outputs, .op at tt in a
       rough schematic settled with both outputs at 0.03 to 0.06 V, the tail
       at 0 V and the pair off, even with .nodeset hints. A bench that lands
       there measures a different circuit, and a chip can power up there.
     - blocks sign-off

1.3 Fixes and coverage
----------------------

The fix for each finding and the test or run that catches it are given in the
following table. A finding whose test belongs to a part not built yet names
that part, and the test comes with it.

.. list-table::
   :header-rows: 1
   :widths: 8 40 30 22

   * - ID
     - Fix
     - Test or run
     - State
   * - R1
     - The string midpoint and the sense gate come out as ports ``cms`` and
       ``cmi``. ``flf_stage1`` joins them in metal, every other bench with a
       0 V source, and cmloop places its probe between them.
     - the cmloop bench at every corner, and the ``cmfb_swapped`` fault
     - The cmloop bench runs on the OTA's schematic. The OTA's layout and
       the ``cmfb_swapped`` fault are not built yet.
   * - R2
     - ``cmfb_swapped`` exchanges ``cmi`` and ``vcm`` at the CMFB pair's
       gates, in layout and schematic alike.
     - ``cmfb_swapped`` must fail ``spec:cmfb_phase_margin``
     - in place on the schematic. With the gates exchanged the common-mode
       loop latches the outputs low and cmloop prints -180 deg at all 15
       points. The layout half of the fault comes with the OTA layout.
   * - R3
     - The probe unwraps the phase from the lowest frequency, sweeps to
       10 GHz and reports 180 deg plus the phase at the crossing, with no
       modulo.
     - a probe test on a three-pole loop with a known margin of -13 deg,
       which must print -13, and the ``miller_open_pm`` fault
     - The probe prints -13 on the three-pole loop of
       ``tests/test_probe.py`` and on a stand-in through the loopgain deck in
       ``tests/test_loops.py``. ``miller_open_pm`` is not built yet.
   * - R4
     - The UGF is sized to gm1/(2 pi Cc) of at least 70 MHz at ss, 125 C and
       cap high. The second pole is checked at ff, -40 C and cap low. The
       sizing record predicts UGF and phase margin at every corner.
     - the ugf and phase_margin rows at all 15 points, and a sizing test of
       predicted against simulated UGF at ss, 125 C
     - the sizing keeps gm1/(2 pi Cc) at 72.8 MHz or more at every point,
       cap corner included, and the record predicts UGF and phase margin at
       every point. On the schematic the ugf and phase_margin rows are met at
       all 15 points (65.9 MHz and 70.9 deg at worst), and
       tests/test_sizing.py holds the predicted UGF at ss, 125 C within 10 %
       of the loopgain bench's (67.5 against 65.9 MHz).
   * - R5
     - The locked pending list gains ``integrator_1v8:spec:startup*``.
     - the lock check (``signoff lock``, and the lock item of every
       ``signoff run``), which CI runs
     - in place
   * - R6
     - The checker judges the innermost tap ring around the pair. It must be
       closed, hold no other device and lie within the spacing that
       ``guard_ring`` draws.
     - a case in tests/cases with an open inner ring inside a closed outer
       ring, which must fail, and the ``ring_opened`` fault
     - in place
   * - R7
     - ``centroid_finger_moved`` exchanges the gate and drain straps of the
       end A finger of row one and the end B finger of row two.
       ``dummy_removed`` drops the dummy with its diffusion and contacts.
       Each fault's ``says`` is the check's own message.
     - ``centroid_finger_moved``, ``dummy_removed`` and ``ring_opened``
     - in place. Each fault is drawn clean in drc and lvs, which a run of
       ``signoff run --only drc,lvs`` on a patched copy showed.
   * - R8
     - The cells are drawn from the committed ``design/ota_miller.toml``. A
       ``[[rebuilt]]`` entry holds it equal to a fresh sizing, and the
       fault's build step redraws the OTA and the stage from it
       (``make ota stage``).
     - ``input_pair_quarter`` must fail ``spec:ugf``
     - in place. The fault patches the committed record, is built with
       ``make ota stage`` and must fail ``spec:ugf`` in every
       ``signoff run``.
   * - R9
     - The units of one capacitor share one bottom plate, and the integrating
       array may sit over the resistor array. Otherwise the area row is
       reported unmet with its figure.
     - the area row in every signoff run
     - the arrays are built, and the FLF record (written by ``python -m
       glelayout.design.flf``) predicts 29956 um2 side by
       side and 24514 um2 with the capacitors over the resistors. The row
       waits for ``flf_stage1``.
   * - R10
     - The project's copy holds only rows under which something fails now. A
       locked row comes back in the landing that adds its part.
     - the lock and pending items of every CI run of
       ``signoff run signoff/integrator_1v8.toml``
     - in place
   * - R11a
     - The substrate port is ``sub``.
     - the ports test of every built cell in tests/test_cells.py
     - in place
   * - R11b
     - The filter record is derived before the sizing.
     - the order of work
     - the FLF record is built, and holds the feedback factor and load that
       the sizing reads. The sizing is not built yet.
   * - R11c
     - The capture is cut to at least 4 coherent periods. Its tolerances are
       set so that the ngspice ``fourier`` cross-check agrees within 1 dB.
     - the hd3 bench and its ``fourier`` cross-check
     - the hd3 bench, not built yet
   * - R11d
     - The output noise per side is (1 + K1 + F2' + 10 F3') kT/C.
     - the noise bench, with its cross-check against the formula within
       0.5 dB
     - the FLF record states the noise from this formula, and a test holds
       it to a hand calculation. The noise bench is not built yet.
   * - R12
     - The design must remove the second state, for example with a small
       pull-down on the stage-one outputs or a start-up branch, and the
       sizing record states how. The op bench prints ``vcm_out_v`` and
       ``tail_vds_v``.
     - the rows ``startup_ota_vcm_out`` and ``startup_ota_tail_vds`` of
       section 2.1, and the start-up row of ``flf_stage1``
     - a pull-down of 5 uA on each stage-one output, stated in the sizing
       record. Both OTA start-up rows and ``tail_headroom`` (now also at the
       nominal input) are met on the schematic at every point. Without the
       pull-downs the op circuit lands in the false state at -40 C at every
       corner (README, section OTA). The flf_stage1 start-up bench is not
       built yet.

1.4 Notes on the findings
-------------------------

R5, R6, R7 and R10 are the findings of this section whose coverage runs today.
Every other test above comes with a part that is not built yet, so those
findings are closed in the plan and still open in the repository.

The factors given for R4 do not reproduce its figures exactly. From 0.83 and
1.136 alone, a UGF of 90 MHz at tt becomes about 66 MHz at the slowest corner
(the review gives about 62 MHz). The plan now gives 96 MHz at tt for 70 MHz at
that corner, which the same factors reproduce. The sizing target of 70 MHz at
ss, 125 C and cap high is the binding one, and the sizing test of R4 compares
the prediction with simulation at that corner.

The fix of R11b is not yet carried into the order of work in section 11 of the
plan, which still lists sizing before the filter. The data flow in section 1
of the plan derives the filter record first, and this table follows R11b.

The review names the op rows at all 15 points and the start-up row as the
coverage of R12. No op row reads ``vcm_out_v`` or ``tail_vds_v``, because the
op rows are ``supply_current`` (a maximum only) and ``offset_3sigma``, and the
plan's start-up bench drives ``flf_stage1``, which always starts (section 2.1).
The two OTA start-up rows of R13 close that gap, and the project's row
``tail_headroom`` now reads ``op.tail_vds_v``.

The centroid pair is drawn as the plan's section 4 and the fault of its
section 8.4 describe it, with rows ABBA... and BAAB... (the end finger of row
two is B). The gate-area centroids of A and B coincide. Which symmetry keeps
each device on itself depends on the row length, and R15 states the rule that
the geometry checker follows.


2 Second review of the plan
===========================

A second review of the plan was made from the plan and the specification
alone. Nothing was simulated, and every figure in this section is arithmetic
from the plan's values. Its two cases are findings R13 and R14 of the later
review (section 3), and the following table lists them.

.. list-table::
   :header-rows: 1
   :widths: 8 30 12 30 20

   * - ID
     - Title
     - Plan sections
     - Done now
     - State
   * - R13
     - The OTA's false operating point is tested only where it cannot occur
     - 5.2, 8.2
     - binding rows ``startup_ota_vcm_out`` and ``startup_ota_tail_vds`` in
       the project's configuration, pending under
       ``integrator_1v8:spec:startup*``
     - the OTA and the start-up bench, not built yet
   * - R14
     - The filter input, not the output, sets the OTA's input common mode
     - 5.2, 6.3
     - a rule for the port table of ``flf_stage1``, the OTA tail and the hd3
       rows
     - ``flf_stage1``, the sizing and the hd3 bench, not built yet

2.1 R13, false operating point
---------------------------------

If the OTA's pull-down is too weak at one corner, both DC states of R12 exist
there. The .op of the op, loopgain and cmloop benches can land in the good
state, and every row passes. No row reads ``vcm_out_v`` or ``tail_vds_v``, and
``supply_current`` has only a maximum, so a bench in the false state is not
caught either.

The only power-up bench drives ``flf_stage1``. With its outputs at 0 V and the
input, x2 and x3 paths at ``vcm``, each summing node sits at 21.64/22.64 of
``vcm``, which is 0.956 V at ``vcm`` = 1.0 V. The input pair stays on and the
block always starts. The OTA alone in unity-gain feedback, powered from 0 V,
would stay near ground.

The project's configuration now carries the two binding rows below for
``ota_miller`` in unity-gain feedback, ramped from an all-zero state at every
corner and temperature.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Row
     - Figure
     - Limit
   * - ``startup_ota_vcm_out``
     - final output common mode
     - within 50 mV of ``vcm``
   * - ``startup_ota_tail_vds``
     - final tail voltage
     - at least 150 mV

Both rows stay pending under ``integrator_1v8:spec:startup*`` until the OTA
and the start-up bench are built.

2.2 R14, input common mode
-----------------------------

The plan takes the OTA's input common mode to be ``vcm``, because the
integrator's resistors tie the virtual ground to the outputs. The input
resistor R/K1 carries most of the conductance at the summing node, so the
filter input's common mode sets the OTA's input common mode instead. The
following table gives the DC weight of each path at the summing node, in units
of 1/R, for ``vcm`` = 1.0 V and a filter input at 0.9 V.

.. list-table::
   :header-rows: 1
   :widths: 30 25 20 25

   * - Path
     - Resistor
     - Weight
     - DC level
   * - filter input
     - R/K1
     - 20
     - 0.9 V
   * - state x2
     - R/F2'
     - 0.70122
     - 1.0 V
   * - state x3, through the tee
     - R/(10 F3')
     - 0.93662
     - 1.0 V
   * - feedback from the output
     - R
     - 1
     - 1.0 V
   * - total
     -
     - 22.63784
     -

The summing node therefore sits at (20 x 0.9 + 1.63784 x 1.0 + 1 x 1.0) /
22.63784 = 0.912 V, which is 88 mV below ``vcm``. The source node of the
input pair follows its gates, so to first order the tail loses the same
88 mV, and its 150 mV at ss and -40 C falls to about 62 mV.

The resistance seen at each summing node is R/22.64, which is 7.2 kohm at
R = 162 kohm. A DAC that sinks 10 uA of common-mode current from each summing
node lowers it by another 72 mV. The two shifts together come to 160 mV,
which is more than the 150 mV that the plan keeps across the tail.

The following rule now applies to the parts that are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Rule
   * - port table of ``flf_stage1``
     - allows an input common mode within 100 mV of ``vcm`` and a
       common-mode DAC current of up to 10 uA per summing node
   * - OTA tail
     - is sized for both limits at once, and keeps 150 mV at ss and -40 C
       with the input 100 mV below ``vcm`` and 10 uA of DAC current
   * - hd3 rows
     - row ``hd3_input_cm`` runs at both input common-mode extremes and at
       0 and 10 uA of DAC current, pending under
       ``integrator_1v8:spec:hd3*``

The same limits stand in the reasons of the pending rows for ``ota_miller``
and ``flf_stage1`` and in the row ``hd3_input_cm`` of the project's
configuration, so they reach the sizing and the benches when those are built.
With both limits at once the summing node sits about 160 mV below ``vcm``,
and the tail must keep its 150 mV after that drop.

The figures of this section are at ``vcm`` = 1.0 V, the plan's value at the
time. R17 and R18 raise ``vcm`` to at least about 1.16 V for the same reason,
and the sizing sets its exact value.


3 Later findings
================

Findings R13 to R22 were made after the first review, while the first cells
were built and by two later readings of the plan. R13 and R14 are the two
cases of section 2. Each finding is listed below with its failing case and
its severity in the words of the review.

.. list-table::
   :header-rows: 1
   :widths: 8 70 22

   * - ID
     - Failing case
     - Severity
   * - R13
     - The OTA's false state is tested only in ``flf_stage1``, where the input
       resistors hold the summing nodes near ``vcm`` and the block always
       starts. The OTA alone in unity-gain feedback, powered from 0 V, stays
       near ground, and no row reads its output common mode or tail voltage.
     - blocks sign-off
   * - R14
     - The filter input sets the OTA's input common mode. An input at 0.9 V
       alone takes the tail's 150 mV at ss and -40 C down to about 62 mV, and
       10 uA of DAC current takes another 72 mV.
     - breaks a binding row
   * - R15
     - With rows ABBAABBA over BAABBAAB a 180 degree rotation maps A onto B,
       and with ABBAAB over BAABBA it maps A onto A. A checker written for one
       symmetry fails every correct pair of the other row length.
     - wastes time
   * - R16
     - A lone guard ring holds no device, signoff refuses its LVS, and a
       pending row for it would stand at every release.
     - blocks a release
   * - R17
     - At ``vcm`` = 1.0 V the OTA's input common mode at the low end of the
       range is 0.84 V, while an 8 x 2/0.5 nfet_01v8 at 65 uA needs 0.98 V on
       its gate with its source at 0.15 V, at ss and -40 C.
     - breaks a binding row
   * - R18
     - The slowest nfet of the kit's combined library is in ``fs`` (0.994 V
       on the gate at -40 C against 0.981 V at ss), so a sizing by corner
       name misses it. At ``vcm`` = 1.15 V the tail keeps 146.9 mV at fs.
     - breaks a binding row
   * - R19
     - At the top of the input range, at sf and 125 C, the input pair's gds
       doubles and the DC gain falls by about 6 dB while gm1 and the UGF
       hardly move, so no row sees it.
     - lets a fault through
   * - R20
     - The gm/ID tables stopped at VSB = 0.3 V, while the input pair's source
       sits at 0.28 to 0.47 V and the CMFB pair's at 0.29 to 0.41 V.
     - wastes time
   * - R21
     - Only the input pair's ring was checked for closure. A gap in a
       mirror's ring stays one net, so DRC and LVS pass, and a ring without a
       port is seen by nothing.
     - lets a fault through
   * - R22
     - Only ``unbuilt:bench:startup`` was locked. Once the start-up row of
       ``flf_stage1`` passed, the list could empty with the OTA start-up
       bench never written.
     - lets a fault through

The fix for each finding and the test or run that catches it are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 8 40 30 22

   * - ID
     - Fix
     - Test or run
     - State
   * - R13
     - A startup_ota bench runs the OTA alone in unity-gain feedback, ramped
       from an all-zero state at every corner and temperature.
     - binding rows ``startup_ota_vcm_out`` (within 50 mV of ``vcm``) and
       ``startup_ota_tail_vds`` (at least 150 mV)
     - the bench is written, and both rows are met on the schematic at
       every point (21.9 mV and 0.316 V at worst). They stay pending under
       ``integrator_1v8:spec:startup*`` until the OTA's layout exists.
   * - R14
     - The port table of ``flf_stage1`` allows an input common mode within
       100 mV of ``vcm`` and 10 uA of DAC current a side. The tail is sized
       for the low end of the resulting range.
     - rows ``ugf_input_cm``, ``phase_margin_input_cm`` and ``hd3_input_cm``
     - the sizing takes the input range from the filter record and sizes the
       tail for its low end. ``ugf_input_cm`` and ``phase_margin_input_cm``
       are met on the schematic at every point and both ends (64.4 MHz and
       70.9 deg at worst). ``hd3_input_cm`` waits for the hd3 bench.
   * - R15
     - The centroids of A and B coincide, and each device is symmetric about
       that centroid under the reflection in the vertical axis (rows of 4k
       fingers) or the 180 degree rotation (rows of 4k + 2). The check
       accepts either and fails when neither holds.
     - the geometry checker's clean cases at 4 and 6 fingers a row, and the
       ``centroid_finger_moved`` fault
     - in place
   * - R16
     - The ring is signed off inside the cells that carry it, a p-tap ring in
       every nfet cell and an n-tap ring in every pfet cell, where lvs checks
       it as the body terminal. ``guard_ring`` left the configuration's cell
       list and its ``tool:`` row was dropped.
     - lvs of every cell in ``signoff run signoff/integrator_1v8.toml``, and
       the ring check on every built cell in tests/test_cells.py
     - in place
   * - R17
     - ``vcm`` is chosen from the gm/ID tables (at least about 1.16 V), and
       the sizing record states the tail voltage and the input pair's
       drain-gate margin at both ends of the range.
     - row ``tail_headroom`` at ``vcm`` - 160 mV and ``vcm`` + 90 mV, and
       rows ``ugf_input_cm`` and ``phase_margin_input_cm``
     - the sizing chose ``vcm`` = 1.16 V and records the tail voltage and the
       drain-gate margin at both ends. ``tail_headroom`` is met on the
       schematic at every point (0.180 V at fs, -40 C, ``vcm`` - 160 mV) and
       stays pending until the layout exists.
   * - R18
     - The worst corner of every quantity is found over all 15 points, never
       by name, and ``vcm`` is at least about 1.16 V.
     - ``tail_headroom`` at all 15 points
     - in place. The least tail voltage falls at fs, -40 C, both in the
       sizing record and on the schematic, as the finding says.
   * - R19
     - The project's row ``dc_gain_input_cm`` holds the DC gain at both ends
       of the input common-mode range.
     - row ``dc_gain_input_cm``
     - met on the schematic at every point and both ends, 62.7 dB at worst
       at sf, 125 C and ``vcm`` + 90 mV, against 64.7 dB at ``vcm``. It
       stays pending until the OTA's layout exists.
   * - R20
     - VSB is swept at 0, 0.15, 0.3, 0.45 and 0.6 V and interpolated.
     - the lookup's test against a direct .op at an off-grid VSB
     - in place
   * - R21
     - The geometry check holds every tap ring of a cell closed, and a cell
       that draws a ring gives it a port. tests/cases holds an open ring away
       from the input pair as a case that must fail.
     - that case, and the ring check on every built cell. Every built cell
       labels its ring ``b``, which tests/test_cells.py checks.
     - in place
   * - R22
     - The locked list gains ``unbuilt:bench:startup_ota``.
     - the lock check of every ``signoff run``
     - in place. The bench is written and the row has left the pending
       list.


4 Review of the block assembly
==============================

Findings R23 to R27 were made by one reviewer who worked the OTA's layout
through the primitives as built ("Design review of the architecture",
section 5). Each finding is listed below with its failing case and its
severity in the words of the review.

.. list-table::
   :header-rows: 1
   :widths: 8 70 22

   * - ID
     - Failing case
     - Severity
   * - R23
     - The Miller array closed a met3 and a met4 dummy frame on ``sub``
       around both capacitors, so no plate could be wired from outside, and
       the tail mirror's met2 buses left no path for a vertical met2 wire.
     - blocks sign-off
   * - R24
     - With the Miller top plates floating, ngspice fell back to an operating
       point with both outputs near 0.19 V, so ``miller_open_pm`` would fail
       for a collapsed operating point and not for the lost compensation,
       and one point met ``phase_margin_input_cm`` by accident.
     - lets a fault through
   * - R25
     - The geometry check could not trace a pair placed as a reference off
       the origin, and with the OTA's three pairs flattened it judged the
       wrong devices.
     - blocks sign-off
   * - R26
     - Before any block wire, the tail mirror's pull-down buses gave o1p
       49.5 fF and o1n 44.6 fF, 4.9 fF apart, and the Miller array's plate
       wiring differed by 2.2 fF between zp and zn.
     - blocks the project's own check
   * - R27
     - The hd3 transients dominate CI time: 105 runs of about 25 s each on
       the schematic, and more after extraction.
     - loses margin

The fix for each finding and the test or run that catches it are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 8 40 30 22

   * - ID
     - Fix
     - Test or run
     - State
   * - R23
     - Every primitive returns a cell with pins that a wire reaches from
       outside. ``mim_array`` brings each plate out on a met3 stub through a
       slot in its met3 frame, the top plates dropping from met4 by a via3
       below the first row. The centroid pair brings its ports out to its
       edge, and every other port of a transistor cell is reached by a via2
       onto a met2 bus that met3 leaves free.
     - ``tests/test_pins.py`` on every built cell and every OTA instance,
       with cases that must fail; lvs of ``ota_miller``
     - in place. lvs of ``ota_miller`` matches 326 devices and 10 ports in
       ``signoff run signoff/integrator_1v8.toml``.
   * - R24
     - Every simulation carries ``rshunt = 1e12`` in the configuration's
       [spice] options.
     - ``tests/test_ota.py::test_shunt_leaves_the_clean_loop`` (loopgain at
       ss and 125 C with and without the option, within 0.1 %), and the
       ``miller_open_pm`` fault
     - in place. The clean loop reads 65.97 dB, 65.925 MHz and 79.728 deg
       at ss and 125 C both ways.
   * - R25
     - The check flattens a block through each instance's transform and
       picks the input pair by the labels on its gate nets, ``inp`` and
       ``inn`` where a gate net carries them.
     - the block cases of ``tests/test_geometry_blocks.py`` (a pair off the
       origin, an OTA-like block with two other labelled pairs, an
       ``flf_stage1``-like block and an open ring), and the check on the
       built ``ota_miller``
     - in place. ``make check-geometry`` judges ``ota_miller`` on its
       ``inp``/``inn`` pair and both of its MIM arrays.
   * - R26
     - The pull-downs are a pair of their own beside the input pair. An
       interdigitated pair runs its source bus between its drain buses, a
       mirror without cascodes puts its source bus between its first two
       outputs, and the second group of a resistor array runs right to
       left. The router keeps the two nets of a pair apart where it can.
     - ``python -m glelayout.measure.balance`` on the extracted OTA in ``make test``
     - in place. o1p and o1n read 26.4 and 27.3 fF to ground and 6.5 fF to
       each other, outp and outn 136.3 and 124.9 fF and 9.7 fF, zp and zn
       13.8 and 11.8 fF.
   * - R27
     - The hd3 capture is 6 us of settling and four coherent periods, the
       shortest that keeps the start-up residue 30 dB below HD3 at the worst
       point. The extracted OTA is solved with KLU.
     - the CI time stated in each closing note
     - in place. The stage is extracted without wire resistance: with it, one
       hd3 run had not finished after 12 minutes against about 22 s without.


5 Review of the noise sizing, the compact drawing and the views
================================================================

Findings R28 to R32 were made by one reviewer who worked the changed plan
through single-device ngspice runs, an OSDI noise model and a timing run of
ngspice's .noise ("Design review of the architecture", section 6). Each
finding is listed below with its failing case and its severity in the words
of the review.

.. list-table::
   :header-rows: 1
   :widths: 8 70 22

   * - ID
     - Failing case
     - Severity
   * - R28
     - The locked limits dropped ``stretch = true`` while the locked pending
       list held no row for dynamic_range, offset_3sigma, area,
       ota_noise_share or cm_settle, so the next run would end SIGNOFF FAIL.
     - blocks sign-off
   * - R29
     - An input pair of about 500 um2 a side gives a MOS share of 0.52 of
       the output noise at tt and 27 C and 0.60 at ss and -40 C, and the
       loads and pull-downs add 3.75 and 1.17 times the resistors' noise, so
       the pair fails the row it was sized for. The OTA's area target lay
       under its own instance boxes.
     - wrong figure
   * - R30
     - Noise on the full gm/ID grid, 1.22 million points at about 45 ms
       each, would take some 15 CPU hours.
     - loses margin
   * - R31
     - Scaling C alone by 1, 2 and 4 gives 66.7, 67.9 and 68.7 dB, because
       the OTA's noise does not fall with C, so the planned attempts for
       the dynamic-range row could not show what they claim.
     - wrong figure
   * - R32
     - The Verilog-A parameters and the datasheet were to come from the run
       of the same CI job, whose build folder is empty before it, and a
       datasheet that names its commit can never equal a fresh build.
     - blocks sign-off

The fix for each finding and the test or run that covers it are given in the
following table. Issues 24, 26 and 27 of the project's tracker carry the
parts that are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 8 40 30 22

   * - ID
     - Fix
     - Test or run
     - State
   * - R28
     - Every row gates the run. ``signoff/pending`` holds each row that
       fails with its best figure, its worst point and the run that gave
       it, and the project's own rows (psrr_dm, psrr_dm_mismatch,
       cm_settle) lost ``stretch = true`` as well.
     - ``signoff lock`` in the working copy, and ``signoff run
       signoff/integrator_1v8.toml`` on a clean clone ending SIGNOFF OPEN
       with those rows printed
     - in place. dynamic_range, offset_3sigma, area and cm_settle stand in
       the pending list.
   * - R29
     - The noise budget is held at 27 C and 125 C, the pair is sized near
       600 to 700 um2 a side with the loads and pull-downs held to a fifth
       of the budget, and the area targets come from instance box sums.
     - the row ota_noise_share at every corner at 27 C and 125 C, and the
       area study
     - open. The row and its bench are in place and read 0.981 after
       extraction (signoff run at 0038128). An OTA sized against the
       budget (800 um2 a side) reads at most 0.48 on the schematic, but
       after extraction it missed the phase margin row (39.2 deg at ff,
       125 C), because the li gate buses of its 40-finger pair and the
       Miller branch's wiring add resistance the sizing does not model. It
       is not in the design (issue 24).
   * - R30
     - Noise is taken on a subgrid of every L, corner and temperature,
       VDS 0.9 V, VSB 0 and 0.3 V and VGS in 50 mV steps.
     - the build time of the noise tables, stated with the CI time
     - open. The subgrid tables were built (3 min 28 s with the DC tables
       at 6 jobs) but stand with the noise sizing outside the design
       (issue 24).
   * - R31
     - Each attempt scales the pair's area, and its current where the
       thermal floor needs it, with C, and states its supply current and
       area.
     - the trade study with its runs
     - open. The study was run on the schematic with the noise-sized OTA
       and waits for that OTA (issue 27).
   * - R32
     - A committed record of the measured figures, written by ``make
       datasheet`` from a named run, feeds the model and the datasheet, and
       after ``signoff run`` the test command compares the record with the
       fresh report and runs the model check on the fresh extraction.
     - ``python -m glelayout.views.measured compare`` in ``make test``,
       which fails on any figure of ``design/measured.toml`` that differs
       in its printed digits from the fresh sign-off run and schematic
       run, then ``python -m glelayout.views.model check`` on the fresh
       extraction and ``python -m glelayout.datasheet --check``
     - built. The committed record was written by ``make datasheet``
       after ``make test`` at 0038128, and the record comparison, the
       model check at tt and 27 C and the datasheet check pass against
       that run.
