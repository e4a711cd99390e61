* the one-pole stand-in with its sign turned: positive differential feedback
.subckt ota_miller inp inn outp outn vcm cms cmi ibias vdd vss
Ep    np vcm inp inn -500
En    nn vcm inn inp -500
Rp    np outp 1.6meg
Rn    nn outn 1.6meg
Rbias ibias vss 1k
Rcm   cms vss 1meg
.ends ota_miller
