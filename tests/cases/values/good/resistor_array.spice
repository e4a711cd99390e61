* resistor_array as Magic writes it: two chains of eight, two dummies
.subckt resistor_array a1 b1 a2 b2 sub
X0 n1 a1 sub sky130_fd_pr__res_high_po_0p69 l=51.9
X1 n2 n1 sub sky130_fd_pr__res_high_po_0p69 l=51.9
X2 n3 n2 sub sky130_fd_pr__res_high_po_0p69 l=51.9
X3 n4 n3 sub sky130_fd_pr__res_high_po_0p69 l=51.9
X4 n5 n4 sub sky130_fd_pr__res_high_po_0p69 l=51.9
X5 n6 n5 sub sky130_fd_pr__res_high_po_0p69 l=51.9
X6 n7 n6 sub sky130_fd_pr__res_high_po_0p69 l=51.9
X7 n7 b1 sub sky130_fd_pr__res_high_po_0p69 l=51.9
X8 a2 m1 sub sky130_fd_pr__res_high_po_0p69 l=51.9
X9 m1 m2 sub sky130_fd_pr__res_high_po_0p69 l=51.9
X10 m2 m3 sub sky130_fd_pr__res_high_po_0p69 l=51.9
X11 m3 m4 sub sky130_fd_pr__res_high_po_0p69 l=51.9
X12 m4 m5 sub sky130_fd_pr__res_high_po_0p69 l=51.9
X13 m5 m6 sub sky130_fd_pr__res_high_po_0p69 l=51.9
X14 m6 m7 sub sky130_fd_pr__res_high_po_0p69 l=51.9
X15 m7 b2 sub sky130_fd_pr__res_high_po_0p69 l=51.9
X16 sub sub sub sky130_fd_pr__res_high_po_0p69 l=51.9
X17 sub sub sub sky130_fd_pr__res_high_po_0p69 l=51.9
Cw0 a1 sub 4.6826e-16
Cw1 n3 m2 1.9e-16
.ends resistor_array
