* one group of three in parallel and a dummy
.subckt resistor_array a1 b1 sub
X0 a1 b1 sub sky130_fd_pr__res_high_po_1p41 l=10
X1 b1 a1 sub sky130_fd_pr__res_high_po_1p41 l=10
X2 a1 b1 sub sky130_fd_pr__res_high_po_1p41 l=10
X3 sub sub sub sky130_fd_pr__res_high_po_1p41 l=10
.ends resistor_array
