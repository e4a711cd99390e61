* flf_stage1: a hand-written stand-in of the extracted stage's wiring, in
* the form that Magic writes with parasitics "c"
.subckt flf_stage1 inp inn x2p x2n x3p x3n iip iin x1p x1n vcm ibias vdd vss
X0 iip x1p sky130_fd_pr__cap_mim_m3_1 l=8.855 w=8.855
X1 iin x1n sky130_fd_pr__cap_mim_m3_1 l=8.855 w=8.855
C0 iip x1p 2.0e-13
C1 iin x1n 2.1e-13
C2 iip vss 9.0e-14
C3 iin vss 9.2e-14
C4 iip iin 1.7e-14
C5 x1p vss 2.7e-13
C6 x1n vss 2.7e-13
C7 x1p x1n 4.4e-14
.ends flf_stage1
