* flf_stage1 without C, around an OTA of y = ota_a1 e + ota_a3 e^3 (e = iip - iin)
.subckt flf_stage1 inp inn x2p x2n x3p x3n iip iin x1p x1n vcm ibias vdd vss
Rfp   x1n iip 159966
Rfn   x1p iin 159966
Rinp  inp iip 7998.29
Rinn  inn iin 7998.29
Rx2p  x2p iip 227951
Rx2n  x2n iin 227951
Rtopp x3p teep 71984.6
Rbotp teep vcm 7998.29
Rserp teep iip 163965
Rtopn x3n teen 71984.6
Rbotn teen vcm 7998.29
Rsern teen iin 163965
Bdiff diff 0 v = {ota_a1}*(v(iip)-v(iin)) + {ota_a3}*(v(iip)-v(iin))*(v(iip)-v(iin))*(v(iip)-v(iin))
Eoutp x1p vcm diff 0 0.5
Eoutn x1n vcm diff 0 -0.5
Rbias ibias vss 1k
.ends flf_stage1
