=====================================================
FLF loop filter scaling and the first-stage R and C
=====================================================

``glelayout.design.flf`` rebuilds the third-order loop filter of "A Prototype of a
New Class of Oversampling ADC" from its system-level parameters, brings it
into the follow-the-leader-feedback (FLF) form of Chapter V section B.1,
scales it for dynamic range as Chapter V section B.2 describes, and sets R
and C of ``flf_stage1``, the summing integrator that is stage one of that
filter. The plan is cited as "glelayout architecture" by section number.

Every figure in this document comes from one of two runs, named at each
table:

- ``python -m glelayout.design.flf --study``, which prints the filter, both
  coefficient sets, the node peaks and the C trade-off, and
- ``python -m glelayout.design.flf --out build`` (run by ``make``), which writes
  ``build/flf/flf_stage1.toml``. The committed copy is
  ``design/flf_stage1.toml``, and the ``[[rebuilt]]`` entry of
  ``signoff/integrator_1v8.toml`` holds the two equal.

Thesis figures are quoted from the sections named and are stored in
``tests/fixtures/thesis_flf.toml``. Nothing in this document was simulated
in ngspice. The checks named below are the tests in ``tests/test_flf.py``.


1 Loop filter
=============

1.1 Transfer function
---------------------

The filter is a third-order elliptic low-pass with 2 dB pass-band ripple,
61 dB stop-band attenuation and a 500 kHz band edge, built with
``scipy.signal.ellip`` in analog form. Its two zeros are then moved left by
8e6 rad/s and the gain is set to one at DC (Chapter IV section C.5 and
Table IV). The following table compares the coefficients with equation (5.9)
of Chapter V section B.3, from ``python -m glelayout.design.flf --study``. The
difference is this run's value over the thesis's, less one.

.. list-table::
   :header-rows: 1
   :widths: 30 25 25 20

   * - Coefficient
     - This run
     - Equation (5.9)
     - Difference
   * - numerator, s^2
     - 3.0674e4
     - 3.065e4
     - +0.08 %
   * - numerator, s
     - 4.9079e11
     - 4.904e11
     - +0.08 %
   * - numerator, s^0
     - 1.0323e19
     - 1.032e19
     - +0.03 %
   * - denominator, s^2
     - 2.3126e6
     - 2.313e6
     - -0.02 %
   * - denominator, s
     - 1.0121e13
     - 1.012e13
     - +0.01 %
   * - denominator, s^0
     - 1.0323e19
     - 1.032e19
     - +0.03 %

The roots are compared in the following table, in rad/s, from the same run.
The real parts agree to the five digits printed. The imaginary part of the
zeros is 0.04 % below the listed value.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Root
     - This run
     - Listed under equation (5.9)
   * - zeros
     - -8.0000e6 +/- 1.6509e7 j
     - -8.0000e6 +/- 1.6516e7 j
   * - complex poles
     - -5.6868e5 +/- 2.9087e6 j
     - -5.6868e5 +/- 2.9087e6 j
   * - real pole
     - -1.1752e6
     - -1.1752e6

``test_equation_5_9`` and ``test_listed_roots`` hold every coefficient and
every root within 0.5 %. ``test_thesis_roots_agree_with_its_equation``
checks the thesis against itself: the roots of equation (5.9) lie within
0.2 % of the listed roots.

1.2 FLF form
------------

The FLF form uses three equal lossy integrators k/(s + k). Its denominator is
s^3 + 3k s^2 + (3 + F2) k^2 s + (1 + F2 + F3) k^3 and its numerator is
B1 k s^2 + (2 B1 + B2) k^2 s + (B1 + B2 + B3) k^3, so the six coefficients
follow from the six of H(s). The following table lists them from
``python -m glelayout.design.flf --study``, next to the values that the test works out from
equation (5.9) in ``test_flf_by_hand``.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Coefficient
     - This run
     - From equation (5.9)
     - glelayout architecture 6.1
   * - k
     - 7.7086e5 rad/s
     - 7.710e5 rad/s
     - 7.709e5 rad/s
   * - F2
     - 14.032
     - 14.024
     - 14.03
   * - F3
     - 7.5050
     - 7.493
     - 7.505
   * - B1
     - 0.039792
     - 0.039754
     -
   * - B2
     - 0.74634
     - 0.74547
     -
   * - B3
     - 21.751
     - 21.732
     -

The state-space form has the states in stage order x1, x2, x3, input u and
output y. Stage one sums the input at gain K1 and the two feedback paths,
and stages two and three follow at gains K2 and K3::

    A = [ -k       -F2' k   -F3' k ]      b = [ K1 k ]      c = [ B1'  B2'  B3' ]
        [  K2 k    -k        0     ]          [  0   ]
        [  0        K3 k    -k     ]          [  0   ]

With K1 = K2 = K3 = 1 and an output gain of one, the primed coefficients are
the unprimed ones. ``test_rebuild_unscaled``, ``test_rebuild_scaled`` and
``test_rebuild_equal_peak`` rebuild H(s) from these matrices with
``scipy.signal.ss2tf`` and match it to 1e-9, times the output gain where one
is applied. Chapter V section B.1 orders the states e3, e2, e1 instead.


2 Dynamic-range scaling
=======================

2.1 Method
----------

The method of Chapter V section B.2 is applied as written. The unscaled
response of each node is taken per volt of filter input: the stage-one
input sum e0 = u - F2 x2 - F3 x3 (printed as ``drive``), and the states x1,
x2 and x3. The peak of each magnitude over the band is V0, V1, V2 and V3,
and the gains are K1 = V0/V1, K2 = V1/V2 and K3 = V2/V3. Every state then
peaks where e0 does.

For any K set and output gain G the coefficients are rescaled as
F2' = F2/K2, F3' = F3/(K2 K3), B1' = G B1/K1, B2' = G B2/(K1 K2) and
B3' = G B3/(K1 K2 K3). This keeps H(s) and the loop unchanged when K1 acts on
the input only, which is how the thesis's component values of Chapter V
section B.5 place it.

The band of the sweep is DC to 500 kHz, the signal band, searched on a
2001-point grid and refined between the neighbours of the best point. A
sweep from DC to 16 MHz (half the 32 MHz sampling rate) gives the same
peaks, because every peak lies inside the signal band.

2.2 Peaks
---------

The unscaled peaks are listed in the following table, from
``python -m glelayout.design.flf --study``.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Node
     - Peak, per volt of input
     - At
   * - e0, stage-one input sum
     - 2.7176
     - 489.1 kHz
   * - x1
     - 0.67267
     - 471.9 kHz
   * - x2
     - 0.17206
     - 455.4 kHz
   * - x3
     - 0.045623
     - 435.8 kHz
   * - output
     - 1.0142
     - 435.1 kHz

``test_peaks_by_closed_form`` evaluates the closed forms (s + k)^3/D,
k (s + k)^2/D, k^2 (s + k)/D and k^3/D at each peak and on a dense grid and
agrees to 1e-5.

2.3 The two K sets
------------------

The thesis's set and the equal-peak set are compared in the following table,
both with an output gain of 200, from ``python -m glelayout.design.flf --study``. The
last three rows give the peak of each state per volt of filter input over
DC to 500 kHz.

.. list-table::
   :header-rows: 1
   :widths: 30 25 25 20

   * - Figure
     - Thesis set
     - Equal-peak set
     - Thesis, Chapter V section B.3
   * - K1
     - 20
     - 4.0401
     - 20
   * - K2
     - 20
     - 3.9096
     - 20
   * - K3
     - 4
     - 3.7713
     - 4
   * - F2'
     - 0.70159
     - 3.5891
     - 0.70122
   * - F3'
     - 0.093812
     - 0.50902
     - 0.093662
   * - B1'
     - 0.39792
     - 1.9699
     - 0.39754
   * - B2'
     - 0.37317
     - 9.4503
     - 0.37273
   * - B3'
     - 2.7188
     - 73.029
     - 2.7165
   * - x1 peak
     - 13.45
     - 2.718
     -
   * - x2 peak
     - 68.82
     - 2.718
     -
   * - x3 peak
     - 73.00
     - 2.718
     -

With the thesis's K values the code gives the thesis's five coefficients
within 0.16 % (``test_thesis_scaled_coefficients``, limit 0.5 %). The
remaining difference comes from the four-digit rounding of equation (5.9),
from which the thesis derived them. Undone with its own K values and the
gain of 200, the thesis's list also rebuilds equation (5.9) within 0.5 %
(``test_thesis_coefficients_rebuild_equation_5_9``).

2.4 Why the sets differ
-----------------------

The thesis's set does not equalise the state peaks under a sine sweep of the
filter alone. Per volt of input, x2 and x3 peak about five times higher than
x1, and the product K1 K2 K3 is 1600 against 59.6 for the equal-peak set.
K3 agrees (4 against 3.77), while K1 and K2 are about five times larger.
The thesis's K values therefore do not follow from the sweep of Chapter V
section B.2 over this band.

In the modulator the filter is not driven by the input alone. Its input is
the difference between the input and the feedback DAC (Chapter III
section B, equation (3.2)), and the controller keeps the filter output near
1e-4 V, which is why Chapter V section B.3 adds the output gain of 200. The
states then carry the residue of the loop rather than a full-scale sine, and
gains near 20 bring that residue up to the available swing, which lowers the
resistor noise relative to the signal. This reading is not confirmed here:
the modulator was not simulated, and the thesis gives no other account of
how its K values were chosen.

Two smaller points widen the gap. The rule K1 = V0/V1 of Chapter V
section B.2 makes each state peak at V0, 2.72 times the input amplitude, not
at the input amplitude itself. And the rescaling formulas printed in that
section, F2' = F2/(K1 K2) and F3' = F3/(K1 K2 K3), put K1 inside the loop,
while the listed coefficients follow F2' = F2/K2 and F3' = F3/(K2 K3) (see
section 4).

``flf_stage1`` uses the thesis's set, as glelayout architecture 6.3 asks.
The equal-peak set is computed and reported only.


3 First stage
=============

3.1 Circuit
-----------

Each side of ``flf_stage1`` holds an integrating capacitor C across R from
x1 to the summing node, an input resistor R/K1, a resistor R/F2' from x2,
and a tee from x3. The tee divides x3 by 10 with two resistors to ``vcm``
and feeds the summing node through a series resistor Rs. The tee's node
drives the summing node from a Thevenin source of x3/10 behind
Rth = Rtop Rbottom/(Rtop + Rbottom), so Rs = R/(10 F3') - Rth gives the
transconductance F3'/R.

3.2 Choice of C
---------------

Every resistor is a whole number of 4 kohm units, and R/K1 is the smallest,
so C must be one of the values that make R/K1 a whole number of units. The
following table gives the candidates from ``python -m glelayout.design.flf
--study``. The area figures are the estimate of section 3.8, without and
with the MIM array placed over the resistor array.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 14 15 15

   * - R/K1 units
     - C per side
     - R
     - Noise, rms
     - DR
     - Area
     - Area, stacked
   * - 4
     - 4.058 pF
     - 319.9 kohm
     - 197.9 uV
     - 66.62 dB
     - 26311 um2
     - 16917 um2
   * - 3
     - 5.410 pF
     - 239.9 kohm
     - 171.4 uV
     - 67.87 dB
     - 26756 um2
     - 19274 um2
   * - 2
     - 8.109 pF
     - 160.0 kohm
     - 140.0 uV
     - 69.63 dB
     - 29956 um2
     - 24514 um2

One unit (16.22 pF) is refused, because R/F2' then rounds to 29 of 28.5
units and F2' is 1.7 % low, beyond the 1 % limit of the record.

C is 8.109 pF a side, the plan's 8 pF trimmed so that R is 40 units and
R C = 1/k. The 80 dB stretch row of the dynamic range needs about 88 pF a
side, which no C within the area row reaches. Without stacking no candidate
meets the 20000 um2 area row either. With the MIM array over the resistors,
5.41 pF would meet it by 3.6 %, for 1.8 dB less dynamic range. The plan's
value is kept, and that trade is left open.

3.3 Units
---------

The units are given in the following table, from the record written by
``python -m glelayout.design.flf --out build``. The resistor length is the one on
the 5 nm grid whose value lies nearest 4 kohm, and the MIM side is the one
on the grid that makes 50 units equal to 1/(k R).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Figure
     - Resistor unit
     - MIM unit
   * - device
     - sky130_fd_pr__res_high_po_0p69
     - sky130_fd_pr__cap_mim_m3_1
   * - drawn size
     - 0.69 um x 7.375 um
     - 8.855 um x 8.855 um
   * - value at tt, 27 C
     - 3999.1 ohm
     - 162.18 fF
   * - pitch
     - 1.17 um x 11.535 um
     - 9.695 um x 10.335 um
   * - count per side
     - 160
     - 50

The resistors of one side are listed in the following table, from the same
record. The error is that of the drawn value against its target. The
targets of R/K1, R/F2' and the tee follow the drawn R, so that rounding R
moves only k.

.. list-table::
   :header-rows: 1
   :widths: 22 38 10 15 15

   * - Resistor
     - Connection
     - Units
     - Drawn
     - Error
   * - R
     - x1 to the summing node, across C
     - 40
     - 159.97 kohm
     - -0.118 %
   * - R/K1
     - filter input to the summing node
     - 2
     - 7.998 kohm
     - 0
   * - R/F2'
     - x2 to the summing node
     - 57
     - 227.95 kohm
     - -0.023 %
   * - tee, top
     - x3 to the tee node
     - 18
     - 71.98 kohm
     - chosen
   * - tee, bottom
     - tee node to ``vcm``
     - 2
     - 7.998 kohm
     - chosen
   * - tee, series
     - tee node to the summing node
     - 41
     - 163.96 kohm
     - +0.396 %

As drawn, K1 is exactly 20, F2' is 0.70175 (+0.023 %) and F3' is 0.093458
(-0.378 %). The time constant R C is 1.29716 us, 0.007 % under 1/k.

3.4 The x3 tee
--------------

The tee takes the smallest divider of 9n units over n units whose series
resistor rounds to within 0.5 % of F3'. With one unit at the bottom the
series resistor rounds to 42 units and F3' is 0.61 % low, so two units are
used, and the figures are as follows (same record).

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - divider
     - 18 units over 2 units, exactly 1/10
   * - Thevenin resistance Rth
     - 7.198 kohm
   * - series resistor Rs
     - 163.96 kohm (41 units)
   * - Rth + Rs
     - 171.16 kohm, against R/(10 F3') = 170.52 kohm
   * - transconductance
     - 0.58424 uS, against F3'/R = 0.58645 uS
   * - load on x3, to ``vcm``
     - 79.6 kohm per side

In the test block x3 is a port driven by the bench. In the full filter the
79.6 kohm would load the output of stage three in parallel with its own
feedback network.

3.5 Feedback factor and load
----------------------------

The feedback factor at 500 kHz is taken from the admittances at the summing
node, beta = \|Yf/(Yf + Yi + Yx2 + Yx3)\| with Yf = 1/R + j w C. From the
record it is 0.1824. The other paths hold the summing node at 7.067 kohm
(R/22.636) to AC ground, which the OTA output sees through C at frequencies
well above 1/(2 pi R C), in parallel with the 1 pF load of the
specification. The OTA's input capacitance and layout parasitics are not
included in either figure.

3.6 Noise and dynamic range
---------------------------

The noise of the stage is that of its resistors. Each resistor at the
summing node adds a noise current that the feedback network R || C shapes,
and integrated to infinity each side carries (1 + K1 + F2' + 10 F3') kT/C at
the output. The tee counts 10 F3', because its total resistance Rth + Rs is
R/(10 F3'). Within 500 kHz the fraction is (2/pi) atan(2 pi 500 kHz R C).
The figures at 300.15 K are listed in the following table, from the record.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - weight 1 + K1 + F2' + 10 F3', as drawn
     - 22.636
   * - kT/C
     - 5.110e-10 V2
   * - per side, to infinity
     - 1.1568e-8 V2
   * - fraction within 500 kHz
     - 0.8468
   * - both sides within 500 kHz, rms
     - 139.97 uV
   * - full scale
     - 600 mV peak differential
   * - dynamic range
     - 69.63 dB
   * - C a side for 80 dB
     - 88.3 pF

``test_noise_against_closed_form`` compares the record with the closed form
at the thesis's coefficients. The OTA's own noise is not included, so the
noise bench of glelayout architecture 8.2 will read higher.

3.7 Time constant over corners
------------------------------

The product R C moves with the resistor and MIM corners of the kit. Over the
15 corner and temperature points of glelayout architecture 8.1, the record
gives R C k between 0.737 (ff, -40 C) and 1.345 (ss, 125 C), so k moves from
1.36 to 0.74 times its nominal value. The thesis's Table VI (Chapter V
section B.4) reports the modulator's SQNR only for changes of up to 20 % and
uses a tuning capacitor bank. This stage has no tuning, and the effect of
the wider spread on the loop was not studied.

3.8 Area
--------

The area is an estimate, not a layout. It is built from the following parts,
from the record:

- the OTA budget of glelayout architecture 6.4, 6000 um2,
- the resistor array: 320 units in 6 rows of 54 with one dummy unit at each
  row end, at the unit pitch, 4535 um2,
- the MIM array: both capacitors in a 10 x 10 grid inside one ring of dummy
  units (12 x 12 units), at the unit pitch, 14428 um2, and
- 20 % of the sum for guard rings and routing, an allowance.

That gives 29956 um2. With the MIM array over the resistor array, only the
larger of the two counts, and the estimate is 24514 um2. Both are above the
20000 um2 stretch row, as glelayout architecture 6.4 expected for the
unstacked case. The stacked figure is also above it, unlike that section's
expectation, because the OTA budget and the MIM array with its dummy ring
already come to 20428 um2 before any allowance.


4 Discrepancies in the thesis text
==================================

Each point below was found while checking a number of the thesis against a
second source in the thesis. The text is a machine conversion, so some
points may be errors of the conversion rather than of the thesis.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Place
     - As printed
     - Second source
   * - Chapter V section B.1, equation (5.1), first line
     - last numerator term B3^3
     - the expanded line carries (B1 + B2 + B3) k^3, so the term is B3 k^3
   * - Chapter V section B.1, equation (5.1), expanded numerator
     - s term (2 B1 k + B2 k^2)
     - expanding the first line gives (2 B1 + B2) k^2, and only that form
       rebuilds the 4.904e11 of equation (5.9)
   * - Chapter V section B.2, equation (5.8)
     - numerator K0 s^3
     - H2 = H3/a with a = k/(s + k) and the state equations (5.2) to (5.4)
       need K0 k^3
   * - Chapter V section B.2, rescaling
     - F2' = F2/(K1 K2), F3' = F3/(K1 K2 K3), B1' = B1 K2 K3, B2' = B2 K3,
       B3' = B3
     - the list of section B.3 follows F2' = F2/K2 and F3' = F3/(K2 K3);
       the B' formulas hold up to the common factor 200/(K1 K2 K3)
   * - Chapter V section B.3, coefficient list
     - F2 = 0.70122 and so on, without a prime
     - these are the scaled values; F2 of equation (5.1) is 14.03
   * - Chapter V section B.3, zeros
     - imaginary part 1.6516e7
     - the numerator of equation (5.9) gives 1.6514e7, and this run 1.6509e7
   * - Chapter V section B.5
     - R = 1/k * C = 25.94 k
     - 25.94 kohm is 1/(k C) at 50 pF
   * - Chapter V section B.5, tee
     - RF3 = R/0.93662 with R8 = 0.2 k and R9 = 1.8 k
     - the divider's 180 ohm Thevenin resistance is left out, so F3' is
       0.65 % low; ``flf_stage1`` subtracts it


5 Scope
=======

The filter, its scaling and the stage values above are computed, not
simulated. No ngspice run, layout or extraction was made for this study,
and the modulator loop of the thesis was not simulated. The noise and
dynamic-range figures cover the resistors only. The area is an estimate from
unit pitches and an allowance. The feedback factor leaves out the OTA's input
capacitance. These figures are predictions for the noise and layout benches
of glelayout architecture 8.2, which will measure them on the extracted
block.
