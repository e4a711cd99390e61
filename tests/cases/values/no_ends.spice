* the subcircuit is cut off
.subckt resistor_array a1 b1 sub
X0 a1 b1 sub sky130_fd_pr__res_high_po_0p69 l=10
