* x1 common mode 20 mV above vcm until 5.0 us, back at vcm by 5.02 us, inside 12 mV from 5.008 us
.subckt flf_stage1 inp inn x2p x2n x3p x3n iip iin x1p x1n vcm ibias vdd vss
Vp    x1p vss pwl(0 0 1u 1.2 4.9u 1.2 4.95u 1.22 5u 1.22 5.02u 1.2)
Vn    x1n vss pwl(0 0 1u 1.2 4.9u 1.2 4.95u 1.22 5u 1.22 5.02u 1.2)
Rbias ibias vss 1k
Riip  iip vss 1meg
Riin  iin vss 1meg
.ends flf_stage1
