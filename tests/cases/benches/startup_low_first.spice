* output common mode 10 mV above vcm until 19.5 us, 30 mV below at 20 us
.subckt ota_miller inp inn outp outn vcm cms cmi ibias vdd vss
Vp    outp vss pwl(0 1.21 19.5u 1.21 20u 1.17)
Vn    outn vss pwl(0 1.21 19.5u 1.21 20u 1.17)
Vtail tail vss pwl(0 0.2 19.5u 0.2 20u 0.4)
Rbias ibias vss 1k
Rcm   cms vss 1meg
.ends ota_miller
