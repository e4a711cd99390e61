* 15 mV excursion at 2 us, then 100 mV at 4 us, inside 12 mV from 4.088 us
.subckt flf_stage1 inp inn x2p x2n x3p x3n iip iin x1p x1n vcm ibias vdd vss
Vp    x1p vss pwl(0 0 1u 1.2 1.9u 1.2 2u 1.215 2.1u 1.2 3.9u 1.2 4u 1.3 4.1u 1.2)
Vn    x1n vss pwl(0 0 1u 1.2 1.9u 1.2 2u 1.215 2.1u 1.2 3.9u 1.2 4u 1.3 4.1u 1.2)
Rbias ibias vss 1k
Riip  iip vss 1meg
Riin  iin vss 1meg
.ends flf_stage1
