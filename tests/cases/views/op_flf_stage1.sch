v {xschem version=3.4.7 file_version=1.2
* op_flf_stage1: the testbench of op_flf_stage1.sp beside it, drawn with the
* symbol of flf_stage1 for xschem to netlist; the run's header gives the
* kit's models, vdd, vcm_v, ibias_a and the subcircuit
}
G {}
K {}
V {}
S {}
E {}
C {flf_stage1.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -80 -90 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} -80 -70 0 0 {name=l2 lab=inn}
C {devices/lab_pin.sym} -80 -50 0 0 {name=l3 lab=x2p}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l4 lab=x2n}
C {devices/lab_pin.sym} -80 -10 0 0 {name=l5 lab=x3p}
C {devices/lab_pin.sym} -80 10 0 0 {name=l6 lab=x3n}
C {devices/lab_pin.sym} -80 30 0 0 {name=l7 lab=iip}
C {devices/lab_pin.sym} -80 50 0 0 {name=l8 lab=iin}
C {devices/lab_pin.sym} -80 70 0 0 {name=l9 lab=vcm}
C {devices/lab_pin.sym} -80 90 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 80 -10 0 1 {name=l11 lab=x1p}
C {devices/lab_pin.sym} 80 10 0 1 {name=l12 lab=x1n}
C {devices/lab_pin.sym} 0 -140 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 0 140 0 0 {name=l14 lab=vss}
C {devices/vsource.sym} -500 -400 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -500 -430 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} -500 -370 0 0 {name=l16 lab=0}
C {devices/vsource.sym} -400 -400 0 0 {name=Vss value=0 savecurrent=false}
C {devices/lab_pin.sym} -400 -430 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} -400 -370 0 0 {name=l18 lab=0}
C {devices/vsource.sym} -300 -400 0 0 {name=Vcm value=\{vcm_v\} savecurrent=false}
C {devices/lab_pin.sym} -300 -430 0 0 {name=l19 lab=vcm}
C {devices/lab_pin.sym} -300 -370 0 0 {name=l20 lab=0}
C {devices/isource.sym} -200 -400 0 0 {name=Iref value=\{ibias_a\}}
C {devices/lab_pin.sym} -200 -430 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -200 -370 0 0 {name=l22 lab=ibias}
C {devices/vsource.sym} -500 -250 0 0 {name=Vinp value=4m savecurrent=false}
C {devices/lab_pin.sym} -500 -280 0 0 {name=l23 lab=inp}
C {devices/lab_pin.sym} -500 -220 0 0 {name=l24 lab=vcm}
C {devices/vsource.sym} -400 -250 0 0 {name=Vinn value=-3m savecurrent=false}
C {devices/lab_pin.sym} -400 -280 0 0 {name=l25 lab=inn}
C {devices/lab_pin.sym} -400 -220 0 0 {name=l26 lab=vcm}
C {devices/vsource.sym} -300 -250 0 0 {name=Vx2p value=20m savecurrent=false}
C {devices/lab_pin.sym} -300 -280 0 0 {name=l27 lab=x2p}
C {devices/lab_pin.sym} -300 -220 0 0 {name=l28 lab=vcm}
C {devices/vsource.sym} -200 -250 0 0 {name=Vx2n value=-10m savecurrent=false}
C {devices/lab_pin.sym} -200 -280 0 0 {name=l29 lab=x2n}
C {devices/lab_pin.sym} -200 -220 0 0 {name=l30 lab=vcm}
C {devices/vsource.sym} -500 -100 0 0 {name=Vx3p value=30m savecurrent=false}
C {devices/lab_pin.sym} -500 -130 0 0 {name=l31 lab=x3p}
C {devices/lab_pin.sym} -500 -70 0 0 {name=l32 lab=vcm}
C {devices/vsource.sym} -400 -100 0 0 {name=Vx3n value=-20m savecurrent=false}
C {devices/lab_pin.sym} -400 -130 0 0 {name=l33 lab=x3n}
C {devices/lab_pin.sym} -400 -70 0 0 {name=l34 lab=vcm}
C {devices/isource.sym} -300 -100 0 0 {name=Iiip value=0.2u}
C {devices/lab_pin.sym} -300 -130 0 0 {name=l35 lab=iip}
C {devices/lab_pin.sym} -300 -70 0 0 {name=l36 lab=0}
C {devices/isource.sym} -200 -100 0 0 {name=Iiin value=0.1u}
C {devices/lab_pin.sym} -200 -130 0 0 {name=l37 lab=iin}
C {devices/lab_pin.sym} -200 -70 0 0 {name=l38 lab=0}
C {devices/capa.sym} 300 -100 0 0 {name=Cx1p value=1p m=1}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l39 lab=x1p}
C {devices/lab_pin.sym} 300 -70 0 0 {name=l40 lab=0}
C {devices/capa.sym} 400 -100 0 0 {name=Cx1n value=1p m=1}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l41 lab=x1n}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l42 lab=0}
C {devices/code.sym} -500 200 0 0 {name=CONTROL only_toplevel=true value="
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
"}
