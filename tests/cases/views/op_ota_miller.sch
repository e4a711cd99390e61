v {xschem version=3.4.7 file_version=1.2
* op_ota_miller: the op testbench of benches/op.sp, drawn with the symbol of
* ota_miller for xschem to netlist; the run's header gives the kit's models,
* vdd, vcm_v, ibias_a and the subcircuit
}
G {}
K {}
V {}
S {}
E {}
C {ota_miller.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -80 -60 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} -80 -40 0 0 {name=l2 lab=inn}
C {devices/lab_pin.sym} 100 -20 0 1 {name=l3 lab=outp}
C {devices/lab_pin.sym} 100 20 0 1 {name=l4 lab=outn}
C {devices/lab_pin.sym} -80 20 0 0 {name=l5 lab=vcm}
C {devices/lab_pin.sym} -80 40 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} -80 60 0 0 {name=l7 lab=cmi}
C {devices/lab_pin.sym} 0 120 0 0 {name=l8 lab=cms}
C {devices/lab_pin.sym} -40 -120 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -40 120 0 0 {name=l10 lab=vss}
C {devices/vsource.sym} -400 -400 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -400 -430 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} -400 -370 0 0 {name=l12 lab=0}
C {devices/vsource.sym} -300 -400 0 0 {name=Vss value=0 savecurrent=false}
C {devices/lab_pin.sym} -300 -430 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} -300 -370 0 0 {name=l14 lab=0}
C {devices/vsource.sym} -200 -400 0 0 {name=Vcm value=\{vcm_v\} savecurrent=false}
C {devices/lab_pin.sym} -200 -430 0 0 {name=l15 lab=vcm}
C {devices/lab_pin.sym} -200 -370 0 0 {name=l16 lab=0}
C {devices/isource.sym} -100 -400 0 0 {name=Iref value=\{ibias_a\}}
C {devices/lab_pin.sym} -100 -430 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -100 -370 0 0 {name=l18 lab=ibias}
C {devices/vsource.sym} -400 -200 0 0 {name=Vshift value=\{vicm_mv/1000\} savecurrent=false}
C {devices/lab_pin.sym} -400 -230 0 0 {name=l19 lab=shift}
C {devices/lab_pin.sym} -400 -170 0 0 {name=l20 lab=0}
C {devices/vcvs.sym} -250 -200 0 0 {name=Einp value=1}
C {devices/lab_pin.sym} -250 -230 0 0 {name=l21 lab=inp}
C {devices/lab_pin.sym} -250 -170 0 0 {name=l22 lab=shift}
C {devices/lab_pin.sym} -290 -220 0 0 {name=l23 lab=outn}
C {devices/lab_pin.sym} -290 -180 0 0 {name=l24 lab=0}
C {devices/vcvs.sym} -150 -200 0 0 {name=Einn value=1}
C {devices/lab_pin.sym} -150 -230 0 0 {name=l25 lab=inn}
C {devices/lab_pin.sym} -150 -170 0 0 {name=l26 lab=shift}
C {devices/lab_pin.sym} -190 -220 0 0 {name=l27 lab=outp}
C {devices/lab_pin.sym} -190 -180 0 0 {name=l28 lab=0}
C {devices/vsource.sym} 200 200 0 0 {name=Vcm_loop value=0 savecurrent=false}
C {devices/lab_pin.sym} 200 170 0 0 {name=l29 lab=cms}
C {devices/lab_pin.sym} 200 230 0 0 {name=l30 lab=cmi}
C {devices/capa.sym} 300 -100 0 0 {name=Cloadp value=1p m=1}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l31 lab=outp}
C {devices/lab_pin.sym} 300 -70 0 0 {name=l32 lab=0}
C {devices/capa.sym} 400 -100 0 0 {name=Cloadn value=1p m=1}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l33 lab=outn}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l34 lab=0}
C {devices/code.sym} -400 200 0 0 {name=CONTROL only_toplevel=true value="
.param vicm_mv = 0
.control
set num_threads=1
op
let idd_ma     = -i(vdd)*1000
let vos_mv     = (v(outp)-v(outn))*1000
let vcm_out_v  = (v(outp)+v(outn))/2
let tail_vds_v = v(xdut.tail)-v(vss)
print idd_ma vos_mv vcm_out_v tail_vds_v
.endc
"}
