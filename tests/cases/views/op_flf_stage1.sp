* op_flf_stage1: operating point of flf_stage1 with its inputs held off vcm
* ==============================================================================
*  op_flf_stage1.sp    Supply current and outputs of flf_stage1 at DC
* ==============================================================================

* supplies and references
Vdd  vdd 0 {vdd}
Vss  vss 0 0
Vcm  vcm 0 {vcm_v}
Iref vdd ibias {ibias_a}

* Each input sits off vcm and each summing node sinks a current, all of
* different sizes, so that exchanging any two ports moves the figures.
Vinp inp vcm 4m
Vinn inn vcm -3m
Vx2p x2p vcm 20m
Vx2n x2n vcm -10m
Vx3p x3p vcm 30m
Vx3n x3n vcm -20m
Iiip iip 0 0.2u
Iiin iin 0 0.1u

* device under test
xdut inp inn x2p x2n x3p x3n iip iin x1p x1n vcm ibias vdd vss flf_stage1

* load
Cx1p x1p 0 1p
Cx1n x1n 0 1p

.control
set num_threads=1
op
let idd_ma     = -i(vdd)*1000
let vod_mv     = (v(x1p)-v(x1n))*1000
let vcm_out_v  = (v(x1p)+v(x1n))/2
let vsum_mv    = (v(iip)-v(iin))*1000
let tail_vds_v = v(xdut.xota.tail)-v(vss)
print idd_ma vod_mv vcm_out_v vsum_mv tail_vds_v
.endc

.end
