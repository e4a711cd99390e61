* hd3: third harmonic of flf_stage1 at 500 kHz and 1 Vpp differential output
* ==============================================================================
*  hd3.sp    Coherent-sampling distortion of flf_stage1
* ==============================================================================

.param vin_cm_mv = 0
.param idac_ua   = 0

* The capture is four periods after 6 us. The start-up residue of the
* distortion products decays with R C and lies 30 dB or more under HD3 by
* then at every point on the schematic, and glelayout.measure.fft refuses a capture
* where it is within 25 dB.
.param f_hz       = 500k
.param periods    = 4
.param settle_us  = 6
.param target_vpp = 1
.csparam f_hz       = {f_hz}
.csparam periods    = {periods}
.csparam settle_us  = {settle_us}
.csparam target_vpp = {target_vpp}

* drive peak and start phase, set after the AC passes
.param drive_pk  = 0
.param drive_deg = 0

* supplies and references
Vdd  vdd 0 {vdd}
Vss  vss 0 0
Vcm  vcm 0 {vcm_v}
Iref vdd ibias {ibias_a}

* input, vin_cm_mv off vcm, driven differentially
Vincm  incm vcm {vin_cm_mv/1000}
Vdrive drive 0 dc 0 ac 1 sin(0 {drive_pk} {f_hz} 0 0 {drive_deg})
Einp   inp incm drive 0 0.5
Einn   inn incm drive 0 -0.5

* device under test, states x2 and x3 held at vcm
xdut inp inn vcm vcm vcm vcm iip iin x1p x1n vcm ibias vdd vss flf_stage1

* DAC common-mode current drawn from each summing node
Idacp iip 0 {idac_ua*1u}
Idacn iin 0 {idac_ua*1u}

* load
Cloadp x1p 0 1p
Cloadn x1n 0 1p

* The drive starts at the phase where the stage's slow pole takes no step
* from the operating point, so the sine is at steady state within a few
* time constants. For a gain h(f) = h0/(1 + j f/fp) that phase is
* -arg(h(f) - h0), read here from the AC passes at 1 Hz and f_hz.
* glelayout.measure.fft reads the capture from hd3.dat and hd3_setup.txt.
.control
set num_threads=1
let tstop = settle_us*1u + periods/f_hz

* gain at 1 Hz and at the signal frequency
ac lin 1 1 1
ac lin 1 $&f_hz $&f_hz
let gain_low = ac1.v(x1p)-ac1.v(x1n)
let gain_sig = ac2.v(x1p)-ac2.v(x1n)
let drive_pk = target_vpp/2/abs(gain_sig)
let drive_deg = -180/pi*ph(gain_sig-gain_low)

* capture
alterparam drive_pk = $&drive_pk
alterparam drive_deg = $&drive_deg
reset
tran 10n $&tstop 0 10n
let vout = v(x1p)-v(x1n)
set wr_singlescale
set wr_vecnames
wrdata hd3.dat vout
echo "f_hz = $&f_hz" > hd3_setup.txt
echo "periods = $&periods" >> hd3_setup.txt
echo "settle_us = $&settle_us" >> hd3_setup.txt
echo "target_vpp = $&target_vpp" >> hd3_setup.txt
.endc

.end
