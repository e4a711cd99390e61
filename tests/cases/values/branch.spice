* a chain that forks at n1
.subckt resistor_array a1 b1 sub
X0 a1 n1 sub sky130_fd_pr__res_high_po_0p69 l=10
X1 n1 b1 sub sky130_fd_pr__res_high_po_0p69 l=10
X2 n1 n2 sub sky130_fd_pr__res_high_po_0p69 l=10
.ends resistor_array
