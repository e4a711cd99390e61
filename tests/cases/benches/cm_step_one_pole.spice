* output common mode following vcm through one pole, time constant stand_tau_up
* while it rises and stand_tau_down while it falls, the outputs equal
.subckt ota_miller inp inn outp outn vcm cms cmi ibias vdd vss
Cpole cm vss 1p
Bpole vss cm i = v(vcm) > v(cm) ? v(vcm,cm)*{1p/stand_tau_up} : v(vcm,cm)*{1p/stand_tau_down}
Ep    outp vss cm vss 1
En    outn vss cm vss 1
Rbias ibias vss 1k
Rcm   cms vss 1meg
.ends ota_miller
