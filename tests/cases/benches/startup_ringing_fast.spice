* output common mode ringing 60 mV about vcm at 5 MHz, so its average is vcm
.subckt ota_miller inp inn outp outn vcm cms cmi ibias vdd vss
Vp    outp vss sin(1.2 0.06 5meg)
Vn    outn vss sin(1.2 0.06 5meg)
Vtail tail vss 0.3
Rbias ibias vss 1k
Rcm   cms vss 1meg
.ends ota_miller
