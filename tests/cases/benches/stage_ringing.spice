* x1 common mode ringing 50 mV about vcm at 1 MHz to the end of the run
.subckt flf_stage1 inp inn x2p x2n x3p x3n iip iin x1p x1n vcm ibias vdd vss
Vp    x1p vss sin(1.2 0.05 1meg)
Vn    x1n vss sin(1.2 0.05 1meg)
Rbias ibias vss 1k
Riip  iip vss 1meg
Riin  iin vss 1meg
.ends flf_stage1
