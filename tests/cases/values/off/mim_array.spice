* mim_array as Magic writes it: eight units a capacitor, twenty dummies
.subckt mim_array ta ba tb bb sub
XA0 ta ba sky130_fd_pr__cap_mim_m3_1 l=9.53 w=9.53
XB0 tb bb sky130_fd_pr__cap_mim_m3_1 l=9.53 w=9.53
XA1 ta ba sky130_fd_pr__cap_mim_m3_1 l=9.53 w=9.53
XB1 tb bb sky130_fd_pr__cap_mim_m3_1 l=9.53 w=9.53
XA2 ta ba sky130_fd_pr__cap_mim_m3_1 l=9.53 w=9.53
XB2 tb bb sky130_fd_pr__cap_mim_m3_1 l=9.53 w=9.53
XA3 ta ba sky130_fd_pr__cap_mim_m3_1 l=9.53 w=9.53
XB3 tb bb sky130_fd_pr__cap_mim_m3_1 l=9.53 w=9.53
XA4 ta ba sky130_fd_pr__cap_mim_m3_1 l=9.53 w=9.53
XB4 tb bb sky130_fd_pr__cap_mim_m3_1 l=9.53 w=9.53
XA5 ta ba sky130_fd_pr__cap_mim_m3_1 l=9.53 w=9.53
XB5 tb bb sky130_fd_pr__cap_mim_m3_1 l=9.53 w=9.53
XA6 ta ba sky130_fd_pr__cap_mim_m3_1 l=9.53 w=9.53
XB6 tb bb sky130_fd_pr__cap_mim_m3_1 l=9.53 w=9.53
XA7 ta ba sky130_fd_pr__cap_mim_m3_1 l=9.53 w=9.53
XB7 tb bb sky130_fd_pr__cap_mim_m3_1 l=9.53 w=9.53
XD0 sub sub sky130_fd_pr__cap_mim_m3_1 l=9.53 w=9.53
XD1 sub sub sky130_fd_pr__cap_mim_m3_1 l=9.53 w=9.53
XD2 sub sub sky130_fd_pr__cap_mim_m3_1 l=9.53 w=9.53
XD3 sub sub sky130_fd_pr__cap_mim_m3_1 l=9.53 w=9.53
XD4 sub sub sky130_fd_pr__cap_mim_m3_1 l=9.53 w=9.53
XD5 sub sub sky130_fd_pr__cap_mim_m3_1 l=9.53 w=9.53
XD6 sub sub sky130_fd_pr__cap_mim_m3_1 l=9.53 w=9.53
XD7 sub sub sky130_fd_pr__cap_mim_m3_1 l=9.53 w=9.53
XD8 sub sub sky130_fd_pr__cap_mim_m3_1 l=9.53 w=9.53
XD9 sub sub sky130_fd_pr__cap_mim_m3_1 l=9.53 w=9.53
XD10 sub sub sky130_fd_pr__cap_mim_m3_1 l=9.53 w=9.53
XD11 sub sub sky130_fd_pr__cap_mim_m3_1 l=9.53 w=9.53
XD12 sub sub sky130_fd_pr__cap_mim_m3_1 l=9.53 w=9.53
XD13 sub sub sky130_fd_pr__cap_mim_m3_1 l=9.53 w=9.53
XD14 sub sub sky130_fd_pr__cap_mim_m3_1 l=9.53 w=9.53
XD15 sub sub sky130_fd_pr__cap_mim_m3_1 l=9.53 w=9.53
XD16 sub sub sky130_fd_pr__cap_mim_m3_1 l=9.53 w=9.53
XD17 sub sub sky130_fd_pr__cap_mim_m3_1 l=9.53 w=9.53
XD18 sub sub sky130_fd_pr__cap_mim_m3_1 l=9.53 w=9.53
XD19 sub sub sky130_fd_pr__cap_mim_m3_1 l=9.53 w=9.53
Cw0 ba ta 3.66106e-14
Cw1 bb tb 3.48806e-14
Cw2 ta ba 1e-16
Cw3 ba bb 4.69252e-15
.ends mim_array
