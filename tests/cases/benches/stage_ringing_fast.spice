* x1 common mode ringing 50 mV about vcm at 100 MHz from 10 us to the end of the run
.subckt flf_stage1 inp inn x2p x2n x3p x3n iip iin x1p x1n vcm ibias vdd vss
Vp    x1p vss sin(1.2 0.05 100meg 10u)
Vn    x1n vss sin(1.2 0.05 100meg 10u)
Rbias ibias vss 1k
Riip  iip vss 1meg
Riin  iin vss 1meg
.ends flf_stage1
