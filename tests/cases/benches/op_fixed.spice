* ota_miller as fixed sources: 1 mA load, outputs 4 mV apart, tail at 2 inp - inn
.subckt ota_miller inp inn outp outn vcm cms cmi ibias vdd vss
Vp    outp vss 1.2035
Vn    outn vss 1.1995
Rload vdd vss 1.8k
Rbias ibias vss 1k
Rcm   cms vss 1meg
Btail tail vss v=2*v(inp)-v(inn)
.ends ota_miller
