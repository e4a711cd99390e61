* startup_ota: ota_miller in unity-gain feedback, ramped up from all-zero
* ==============================================================================
*  startup_ota.sp    Start-up of ota_miller from an all-zero state
* ==============================================================================

* supplies and references, ramped in 1 us
Vdd  vdd 0 pwl(0 0 1u {vdd})
Vss  vss 0 0
Vcm  vcm 0 pwl(0 0 1u {vcm_v})
Iref vdd ibias pwl(0 0 1u {ibias_a})

* The inputs follow the opposite outputs, so they start at 0 V with them and
* the false low state of the OTA alone in unity gain is reachable.
Einp inp 0 outn 0 1
Einn inn 0 outp 0 1

* device under test
xdut inp inn outp outn vcm cms cmi ibias vdd vss ota_miller
Vcm_loop cms cmi 0

* load
Cloadp outp 0 1p
Cloadn outn 0 1p

* idle source whose corners set the sample grid of the last microsecond
Vgrid grid 0 pwl(0 0 1u 0)

* The run is 20 us long, so a slow escape from the low state still ends well
* inside it. The figures are the worst values over the last microsecond, so a
* common-mode loop that still rings or oscillates reads as an error. uic
* starts every node and capacitor at 0 V.
.control
set num_threads=1

* A 40 ns step reads a ring above 1 MHz low, and a ring at a multiple of
* 25 MHz can be sampled at its zero crossings, where the truncation error
* shows nothing to shorten the step for. ngspice lands on every corner of a
* source and leaves it with short steps, so Vgrid is given corners 4 % of the
* time left apart over the whole last microsecond, and 80 ps apart in the
* last nanosecond. The 40 ns step before it keeps the start-up itself cheap
* on the extracted OTA.
let grid_ratio = 0.96
let grid_fine  = 80p

* corners from 1 us to 1 ns before the end
let grid_count = 0
let grid_left  = 1u
while grid_left > 1n
  let grid_count = grid_count + 1
  let grid_left  = grid_left*grid_ratio
end
let grid_last = floor(1n/grid_fine)
let grid_pwl  = vector(2*(grid_count+grid_last+2))*0
let grid_left = 1u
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

tran 2n 20u 0 40n uic
let vcm_dev = (v(outp)+v(outn))/2-v(vcm)
let vtail   = v(xdut.tail)-v(vss)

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
* figures are printed only when the run reached 20 us and met that bound.
if time_end < 19.999u
  echo startup_ota: the transient stopped before 20 us
else
  if too_sparse > 0
    echo startup_ota: the last microsecond is sampled too sparsely
  else
    meas tran vcm_dev_max_v max vcm_dev from=19u to=20u
    meas tran vcm_dev_min_v min vcm_dev from=19u to=20u
    meas tran tail_min_v    min vtail   from=19u to=20u

    * error as a magnitude, so an output stuck low or high reads large
    let vcm_err_mv = abs(vcm_dev_max_v)*1000
    if abs(vcm_dev_min_v) > abs(vcm_dev_max_v)
      let vcm_err_mv = abs(vcm_dev_min_v)*1000
    end
    let tail_vds_v = tail_min_v
    print vcm_err_mv tail_vds_v
  end
end
.endc

.end
