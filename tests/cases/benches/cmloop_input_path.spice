* cmloop_two_pole with the input common mode fed to the output common mode at a gain of 64
.subckt ota_miller inp inn outp outn vcm cms cmi ibias vdd vss
Eiside iside 0 inp 0 0.5
Eicm  icm iside inn 0 0.5
Ecm   a0 vcm vcm cmi 100
Epath acm a0 icm vcm 64
Rcm   acm ocm 1.59155k
Ccm   ocm vcm 1n
Ebuf  ocmb 0 ocm 0 1
Ep    outp ocmb inp inn 500
En    outn ocmb inn inp 500
Eside side 0 outp 0 0.5
Esum  sense side outn 0 0.5
Rs    sense cms 100k
Cs    cmi vss 100f
Rbias ibias vss 1k
.ends ota_miller
