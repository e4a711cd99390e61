* x1 common mode ramped from 0 to vcm in 2 us, inside 1 % of 1.2 V from 1.98 us, ringing ring_v about it at ring_hz from ring_td
.subckt flf_stage1 inp inn x2p x2n x3p x3n iip iin x1p x1n vcm ibias vdd vss
Vrp   x1p rampp sin(0 {ring_v} {ring_hz} {ring_td})
Vrn   x1n rampn sin(0 {ring_v} {ring_hz} {ring_td})
Vp    rampp vss pwl(0 0 2u 1.2)
Vn    rampn vss pwl(0 0 2u 1.2)
Rbias ibias vss 1k
Riip  iip vss 1meg
Riin  iin vss 1meg
.ends flf_stage1
