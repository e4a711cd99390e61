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

* idle source whose corners set the sample grid of the last microsecond
Vgrid grid 0 pwl(0 0 1u 0)

* settle_us runs from the start of the ramp to the first sample after the
* last one where the x1 common mode lies more than 1 % of its final value
* away from it. The final value is the midpoint of the highest and lowest
* x1 common mode over the last microsecond of the 20 us run, and uic starts
* every node and capacitor at 0 V.
.control
set num_threads=1

* A 10 ns step reads a ring above 5 MHz low, and a ring at a multiple of
* 100 MHz can be sampled at its zero crossings, where the truncation error
* shows nothing to shorten the step for. ngspice lands on every corner of a
* source and leaves it with short steps, so Vgrid is given corners 8 % of the
* time left apart from 250 ns before the end, where the 10 ns step is 4 % of
* it, and 80 ps apart in the last nanosecond.
let grid_ratio = 0.92
let grid_fine  = 80p

* corners from 250 ns to 1 ns before the end
let grid_count = 0
let grid_left  = 250n
while grid_left > 1n
  let grid_count = grid_count + 1
  let grid_left  = grid_left*grid_ratio
end
let grid_last = floor(1n/grid_fine)
let grid_pwl  = vector(2*(grid_count+grid_last+2))*0
let grid_left = 250n
let grid_k    = 1
while grid_k <= grid_count
  let grid_pwl[2*grid_k] = 20u-grid_left
  let grid_left = grid_left*grid_ratio
  let grid_k    = grid_k + 1
end

* corners in the last nanosecond
while grid_last > 0
  let grid_pwl[2*grid_k] = 20u-grid_last*grid_fine
  let grid_last = grid_last - 1
  let grid_k    = grid_k + 1
end
let grid_pwl[2*grid_k] = 20u
alter @vgrid[pwl] = grid_pwl

tran 2n 20u 0 10n uic
let x1_cm = (v(x1p)+v(x1n))/2

* Every gap in the last microsecond must be at most 5 % of the time left
* after it, and 50 ps in the last nanosecond. Every period of a ring up to
* 1 GHz that ends with the run then holds samples a twentieth of a period
* apart, so the largest of them lies within 1.2 % of the peak.
let time_end   = time[length(time)-1]
let steps      = length(time)-1
let gap        = time[1,steps]-time[0,steps-1]
let left       = time_end-time[1,steps]
let bound      = 0.05*(left*(left gt 1n)+1n*(left le 1n))
let too_sparse = vecmax((left lt 1u)*(gap gt bound))

* A measure over a window past the end of a cut-short run reads 0 V, so the
* figure is printed only when the run reached 20 us and met that bound.
if time_end < 19.999u
  echo startup: the transient stopped before 20 us
else
  if too_sparse > 0
    echo startup: the last microsecond is sampled too sparsely
  else
    * A mean over the 10 ns samples before the grid is pulled off by a ring
    * near a multiple of 100 MHz, which they alias to DC, so the final value
    * is taken from the extremes, which the grid reads.
    meas tran cm_high_v max x1_cm from=19u to=20u
    meas tran cm_low_v  min x1_cm from=19u to=20u
    let cm_final_v = (cm_high_v+cm_low_v)/2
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
end
.endc

.end
