* noise: output noise and dynamic range of flf_stage1
* ==============================================================================
*  noise.sp    Differential output noise of flf_stage1, 10 Hz to 500 kHz
* ==============================================================================

* supplies and references
Vdd  vdd 0 {vdd}
Vss  vss 0 0
Vcm  vcm 0 {vcm_v}
Iref vdd ibias {ibias_a}

* input at vcm, with a differential source for the input reference
Vdrive drive 0 dc 0 ac 1
Einp   inp vcm drive 0 0.5
Einn   inn vcm drive 0 -0.5

* device under test, states x2 and x3 held at vcm
xdut inp inn vcm vcm vcm vcm iip iin x1p x1n vcm ibias vdd vss flf_stage1

* load
Cloadp x1p 0 1p
Cloadn x1n 0 1p

* A decade sweep from 10 Hz cannot end on 500 kHz, so the band is swept in
* two parts that each end exactly on their bound: 100 points a decade to
* 100 kHz, then 1 kHz steps from 101 kHz. Both go to noise.dat, which
* glelayout.measure.noise integrates.
*
* The summary at every point makes ngspice integrate each device's and each
* generator's output noise over its sweep (onoise_total.<device> for BSIM4,
* onoise_total_<device> for R elements and MOS levels 1 to 3, rms volts).
* noise_parts.dat holds the integrated plot of each sweep, one header and one
* row each, noise2 and then noise4. A summary count above 1 would cut the
* spectral plot down to the summary points, so it stays at 1.
.control
* ngspice's KLU solver, which the configuration selects, has no noise
* analysis, so this deck returns to the sparse solver
option sparse
set num_threads=1
noise v(x1p,x1n) vdrive dec 100 10 100k 1
noise v(x1p,x1n) vdrive lin 400 101k 500k 1
set wr_singlescale
set wr_vecnames

* first sweep
setplot noise1
wrdata noise.dat onoise_spectrum
setplot noise2
wrdata noise_parts.dat all

* second sweep
set appendwrite
setplot noise4
wrdata noise_parts.dat all
setplot noise3
unset wr_vecnames
wrdata noise.dat onoise_spectrum
.endc

.end
