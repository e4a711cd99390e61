==========================
flf_stage1 area
==========================

The integrator stage is drawn twice from one instance table and one
schematic. The planned drawing puts the OTA in the middle, the resistor bank
at its left and the integrating array at its right ("glelayout
architecture", section 7.6). The stacked drawing puts the bank under the
integrating array. Both are clean in DRC, LVS and extraction, and their
areas and extracted figures are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 22 27 27

   * - Drawing
     - Area
     - Worst hd3 and dynamic range
     - Run
   * - planned: arrays beside the OTA
     - 64228 um2 (259.35 um x 247.65 um)
     - -86.9 dBc at ff, 125 C; 52.7 dB at ff, 125 C
     - ``signoff run signoff/integrator_1v8.toml`` on the layout that
       ``make`` writes
   * - stacked: bank under the array
     - 47648 um2 (192.40 um x 247.65 um)
     - -86.9 dBc at ff, 125 C; 52.7 dB at ff, 125 C
     - ``make stacked``: ``signoff run --only drc,lvs,pex`` and ``signoff
       sim hd3 noise --samples 0`` with the stacked layout

The stacked drawing saves 16580 um2, or 26 %. The two drawings give the same
worst hd3 and dynamic range to the printed digit, because both are set by the
resistors, the capacitors and the OTA, which the drawings share. hd3 on the
input common mode reads -85.7 dBc at worst in both. The stage's R C after
extraction reads +2.57 % and +2.63 % against 1/k in the stacked drawing,
against +2.65 % and +2.69 % in the planned one, from 209 and 214 fF of wiring
between each summing node and its x1 (``glelayout.measure.values.time_constants`` on
each run's netlist).

The stacked drawing fails one of the stage's own balance allowances. In
``python -m glelayout.measure.balance --block flf_stage1`` on its netlist, iip and
iin read 101.0 and 82.5 fF to ground, 18.5 fF apart against the 16.2 fF that
the filter record allows. iip runs from the channel between the OTA and the
array round the OTA's bottom to its inp port on the left, while iin reaches
inn on the OTA's right side. The hd3 rows, which mismatch between the sides
would show, are still met. The planned drawing passes the same report.

How the stacked drawing is built
================================

The array's met3 bottom plates and dummy frame fill its footprint, and
Magic's capm.8 keeps via2 away from capm, so the bank under it cannot bring
its ports out on met3 stubs as the planned bank does. The stacked drawing
uses ``resistor_bank`` with ``exit = "left"``: every port drops from its pad
to a met2 channel of its own on the inner side of its head and runs to the
left end of the rows, across the array's ring, to 1 um past it. The bank's
ring stands 1 um inside the array's, at its bottom left, by the array's
top-plate ports, on the router's 0.65 um grid so that each channel is a
track. The OTA stands at the left with a 12 um channel between it and the
array, where the bank's pins are joined. The filter inputs, the summing
nodes and vcm enter at the bottom edge under that channel, ibias at the
left by the OTA's pull-down pair, and x1p and x1n leave on the right. The
tee nodes are routed first: they join three of the bank's pins and nothing
else, and with the summing nodes routed before them the router found no
path for vcm to its two pins between theirs.

The row area
============

The row area asks for at most 20000 um2, and neither drawing meets it, so it
is unmet and pending. The three instances alone take 45219 um2: the OTA 23158 um2, the
integrating array 17094 um2 and the resistor bank 4967 um2. Stacked, the
OTA and the array alone take 40252 um2, so the row is out of reach with
this OTA and this capacitor, with no routing at all. The OTA is large
because every instance that carries both halves of a differential signal is
centred on one line, so they stand in one column 236 um tall, and the 125 um
tail mirror stands beside it. The filter record's estimate, made with a
6000 um2 budget for the OTA, is 29956 um2 side by side and 24514 um2
stacked.
