* cmrr: common-mode rejection of ota_miller at 1 MHz
* ==============================================================================
*  cmrr.sp    Common-mode rejection of ota_miller in gain-of-one feedback
* ==============================================================================

.param rfb = 20k

* supplies and references
Vdd  vdd 0 {vdd}
Vss  vss 0 0
Vcm  vcm 0 {vcm_v}
Iref vdd ibias {ibias_a}

* inputs, resting at vcm
Vdmp dmp vcm dc 0 ac 0.5
Vdmn dmn vcm dc 0 ac 0.5 180
Vcmp sp dmp dc 0 ac 0
Vcmn sn dmn dc 0 ac 0

* gain of one, ideal resistors from each input and back from the opposite
* output
Rinp sp   inp {rfb}
Rinn sn   inn {rfb}
Rfbp outn inp {rfb}
Rfbn outp inn {rfb}

* device under test
xdut inp inn outp outn vcm cms cmi ibias vdd vss ota_miller
Vcm_loop cms cmi 0

* load
Cloadp outp 0 1p
Cloadn outn 0 1p

* The first run drives the inputs apart by 1 V and the second together by
* 1 V, so adm and acm are the gains to the differential output.
* glelayout.measure.rejection prints cmrr_db from them.
.control
set num_threads=1
ac lin 1 1meg 1meg
alter vdmp acmag = 0
alter vdmn acmag = 0
alter vcmp acmag = 1
alter vcmn acmag = 1
ac lin 1 1meg 1meg
let adm = ac1.v(outp)-ac1.v(outn)
let acm = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata cmrr.dat adm acm
.endc

.end
