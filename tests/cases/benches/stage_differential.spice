* x1 common mode at vcm from 1 us while x1p and x1n step 0.3 V apart at 10 us
.subckt flf_stage1 inp inn x2p x2n x3p x3n iip iin x1p x1n vcm ibias vdd vss
Vp    x1p vss pwl(0 0 1u 1.2 10u 1.2 10.1u 1.5)
Vn    x1n vss pwl(0 0 1u 1.2 10u 1.2 10.1u 0.9)
Rbias ibias vss 1k
Riip  iip vss 1meg
Riin  iin vss 1meg
.ends flf_stage1
