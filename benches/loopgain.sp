* loopgain: differential return ratio of ota_miller in unity-gain feedback
* ==============================================================================
*  loopgain.sp    Differential return ratio of ota_miller
* ==============================================================================

.param vicm_mv = 0

* supplies and references
Vdd  vdd 0 {vdd}
Vss  vss 0 0
Vcm  vcm 0 {vcm_v}
Iref vdd ibias {ibias_a}

* feedback as in op, each input following the opposite output
Vshift shift 0 {vicm_mv/1000}
Einp   inp shift fbn 0 1
Einn   inn shift fbp 0 1

* device under test
xdut inp inn outp outn vcm cms cmi ibias vdd vss ota_miller
Vcm_loop cms cmi 0

* The probe sits between each output and its load, so both sides of the break
* have a finite impedance. Its sources carry no DC, and the halves take
* opposite signs, so only the differential loop is excited. Vloadp and Vloadn
* are ammeters on the load side.
Vprobep injp outp dc 0 ac 0.5
Vproben injn outn dc 0 ac 0.5 180
Iprobep 0 injp dc 0 ac 0
Iproben injn 0 dc 0 ac 0
Vloadp  injp fbp 0
Vloadn  injn fbn 0

* load
Cloadp fbp 0 1p
Cloadn fbn 0 1p

* The first run injects a voltage and the second a current, 50 points a
* decade each, which reads the figures within 0.01 % of 100 points. tv = -v_y/v_x and ti = -i_y/i_x, with y on the OTA's side of
* the break and x on the load's, so a negative-feedback loop has tv, ti > 0
* at DC. i(Vprobe) flows against i_y. glelayout.measure.probe combines tv and ti.
.control
set num_threads=1
ac dec 50 1 10g
alter vprobep acmag = 0
alter vproben acmag = 0
alter iprobep acmag = 0.5
alter iproben acmag = 0.5
ac dec 50 1 10g
let tv = -(ac1.v(outp)-ac1.v(outn))/(ac1.v(fbp)-ac1.v(fbn))
let ti = (i(vprobep)-i(vproben))/(i(vloadp)-i(vloadn))
set wr_singlescale
set wr_vecnames
wrdata loop.dat tv ti
.endc

.end
