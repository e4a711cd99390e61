* flf_stage1 of the record's drawn R and C around a noiseless ideal OTA of gain 1e6
.subckt flf_stage1 inp inn x2p x2n x3p x3n iip iin x1p x1n vcm ibias vdd vss
Rfp   x1n iip 159966
Cfp   x1n iip 8.109p
Rfn   x1p iin 159966
Cfn   x1p iin 8.109p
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
Ediff diff 0 iip iin 1e6
Eoutp x1p vcm diff 0 0.5
Eoutn x1n vcm diff 0 -0.5
Rbias ibias vss 1k
.ends flf_stage1
