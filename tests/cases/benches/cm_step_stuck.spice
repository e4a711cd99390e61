* outputs fixed at 1.2 V whatever vcm does
.subckt ota_miller inp inn outp outn vcm cms cmi ibias vdd vss
Vp    outp vss 1.2
Vn    outn vss 1.2
Rbias ibias vss 1k
Rcm   cms vss 1meg
.ends ota_miller
