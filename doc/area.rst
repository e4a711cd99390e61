==========================
flf_stage1 area
==========================

The integrator stage is drawn as planned: the OTA in the middle, the resistor
bank at its left and the integrating array at its right ("glelayout
architecture", section 7.6). Its outline and its extracted figures are given
in the following table, from ``signoff run signoff/integrator_1v8.toml`` on
the layout that ``make`` writes.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Drawing
     - Area
     - Worst hd3 and dynamic range
   * - arrays beside the OTA
     - 64228 um2 (259.35 um x 247.65 um)
     - -86.9 dBc at ff, 125 C; 52.7 dB at ff, 125 C

The stretch row area asks for at most 20000 um2. The three instances alone
take 45219 um2: the OTA 23158 um2, the integrating array 17094 um2 and the
resistor bank 4967 um2. The row is therefore out of reach with this OTA even
with no routing at all. The OTA is large because every instance that carries
both halves of a differential signal is centred on one line, so they stand in
one column 236 um tall, and the 125 um tail mirror stands beside it.

The second drawing, with the integrating array over the resistor bank, is not
made yet. The bank's ports leave on met3 stubs that run over its rows to its
edge, and its port pads carry via2 cuts, while the array fills its whole
footprint with met3 bottom plates and dummy frame, and Magic's capm.8 keeps
via2 away from capm. A bank whose ports leave on met2 at the ends of its
rows is needed first. Stacking saves at most the bank's column of the
outline, 76.7 um of its 259.35 um width or about 19000 um2, which would leave
the stage near 45000 um2. The filter record's estimate, made with a 6000 um2
budget for the OTA, is 29956 um2 side by side and 24514 um2 stacked.
