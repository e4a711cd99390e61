* flf_stage1: the stand-in with its p-side feedback chain cut after the
* first unit
.subckt flf_stage1 inp inn x2p x2n x3p x3n iip iin x1p x1n vcm ibias vdd vss
X0 x1p fp_1 vss sky130_fd_pr__res_high_po_0p69 l=7.375
X1 fp_1 fp_9 vss sky130_fd_pr__res_high_po_0p69 l=7.375
X2 fp_2 iip vss sky130_fd_pr__res_high_po_0p69 l=7.375
X3 x1n fn_1 vss sky130_fd_pr__res_high_po_0p69 l=7.375
X4 fn_1 fn_2 vss sky130_fd_pr__res_high_po_0p69 l=7.375
X5 fn_2 iin vss sky130_fd_pr__res_high_po_0p69 l=7.375
X6 inp iip vss sky130_fd_pr__res_high_po_0p69 l=7.375
X7 x1p cms vss sky130_fd_pr__res_high_po_0p69 l=51.9
X8 iip x1p sky130_fd_pr__cap_mim_m3_1 l=8.855 w=8.855
X9 iip x1p sky130_fd_pr__cap_mim_m3_1 l=8.855 w=8.855
X10 iin x1n sky130_fd_pr__cap_mim_m3_1 l=8.855 w=8.855
X11 iin x1n sky130_fd_pr__cap_mim_m3_1 l=8.855 w=8.855
X12 zn x1n sky130_fd_pr__cap_mim_m3_1 l=9.53 w=9.53
C0 iip x1p 1e-14
C1 x1p iip 5e-15
C2 iin x1n 2e-14
C3 iip vss 3e-14
.ends flf_stage1
