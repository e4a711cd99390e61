* output common mode 30 mV above vcm until 19.5 us, 10 mV below at 20 us
.subckt ota_miller inp inn outp outn vcm cms cmi ibias vdd vss
Vp    outp vss pwl(0 1.23 19.5u 1.23 20u 1.19)
Vn    outn vss pwl(0 1.23 19.5u 1.23 20u 1.19)
Vtail tail vss pwl(0 0.4 19.5u 0.4 20u 0.2)
Rbias ibias vss 1k
Rcm   cms vss 1meg
.ends ota_miller
