==========================
Yields over 500 samples
==========================

``make mc500`` runs the op and hd3 benches over 500 fixed-seed mismatch
samples at tt and 27 C, on the extracted OTA and the extracted integrator
stage, and ``python -m glelayout.measure.yields`` counts, for every row that
those benches read, the samples that meet the row's limit. Each sample runs
at the bench's nominal point: the OTA's input at ``vcm``, and the stage's
filter input at ``vcm`` with no DAC current. The rows with input levels
(``tail_headroom``, ``hd3_input_cm``) are therefore judged over the samples
at that point only.

The yields are given in the following table, from ``make mc500`` on the
layouts and benches of commit 08faa51. The run took 30 min 11 s on 8 cores.
``make mc500`` was not run again since. The hd3 bench now takes steps of at
most 10 ns in place of 5 ns (at tt and 27 C HD3 read -94.444 dBc against
-94.453 dBc), and the sign-off run at 0038128 gave the 30-sample figures
that the README of 08faa51 gives, to its digits (offset 7.8 mV,
hd3_mismatch -88.8 dBc at sample 13). An earlier run at commit 4af1765,
before the router widened its met2 wires that step along y and re-routed
some of the stage's wires, gave the same figures to the printed digit in 25
min 41 s.

.. list-table::
   :header-rows: 1
   :widths: 24 22 14 12 12 16

   * - Row
     - Figure
     - Limit
     - Samples
     - Yield
     - Worst sample
   * - hd3, hd3_mismatch, hd3_input_cm
     - hd3.hd3_dbc
     - at most -66 dBc
     - 500
     - 100 %
     - -87.7 dBc
   * - supply_current
     - op.idd_ma
     - at most 1.5 mA
     - 500
     - 100 %
     - 0.842 mA
   * - tail_headroom
     - op.tail_vds_v
     - at least 0.15 V
     - 500
     - 100 %
     - 0.359 V

The row offset_3sigma is unmet and pending. It read 8.7 mV over the same 500
samples, against 5 mV and against 7.8 mV over the 30 samples of ``signoff
run``. ``python -m glelayout.measure.yields`` now judges a row with a statistic as
signoff does, on the mean plus three sample standard deviations against a
maximum, and prints it beside the yields. It matches signoff's own figure
for 30 samples to the printed digit (``tests/test_yields.py``).
