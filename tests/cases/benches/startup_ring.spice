* output common mode ringing ring_v about vcm and tail ringing tail_ring_v about 0.25 V, both at ring_hz from ring_td
.subckt ota_miller inp inn outp outn vcm cms cmi ibias vdd vss
Vp    outp vss sin(1.2 {ring_v} {ring_hz} {ring_td})
Vn    outn vss sin(1.2 {ring_v} {ring_hz} {ring_td})
Vtail tail vss sin(0.25 {tail_ring_v} {ring_hz} {ring_td})
Rbias ibias vss 1k
Rcm   cms vss 1meg
.ends ota_miller
