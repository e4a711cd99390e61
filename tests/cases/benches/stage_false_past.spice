* x1 common mode ramped to 1.33 V in 2 us, 10.8 % above vcm, a false state
.subckt flf_stage1 inp inn x2p x2n x3p x3n iip iin x1p x1n vcm ibias vdd vss
Vp    x1p vss pwl(0 0 2u 1.33)
Vn    x1n vss pwl(0 0 2u 1.33)
Rbias ibias vss 1k
Riip  iip vss 1meg
Riin  iin vss 1meg
.ends flf_stage1
