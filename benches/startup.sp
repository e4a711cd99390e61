* startup: flf_stage1 ramped up from an all-zero state
* ==============================================================================
*  startup.sp    Start-up of flf_stage1 from an all-zero state
* ==============================================================================

* supplies and references, ramped in 1 us
Vdd  vdd 0 pwl(0 0 1u {vdd})
Vss  vss 0 0
Vcm  vcm 0 pwl(0 0 1u {vcm_v})
Iref vdd ibias pwl(0 0 1u {ibias_a})

* device under test: filter input and both states held at vcm, summing
* nodes left to the stage
xdut vcm vcm vcm vcm vcm vcm iip iin x1p x1n vcm ibias vdd vss flf_stage1

* load
Cloadp x1p 0 1p
Cloadn x1n 0 1p

* settle_us runs from the start of the ramp to the first sample after the
* last one where the x1 common mode lies more than 1 % of its final value
* away from it. The final value is the mean over the last microsecond of
* the 20 us run, and uic starts every node and capacitor at 0 V.
.control
set num_threads=1
tran 2n 20u 0 10n uic
let x1_cm = (v(x1p)+v(x1n))/2

* A measure over a window past the end of a cut-short run reads 0 V, so the
* figure is printed only when the run reached 20 us.
let time_end = time[length(time)-1]
if time_end < 19.999u
  echo startup: the transient stopped before 20 us
else
  meas tran cm_final_v avg x1_cm from=19u to=20u
  let band_v  = 0.01*abs(cm_final_v)
  let outside = abs(x1_cm-cm_final_v) gt band_v
  let last    = vecmax(vector(length(time))*outside)
  if last >= length(time)-1
    let settle_us = time_end*1e6
  else
    let settle_us = time[last+1]*1e6
  end

  * A common mode that ends far from vcm is a false state, not a settled
  * one, so it reads the whole run.
  let vcm_end = v(vcm)[length(time)-1]
  if abs(cm_final_v-vcm_end) > 0.1*vcm_end
    echo startup: the x1 common mode ends more than 10 % off vcm
    let settle_us = time_end*1e6
  end
  print settle_us
end
.endc

.end
