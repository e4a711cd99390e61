* 10 kohm from each output to vcm, and the drain of a level-1 nfet of gm 100 uS
* on x1p, its 20 uA fed back by an ideal source: MOS share gm R / (3 + gm R) = 0.25
.subckt flf_stage1 inp inn x2p x2n x3p x3n iip iin x1p x1n vcm ibias vdd vss
Rp    x1p vcm 10k
Rn    x1n vcm 10k
Mn    x1p gate vss vss nstandin w=10u l=1u
Vgate gate vss 0.9
Ifeed vdd x1p 20u
Rbias ibias vss 1k
Riip  iip vss 1meg
Riin  iin vss 1meg
.model nstandin nmos level=1 vto=0.5 kp=25u
.ends flf_stage1
