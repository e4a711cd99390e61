* cmloop_two_pole with the CMFB sign turned, as when cmi and vcm are exchanged
.subckt ota_miller inp inn outp outn vcm cms cmi ibias vdd vss
Ecm   acm vcm cmi vcm 100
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
