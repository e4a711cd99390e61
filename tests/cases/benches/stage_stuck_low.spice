* x1 held near ground, as in a false low state
.subckt flf_stage1 inp inn x2p x2n x3p x3n iip iin x1p x1n vcm ibias vdd vss
Vp    x1p vss 0.03
Vn    x1n vss 0.03
Rbias ibias vss 1k
Riip  iip vss 1meg
Riin  iin vss 1meg
.ends flf_stage1
