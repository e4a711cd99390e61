* cm_step: output common mode of ota_miller after 100 mV steps on vcm
* ==============================================================================
*  cm_step.sp    Common-mode step response of ota_miller
* ==============================================================================

* supplies and references, with vcm stepping 100 mV up at 50 ns and back at
* 550 ns, each edge 1 ns long
Vdd  vdd 0 {vdd}
Vss  vss 0 0
Vcm  vcm 0 pwl(0 {vcm_v} 50n {vcm_v} 51n {vcm_v+0.1} 550n {vcm_v+0.1} 551n {vcm_v})
Iref vdd ibias {ibias_a}

* unity-gain feedback as in op, each input following the opposite output
Einp inp 0 outn 0 1
Einn inn 0 outp 0 1

* device under test
xdut inp inn outp outn vcm cms cmi ibias vdd vss ota_miller
Vcm_loop cms cmi 0

* load
Cloadp outp 0 1p
Cloadn outn 0 1p

* Each step has 500 ns, five times the settling row, to settle before the
* next. The step is capped at 0.5 ns so the 1 mV band is crossed between
* close points. glelayout.measure.settle prints the figures from cm_step.dat.
.control
set num_threads=1
tran 0.1n 1050n 0 0.5n
let out_cm = (v(outp)+v(outn))/2
let ref    = v(vcm)
set wr_singlescale
set wr_vecnames
wrdata cm_step.dat out_cm ref
.endc

.end
