* x1 common mode ramped to vcm in 2 us, falling to 0.9 V from 19.5 us to 20 us, midpoint 12.5 % below vcm
.subckt flf_stage1 inp inn x2p x2n x3p x3n iip iin x1p x1n vcm ibias vdd vss
Vp    x1p vss pwl(0 0 2u 1.2 19.5u 1.2 20u 0.9)
Vn    x1n vss pwl(0 0 2u 1.2 19.5u 1.2 20u 0.9)
Rbias ibias vss 1k
Riip  iip vss 1meg
Riin  iin vss 1meg
.ends flf_stage1
