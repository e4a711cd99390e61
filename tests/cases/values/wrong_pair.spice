* one unit of A lands on the plate of B
.subckt mim_array ta ba tb bb sub
X0 ta ba sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X1 ta bb sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X2 tb bb sky130_fd_pr__cap_mim_m3_1 l=5 w=5
.ends mim_array
