* the one-pole stand-in at a gain of 0.5, which never reaches 0 dB
.subckt ota_miller inp inn outp outn vcm cms cmi ibias vdd vss
Ep    np vcm inp inn 0.25
En    nn vcm inn inp 0.25
Rp    np outp 1.6meg
Rn    nn outn 1.6meg
Rbias ibias vss 1k
Rcm   cms vss 1meg
.ends ota_miller
