* ota_miller as ideal sources: differential gain stand_gain, stand_cd from the
* input common mode to the differential output, and on each output a supply
* gain with a low-pass part (stand_lp_p, stand_lp_n) and a high-pass part
* (stand_hp_p, stand_hp_n) about a 10 kHz pole, and the output common mode
* resting at vcm
.subckt ota_miller inp inn outp outn vcm cms cmi ibias vdd vss
Rpole vdd low 15.9155k
Cpole low vss 1n
Bp outp vss v = v(vcm,vss) + {stand_gain/2}*v(inp,inn) + {stand_cd/2}*((v(inp)+v(inn))/2-v(vcm))
+ + {stand_lp_p}*(v(low,vss)-{vdd}) + {stand_hp_p}*v(vdd,low)
Bn outn vss v = v(vcm,vss) - {stand_gain/2}*v(inp,inn) - {stand_cd/2}*((v(inp)+v(inn))/2-v(vcm))
+ + {stand_lp_n}*(v(low,vss)-{vdd}) + {stand_hp_n}*v(vdd,low)
Rbias ibias vss 1k
Rcm   cms vss 1meg
.ends ota_miller
