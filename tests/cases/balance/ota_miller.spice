* ota_miller in the form of an rc extraction, a hand-written case: every net of
* the budget in pieces, each figure below its allowance and each pair even
* (fF)      ground  partner  output
*   o1p      80.0     15.0
*   o1n      80.0     15.0
*   outp    170.0      5.0
*   outn    170.0      5.0
*   zp       12.0      1.0     30.0
*   zn       12.0      1.0     30.0
.subckt ota_miller inp inn outp outn vcm cms cmi ibias vdd vss
XM0 o1n inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM1 o1p inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM2 outp o1n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM3 outn o1p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XR0 n1 o1n vss sky130_fd_pr__res_high_po_0p69 l=51.9
XR1 zp n1 vss sky130_fd_pr__res_high_po_0p69 l=51.9
XR2 n2 o1p vss sky130_fd_pr__res_high_po_0p69 l=51.9
XR3 zn n2 vss sky130_fd_pr__res_high_po_0p69 l=51.9
XC0 zp outp sky130_fd_pr__cap_mim_m3_1 l=9.53 w=9.53
XC1 zn outn sky130_fd_pr__cap_mim_m3_1 l=9.53 w=9.53
Rw0 o1p o1p__1 12.5
Rw1 o1p__1 o1p__2 8.0
Rw2 o1n o1n__1 12.5
Rw3 o1n__1 o1n__2 8.0
Rw4 outp outp__1 3.2
Rw5 outn outn__1 3.2
Rw6 zp zp__1 1.1
Rw7 zn zn__1 1.1
Cw0 o1p vss 30e-15
Cw1 o1p__1 vdd 25e-15
Cw2 o1p__2 tail 20e-15
Cw3 o1p__2 outn 5e-15
Cw4 o1p o1p__1 3e-15
Cw5 o1n vss 30e-15
Cw6 o1n__1 vdd 25e-15
Cw7 tail o1n__2 20e-15
Cw8 o1n__1 outp 5e-15
Cw9 o1n__2 o1n 3e-15
Cw10 o1p__1 o1n 10e-15
Cw11 o1p o1n__1 5e-15
Cw12 outp vss 80e-15
Cw13 outp__1 vdd 55e-15
Cw14 outn vss 80e-15
Cw15 vdd outn__1 55e-15
Cw16 outp__1 outn__1 5e-15
Cw17 zp vss 8e-15
Cw18 zp__1 vdd 4e-15
Cw19 zn vss 8e-15
Cw20 zn__1 vdd 4e-15
Cw21 zp zn__1 1e-15
Cw22 zp outp__1 20e-15
Cw23 zp__1 outp 10e-15
Cw24 outn zn 20e-15
Cw25 zn__1 outn__1 10e-15
.ends ota_miller
