* output common mode following vcm through two poles, 10 MHz and a damping
* of 0.5, the outputs equal
.subckt ota_miller inp inn outp outn vcm cms cmi ibias vdd vss
Ecm  drive vss vcm vss 1
Rcm  drive mid 62.8319
Lcm  mid cm 1u
Ccm  cm vss 253.303p
Ep   outp vss cm vss 1
En   outn vss cm vss 1
Rbias ibias vss 1k
Rcms  cms vss 1meg
.ends ota_miller
