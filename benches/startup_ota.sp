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

* The run is 20 us long, so a slow escape from the low state still ends well
* inside it. The figures are the worst values over the last microsecond, so a
* common-mode loop that still rings or oscillates reads as an error. uic
* starts every node and capacitor at 0 V.
.control
set num_threads=1
tran 2n 20u 0 10n uic
let vcm_dev = (v(outp)+v(outn))/2-v(vcm)
let vtail   = v(xdut.tail)-v(vss)

* A measure over a window past the end of a cut-short run reads 0 V, so the
* figures are printed only when the run reached 20 us.
let time_end = time[length(time)-1]
if time_end < 19.999u
  echo startup_ota: the transient stopped before 20 us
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
.endc

.end
