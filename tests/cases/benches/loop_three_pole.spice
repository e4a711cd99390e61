* differential gain of 12.3 with three poles at 10 MHz, the last one 15.9155 kohm into the bench's 1 pF
.subckt ota_miller inp inn outp outn vcm cms cmi ibias vdd vss
Ep1   ap1 vcm inp inn 6.15
Rp1   ap1 bp1 1k
Cp1   bp1 vcm 15.9155p
Ep2   ap2 vcm bp1 vcm 1
Rp2   ap2 bp2 1k
Cp2   bp2 vcm 15.9155p
Ep3   ap3 vcm bp2 vcm 1
Rp3   ap3 outp 15.9155k
En1   an1 vcm inn inp 6.15
Rn1   an1 bn1 1k
Cn1   bn1 vcm 15.9155p
En2   an2 vcm bn1 vcm 1
Rn2   an2 bn2 1k
Cn2   bn2 vcm 15.9155p
En3   an3 vcm bn2 vcm 1
Rn3   an3 outn 15.9155k
Rbias ibias vss 1k
Rcm   cms vss 1meg
.ends ota_miller
