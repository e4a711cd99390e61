* ota_miller as fixed sources, with no net named tail
.subckt ota_miller inp inn outp outn vcm cms cmi ibias vdd vss
Vp    outp vss 1.2035
Vn    outn vss 1.1995
Rload vdd vss 1.8k
Rbias ibias vss 1k
Rcm   cms vss 1meg
Rsrc  src vss 1k
.ends ota_miller
