* cmloop: common-mode feedback return ratio of ota_miller
* ==============================================================================
*  cmloop.sp    CMFB return ratio of ota_miller, probed at cms and cmi
* ==============================================================================

.param vicm_mv = 0 cm_tracking = 0

* supplies and references
Vdd  vdd 0 {vdd}
Vss  vss 0 0
Vcm  vcm 0 {vcm_v}
Iref vdd ibias {ibias_a}

* The differential loop is closed at a gain of one as in op, but the input
* common mode is held at vcm + vicm_mv. With the inputs following the
* outputs, the input common mode feeds the output common mode back through
* a path of positive gain, about 36 dB at tt and 27 C, and the probe
* reads that path in series with the CMFB as positive feedback at DC.
* cm_tracking = 1 gives the op form.
Vshift shift vcm {vicm_mv/1000}
Ehalf  half 0 outp 0 0.5
Eoutcm outcm half outn 0 0.5
Ecmin  cmin shift outcm vcm {cm_tracking}
Einp   inp cmin outn outp 0.5
Einn   inn cmin outp outn 0.5

* device under test
xdut inp inn outp outn vcm cms cmi ibias vdd vss ota_miller

* probe in place of the 0 V join, the sense midpoint on the driving side and
* an ammeter at the sense gate
Vprobe inj cms dc 0 ac 1
Iprobe 0 inj dc 0 ac 0
Vload  inj cmi 0

* load
Cloadp outp 0 1p
Cloadn outn 0 1p

* The first run injects a voltage and the second a current, 50 points a
* decade each, which reads the figures within 0.01 % of 100 points. tv = -v(cms)/v(cmi) and ti = -i_y/i_x, so a negative-feedback
* loop has tv, ti > 0 at DC. i(Vprobe) flows against i_y. glelayout.measure.probe
* combines tv and ti.
.control
set num_threads=1
ac dec 50 1 10g
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 1 10g
let tv = -ac1.v(cms)/ac1.v(cmi)
let ti = i(vprobe)/i(vload)
set wr_singlescale
set wr_vecnames
wrdata loop.dat tv ti
.endc

.end
