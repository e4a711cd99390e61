* a unit extracted under a name that carries no width
.subckt resistor_array a1 b1 sub
X0 a1 b1 sub sky130_fd_pr__res_high_po l=10 w=0.69
.ends resistor_array
