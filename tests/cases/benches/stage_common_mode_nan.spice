* flf_stage1 as in stage_linear.spice, with the outputs' common mode taken
* from vcm through 1 Tohm and a buffer. That resistor reaches the
* differential output only through rounding error, so its density flips
* about ngspice's floor of 1e-38 V2/Hz from point to point and the second
* sweep integrates it, and onoise_total, as nan.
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
Rcm   cmi vcm 1e12
Ecm   cmb 0 cmi 0 1
Eoutp x1p cmb diff 0 0.5
Eoutn x1n cmb diff 0 -0.5
Rbias ibias vss 1k
.ends flf_stage1
