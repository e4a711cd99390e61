* outputs and tail held near ground, as in the false low state
.subckt ota_miller inp inn outp outn vcm cms cmi ibias vdd vss
Vp    outp vss 0.03
Vn    outn vss 0.03
Vtail tail vss 0
Rbias ibias vss 1k
Rcm   cms vss 1meg
.ends ota_miller
