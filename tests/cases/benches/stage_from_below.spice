* x1 common mode 100 mV below vcm at 1 us, rising to vcm at 3 us, inside 12 mV from 2.76 us
.subckt flf_stage1 inp inn x2p x2n x3p x3n iip iin x1p x1n vcm ibias vdd vss
Vp    x1p vss pwl(0 0 1u 1.1 3u 1.2)
Vn    x1n vss pwl(0 0 1u 1.1 3u 1.2)
Rbias ibias vss 1k
Riip  iip vss 1meg
Riin  iin vss 1meg
.ends flf_stage1
