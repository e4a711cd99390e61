* a wiring capacitance that is not a number
.subckt mim_array ta ba tb bb sub
X0 ta ba sky130_fd_pr__cap_mim_m3_1 l=5 w=5
Cw0 ta ba 1.2f3
.ends mim_array
