* group 1 runs into port a2
.subckt resistor_array a1 b1 a2 b2 sub
X0 a1 a2 sub sky130_fd_pr__res_high_po_0p69 l=10
X1 a2 b1 sub sky130_fd_pr__res_high_po_0p69 l=10
.ends resistor_array
