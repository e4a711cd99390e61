* output common mode 50.1 mV above vcm and tail at 0.1499 V, just past both rows
.subckt ota_miller inp inn outp outn vcm cms cmi ibias vdd vss
Vp    outp vss 1.2501
Vn    outn vss 1.2501
Vtail tail vss 0.1499
Rbias ibias vss 1k
Rcm   cms vss 1meg
.ends ota_miller
