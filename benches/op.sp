* op: operating point of ota_miller in unity-gain differential feedback
* ==============================================================================
*  op.sp    Supply current, offset and bias points of ota_miller
* ==============================================================================

.param vicm_mv = 0

* supplies and references
Vdd  vdd 0 {vdd}
Vss  vss 0 0
Vcm  vcm 0 {vcm_v}
Iref vdd ibias {ibias_a}

* The inputs follow the opposite outputs, shifted by vicm_mv, so the loop has
* a gain of one and the input common mode tracks the output common mode. A
* bench that pinned the inputs at vcm could never show the false low state.
Vshift shift 0 {vicm_mv/1000}
Einp   inp shift outn 0 1
Einn   inn shift outp 0 1

* device under test
xdut inp inn outp outn vcm cms cmi ibias vdd vss ota_miller
Vcm_loop cms cmi 0

* load
Cloadp outp 0 1p
Cloadn outn 0 1p

* vos_mv is the differential output in unity gain, the offset of a source in
* series with inp, so a positive value raises outp.
.control
set num_threads=1
op
let idd_ma     = -i(vdd)*1000
let vos_mv     = (v(outp)-v(outn))*1000
let vcm_out_v  = (v(outp)+v(outn))/2
let tail_vds_v = v(xdut.tail)-v(vss)
print idd_ma vos_mv vcm_out_v tail_vds_v
.endc

.end
