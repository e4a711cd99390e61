* psrr: supply rejection of ota_miller at 1 kHz and 1 MHz
* ==============================================================================
*  psrr.sp    Supply ripple to the outputs of ota_miller
* ==============================================================================

.param rfb = 20k

* supplies and references, 1 V of ripple on vdd alone
Vdd  vdd 0 dc {vdd} ac 1
Vss  vss 0 0
Vcm  vcm 0 {vcm_v}
Iref vdd ibias {ibias_a}

* gain of one as in cmrr, with the inputs held at vcm
Rinp vcm  inp {rfb}
Rinn vcm  inn {rfb}
Rfbp outn inp {rfb}
Rfbn outp inn {rfb}

* device under test
xdut inp inn outp outn vcm cms cmi ibias vdd vss ota_miller
Vcm_loop cms cmi 0

* load
Cloadp outp 0 1p
Cloadn outn 0 1p

* sdm, sp and sn are the gains from vdd to the differential output and to
* each output, one row a frequency. glelayout.measure.rejection prints psrr_dm_db
* and psrr_se_db from them.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 1k 1k
let sdm = v(outp)-v(outn)
let sp  = v(outp)
let sn  = v(outn)
wrdata psrr.dat sdm sp sn
set appendwrite
unset wr_vecnames
ac lin 1 1meg 1meg
let sdm = v(outp)-v(outn)
let sp  = v(outp)
let sn  = v(outn)
wrdata psrr.dat sdm sp sn
.endc

.end
