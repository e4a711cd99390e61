.. written by python -m glelayout.datasheet from design/measured.toml, design/ota_miller_model.toml and design/ota_miller.toml; do not edit

===================================
ota_miller and flf_stage1 datasheet
===================================

``ota_miller`` is a fully differential two-stage Miller OTA with common-mode feedback to
``vcm``, and ``flf_stage1`` is the first stage of a third-order FLF loop filter built
around it. Both are drawn in sky130A for a 1.8 V supply. Every figure holds at 1.8 V,
and neither block is specified below it. In runs of the extracted netlists at 1.62 V,
the OTA loses its output common mode at ss and -40 C, and the DC gain and the stage's
HD3 fail their rows at sf and 125 C. Every figure was measured with ``vcm`` at 1.16 V
and a 10 uA reference current drawn into ``ibias`` from ``vdd``.

Each figure below names the command of the run that gave it. The test command holds
every figure of the signoff run and of the schematic run equal to its own runs of the
same commit.

1 Specification
===============

Every row of the specification is judged by ``signoff run signoff/integrator_1v8.toml``
on the extracted netlists at each of its corner points. The run behind this datasheet
ended SIGNOFF OPEN. The worst figure of each row, the corner point where it occurs and
its margin to the limit are given in the following table. A negative margin marks a
missed row, which stands in the pending list with that figure.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 16 10 8

   * - Row
     - Limit
     - Worst
     - Point
     - Margin
     - Status
   * - ``dc_gain``: open-loop DC gain, 1 pF from each output to ground
     - at least 60 dB
     - 64.365 dB
     - sf temp=125
     - 4.365
     - met
   * - ``ugf``: unity-gain frequency, 1 pF from each output to ground
     - at least 60 MHz
     - 65.201 MHz
     - ss temp=125
     - 5.201
     - met
   * - ``phase_margin``: differential loop phase margin, 1 pF from each output to ground
     - at least 60 deg
     - 71.111 deg
     - ff temp=125
     - 11.111
     - met
   * - ``cmfb_phase_margin``: common-mode feedback loop phase margin
     - at least 50 deg
     - 72.755 deg
     - ff temp=125
     - 22.755
     - met
   * - ``hd3``: third harmonic at 500 kHz with 1 Vpp differential output
     - at most -66 dBc
     - -86.91 dBc
     - ff temp=125
     - 20.91
     - met
   * - ``hd3_mismatch``: third harmonic at 500 kHz with 1 Vpp differential output, every mismatch sample
     - at most -66 dBc
     - -88.792 dBc
     - tt sample 13
     - 22.792
     - met
   * - ``supply_current``: current from the 1.8 V supply, bias reference included
     - at most 1.5 mA
     - 0.78835 mA
     - ff temp=125
     - 0.71165
     - met
   * - ``dynamic_range``: 600 mV peak differential sine against output noise from 10 Hz to 500 kHz
     - at least 80 dB
     - 52.67 dB
     - ff temp=125
     - -27.33
     - missed
   * - ``offset_3sigma``: input offset, 3 sigma about the mean of the mismatch samples
     - at most 5 mV
     - 7.8244 mV
     - tt, 3sigma of 30 samples
     - -2.8244
     - missed
   * - ``area``: layout area of the integrator stage
     - at most 20000 um2
     - 64228 um2
     - the bounding box of flf_stage1
     - -44228
     - missed
   * - ``cmrr``: common-mode rejection at 1 MHz, every mismatch sample
     - at least 60 dB
     - 76.501 dB
     - tt sample 2
     - 16.501
     - met
   * - ``psrr_dm_mismatch``: supply ripple to the differential output at 1 kHz and 1 MHz, every mismatch sample
     - at least 60 dB
     - 71.018 dB
     - tt sample 20
     - 11.018
     - met
   * - ``tail_headroom``: tail voltage at both ends of the input common-mode range
     - at least 0.15 V
     - 0.18214 V
     - fs temp=-40 vicm_mv=-160
     - 0.03214
     - met
   * - ``dc_gain_input_cm``: open-loop DC gain at both ends of the input common-mode range
     - at least 60 dB
     - 62.654 dB
     - sf temp=125 vicm_mv=90
     - 2.654
     - met
   * - ``ugf_input_cm``: unity-gain frequency at both ends of the input common-mode range
     - at least 60 MHz
     - 63.548 MHz
     - ss temp=125 vicm_mv=-160
     - 3.548
     - met
   * - ``phase_margin_input_cm``: differential phase margin at both ends of the input common-mode range
     - at least 60 deg
     - 71.114 deg
     - ff temp=125 vicm_mv=90
     - 11.114
     - met
   * - ``startup``: settling to 1 % after supply and reference ramp from an all-zero state in 1 us
     - at most 5 us
     - 0.99418 us
     - ff temp=125
     - 4.0058
     - met
   * - ``startup_ota_vcm_out``: final output common mode off vcm, unity-gain feedback ramped from an all-zero state
     - at most 50 mV
     - 27.544 mV
     - sf temp=-40
     - 22.456
     - met
   * - ``startup_ota_tail_vds``: final tail voltage, unity-gain feedback ramped from an all-zero state
     - at least 0.15 V
     - 0.3178 V
     - fs temp=-40
     - 0.1678
     - met
   * - ``hd3_input_cm``: third harmonic with the filter input common mode 100 mV off vcm and 10 uA of DAC common-mode current
     - at most -66 dBc
     - -85.653 dBc
     - ff idac_ua=0 temp=125 vin_cm_mv=100
     - 19.653
     - met
   * - ``psrr_dm``: supply ripple to the differential output at 1 kHz and 1 MHz
     - at least 60 dB
     - 79.353 dB
     - ff
     - 19.353
     - met
   * - ``cm_settle``: settling of the output common mode to 1 % after a 100 mV step on vcm
     - at most 100 ns
     - 105.27 ns
     - ss
     - -5.27
     - missed
   * - ``ota_noise_share``: MOS devices' share of the output noise power from 10 Hz to 500 kHz; -40 C is left out because the resistors' noise, and so the total, is lowest there and the dynamic range highest
     - at most 0.5 fraction
     - 0.98079 fraction
     - ss temp=27
     - -0.48079
     - missed


2 Before and after extraction
=============================

The schematic figures come from ``make schematic-tt``, which runs every bench on the
schematics at tt and 27 C. The extracted figures come from the same points of ``signoff
run signoff/integrator_1v8.toml``. Both are given side by side in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 30 18 18

   * - Row
     - Point
     - Schematic
     - Extracted
   * - ``dc_gain``
     - tt temp=27
     - 68.478 dB
     - 68.124 dB
   * - ``ugf``
     - tt temp=27
     - 89.52 MHz
     - 88.816 MHz
   * - ``phase_margin``
     - tt temp=27
     - 78.549 deg
     - 79.451 deg
   * - ``cmfb_phase_margin``
     - tt temp=27
     - 80.472 deg
     - 77.462 deg
   * - ``hd3``
     - tt temp=27
     - -94.542 dBc
     - -94.444 dBc
   * - ``supply_current``
     - tt temp=27
     - 0.76722 mA
     - 0.77064 mA
   * - ``dynamic_range``
     - tt temp=27
     - 52.966 dB
     - 52.987 dB
   * - ``tail_headroom``
     - tt temp=27 vicm_mv=-160
     - 0.23688 V
     - 0.23888 V
   * - ``tail_headroom``
     - tt temp=27 vicm_mv=0
     - 0.37225 V
     - 0.37451 V
   * - ``tail_headroom``
     - tt temp=27 vicm_mv=90
     - 0.44843 V
     - 0.45077 V
   * - ``dc_gain_input_cm``
     - tt temp=27 vicm_mv=-160
     - 69.257 dB
     - 68.869 dB
   * - ``dc_gain_input_cm``
     - tt temp=27 vicm_mv=90
     - 67.767 dB
     - 67.464 dB
   * - ``ugf_input_cm``
     - tt temp=27 vicm_mv=-160
     - 87.578 MHz
     - 86.689 MHz
   * - ``ugf_input_cm``
     - tt temp=27 vicm_mv=90
     - 90.045 MHz
     - 89.387 MHz
   * - ``phase_margin_input_cm``
     - tt temp=27 vicm_mv=-160
     - 78.761 deg
     - 79.669 deg
   * - ``phase_margin_input_cm``
     - tt temp=27 vicm_mv=90
     - 78.495 deg
     - 79.394 deg
   * - ``startup``
     - tt temp=27
     - 0.99397 us
     - 0.9919 us
   * - ``startup_ota_vcm_out``
     - tt temp=27
     - 15.584 mV
     - 18.229 mV
   * - ``startup_ota_tail_vds``
     - tt temp=27
     - 0.37225 V
     - 0.37451 V
   * - ``hd3_input_cm``
     - tt idac_ua=0 temp=27 vin_cm_mv=-100
     - -95.01 dBc
     - -94.899 dBc
   * - ``hd3_input_cm``
     - tt idac_ua=0 temp=27 vin_cm_mv=100
     - -93.953 dBc
     - -93.874 dBc
   * - ``hd3_input_cm``
     - tt idac_ua=10 temp=27 vin_cm_mv=-100
     - -95.382 dBc
     - -95.258 dBc
   * - ``hd3_input_cm``
     - tt idac_ua=10 temp=27 vin_cm_mv=100
     - -94.437 dBc
     - -94.343 dBc
   * - ``psrr_dm``
     - tt
     - 200 dB
     - 79.786 dB
   * - ``cm_settle``
     - tt
     - 69.604 ns
     - 83.558 ns
   * - ``ota_noise_share``
     - tt temp=27
     - 0.97927 fraction
     - 0.97959 fraction


3 Yields over 500 samples
=========================

``make mc500`` runs the op and hd3 benches over 500 fixed-seed mismatch samples at tt
and 27 C on the extracted netlists. The test command does not repeat it, because it
takes some 30 minutes, so the yields are taken from the report "Yields over 500 samples"
and are not held to a run of this commit. They are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 20 16 10 10 16

   * - Rows
     - Figure
     - Limit
     - Samples
     - Yield
     - Worst sample
   * - hd3, hd3_mismatch, hd3_input_cm
     - ``hd3.hd3_dbc``
     - at most -66 dBc
     - 500
     - 100 %
     - -87.7 dBc
   * - supply_current
     - ``op.idd_ma``
     - at most 1.5 mA
     - 500
     - 100 %
     - 0.842 mA
   * - tail_headroom
     - ``op.tail_vds_v``
     - at least 0.15 V
     - 500
     - 100 %
     - 0.359 V


4 Loop gain
===========

The differential loop of ``ota_miller`` is read by the loopgain bench and its
common-mode feedback loop by the cmloop bench, with 1 pF from each output to ground.
Their figures at tt and 27 C after extraction, from ``signoff run
signoff/integrator_1v8.toml``, are given in the following table, and both loops are
plotted below it.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Loop
     - DC gain
     - UGF
     - Phase margin
     - Gain margin
   * - differential
     - 68.124 dB
     - 88.815 MHz
     - 79.451 deg
     - 25.532 dB
   * - common-mode feedback
     - 67.519 dB
     - 29.699 MHz
     - 77.462 deg
     - 26.94 dB

.. image:: datasheet/loop.png
   :alt: Bode plot of the differential loop at tt and 27 C

.. image:: datasheet/cm_loop.png
   :alt: Bode plot of the common-mode feedback loop at tt and 27 C


5 Distortion
============

The hd3 bench drives ``flf_stage1`` at 500 kHz to 1 Vpp differential at its output. At
tt and 27 C after extraction it reads an HD3 of -94.444 dBc and an HD2 of -136.97 dBc at
0.99985 Vpp, from ``signoff run signoff/integrator_1v8.toml``. The spectrum of its
capture is plotted below, relative to the fundamental.

.. image:: datasheet/hd3.png
   :alt: Output spectrum of the hd3 bench at tt and 27 C


6 Noise
=======

The noise bench integrates the differential output noise of ``flf_stage1`` from 10 Hz to
500 kHz. At tt and 27 C after extraction it reads 951.22 uV rms, a dynamic range of
52.987 dB against a 600 mV peak sine, from ``signoff run signoff/integrator_1v8.toml``.
The spectrum is plotted below with its parts. The resistors' part is the stage's
schematic with the noiseless behavioural model in place of the OTA, and the MOS part is
the measured spectrum less the resistors' part, so it holds every device of the OTA.

.. image:: datasheet/noise.png
   :alt: Output noise density of flf_stage1 at tt and 27 C with its parts


7 Area
======

The bounding box of each cell in ``signoff run signoff/integrator_1v8.toml`` is given in
the following table. The stage is the planned drawing, with the resistor bank and the
integrating array beside the OTA. The report "flf_stage1 area" compares it with the
stacked drawing, which puts the bank under the array.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Cell
     - Area (um2)
   * - ``ota_miller``
     - 23158
   * - ``flf_stage1``
     - 64228
   * - ``diffpair_interdigitated``
     - 68.501
   * - ``diffpair_centroid``
     - 200.27
   * - ``diffpair_centroid_pfet``
     - 147.75
   * - ``mos_nfet``
     - 20.689
   * - ``mos_pfet``
     - 30.722
   * - ``mirror_cascode``
     - 347.45
   * - ``mirror_cascode_pfet``
     - 142.41
   * - ``resistor_array``
     - 1318
   * - ``mim_array``
     - 4672


8 Behavioural model
===================

``veriloga/ota_miller.va`` models the OTA for system simulation with the ports of
``ota_miller``. ``make`` compiles it with OpenVAF to ``build/veriloga/ota_miller.osdi``
and writes ``build/veriloga/ota_miller_model.spice``, which holds a subcircuit
``ota_miller`` with the parameters below. A deck loads the model with ``pre_osdi`` in a
``.control`` block before the netlist is read, and includes the subcircuit.

The parameters are fitted to this datasheet's figures at tt and 27 C. The poles and the
zero of each loop are fitted to its measured return ratio, the limits and the input
capacitance are measured on the extracted OTA, and the input noise is fitted to the
stage's noise spectrum less the resistors' part. The input offset is 0 unless a deck
sets ``offset``. The parameters are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 52 16 14

   * - Parameter
     - Meaning
     - Value
     - Unit
   * - ``gain``
     - differential DC gain
     - 2548
     - V/V
   * - ``pole1_hz``
     - dominant pole
     - 3.543e+04
     - Hz
   * - ``pole2_hz``
     - second pole
     - 4.879e+08
     - Hz
   * - ``zero_tau``
     - zero time constant, negative in the right half plane
     - -5.96e-12
     - s
   * - ``cm_gain``
     - common-mode loop DC gain
     - 2377
     - V/V
   * - ``cm_pole1_hz``
     - common-mode loop first pole
     - 1.718e+04
     - Hz
   * - ``cm_pole2_hz``
     - common-mode loop second pole
     - 1.437e+07
     - Hz
   * - ``cm_zero_tau``
     - common-mode loop zero time constant
     - 6.99e-09
     - s
   * - ``cin``
     - input capacitance, each input to vss
     - 8.088e-14
     - F
   * - ``margin_low``
     - lowest output above vss
     - 0.05262
     - V
   * - ``margin_high``
     - highest output below vdd
     - 0.0028
     - V
   * - ``noise_white``
     - input noise, white part
     - 7.657e-17
     - V2/Hz
   * - ``noise_flicker``
     - input noise, flicker part at 1 Hz
     - 6.294e-11
     - V2/Hz
   * - ``flicker_exp``
     - flicker noise exponent
     - 0.8566
     - 
   * - ``supply``
     - current from vdd, bias reference excluded
     - 0.0007606
     - A


9 Layouts
=========

Each cell is pictured below as ``make`` draws it, with its wells, diffusion, taps, poly,
local interconnect, metal and MIM layers.

``ota_miller``

.. image:: datasheet/ota_miller.png
   :alt: layout of ota_miller

``flf_stage1``

.. image:: datasheet/flf_stage1.png
   :alt: layout of flf_stage1

``diffpair_interdigitated``

.. image:: datasheet/diffpair_interdigitated.png
   :alt: layout of diffpair_interdigitated

``diffpair_centroid``

.. image:: datasheet/diffpair_centroid.png
   :alt: layout of diffpair_centroid

``diffpair_centroid_pfet``

.. image:: datasheet/diffpair_centroid_pfet.png
   :alt: layout of diffpair_centroid_pfet

``mos_nfet``

.. image:: datasheet/mos_nfet.png
   :alt: layout of mos_nfet

``mos_pfet``

.. image:: datasheet/mos_pfet.png
   :alt: layout of mos_pfet

``mirror_cascode``

.. image:: datasheet/mirror_cascode.png
   :alt: layout of mirror_cascode

``mirror_cascode_pfet``

.. image:: datasheet/mirror_cascode_pfet.png
   :alt: layout of mirror_cascode_pfet

``resistor_array``

.. image:: datasheet/resistor_array.png
   :alt: layout of resistor_array

``mim_array``

.. image:: datasheet/mim_array.png
   :alt: layout of mim_array
