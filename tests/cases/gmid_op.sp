* gmid_op: direct operating points of nfet_01v8 and pfet_01v8 at tt, 27 C
* ==============================================================================
*  gmid_op.sp    Reference points for the gm/ID lookup test
* ==============================================================================
* {library} is replaced by the kit's combined model library before the run.

.lib {library} tt
.temp 27

* off the grid in VGS, VDS and VSB, L 0.5 um
Vgn gn 0 0.733
Vdn dn 0 0.55
Vbn bn 0 -0.22
Xnoff dn gn 0 bn sky130_fd_pr__nfet_01v8 w=2 l=0.5

Vgp gp 0 -1.237
Vdp dp 0 -0.55
Vbp bp 0 0.22
Xpoff dp gp 0 bp sky130_fd_pr__pfet_01v8 w=2 l=0.5

* on the grid, VGS 0.9, VDS 0.9, VSB 0.3 V, one device per L
Vgng gng 0 0.9
Vdng dng 0 0.9
Vbng bng 0 -0.3
Xn0 dng gng 0 bng sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xn1 dng gng 0 bng sky130_fd_pr__nfet_01v8 w=2 l=0.25
Xn2 dng gng 0 bng sky130_fd_pr__nfet_01v8 w=2 l=0.35
Xn3 dng gng 0 bng sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xn4 dng gng 0 bng sky130_fd_pr__nfet_01v8 w=2 l=0.75
Xn5 dng gng 0 bng sky130_fd_pr__nfet_01v8 w=2 l=1
Xn6 dng gng 0 bng sky130_fd_pr__nfet_01v8 w=2 l=1.5
Xn7 dng gng 0 bng sky130_fd_pr__nfet_01v8 w=2 l=2
Xn8 dng gng 0 bng sky130_fd_pr__nfet_01v8 w=2 l=4

Vgpg gpg 0 -0.9
Vdpg dpg 0 -0.9
Vbpg bpg 0 0.3
Xp0 dpg gpg 0 bpg sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xp1 dpg gpg 0 bpg sky130_fd_pr__pfet_01v8 w=2 l=0.25
Xp2 dpg gpg 0 bpg sky130_fd_pr__pfet_01v8 w=2 l=0.35
Xp3 dpg gpg 0 bpg sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xp4 dpg gpg 0 bpg sky130_fd_pr__pfet_01v8 w=2 l=0.75
Xp5 dpg gpg 0 bpg sky130_fd_pr__pfet_01v8 w=2 l=1
Xp6 dpg gpg 0 bpg sky130_fd_pr__pfet_01v8 w=2 l=1.5
Xp7 dpg gpg 0 bpg sky130_fd_pr__pfet_01v8 w=2 l=2
Xp8 dpg gpg 0 bpg sky130_fd_pr__pfet_01v8 w=2 l=4

* terminal capacitances at 1 MHz, L 1 um, |VGS| 0.9 (nfet) and 1.0 (pfet), VDS 0.9, VSB 0.3 V
Vgna gna 0 dc 0.9 ac 0
Vdna dna 0 dc 0.9 ac 0
Vsna sna 0 dc 0 ac 0
Vbna bna 0 dc -0.3
Xnac dna gna sna bna sky130_fd_pr__nfet_01v8 w=2 l=1

Vgpa gpa 0 dc -1.0 ac 0
Vdpa dpa 0 dc -0.9 ac 0
Vspa spa 0 dc 0 ac 0
Vbpa bpa 0 dc 0.3
Xpac dpa gpa spa bpa sky130_fd_pr__pfet_01v8 w=2 l=1

.control
set num_threads=1
op
print @m.xnoff.msky130_fd_pr__nfet_01v8[id] @m.xnoff.msky130_fd_pr__nfet_01v8[gm] @m.xnoff.msky130_fd_pr__nfet_01v8[gds] @m.xnoff.msky130_fd_pr__nfet_01v8[vth]
print @m.xn0.msky130_fd_pr__nfet_01v8[id] @m.xn0.msky130_fd_pr__nfet_01v8[gm] @m.xn0.msky130_fd_pr__nfet_01v8[gds] @m.xn0.msky130_fd_pr__nfet_01v8[vth]
print @m.xn1.msky130_fd_pr__nfet_01v8[id] @m.xn1.msky130_fd_pr__nfet_01v8[gm] @m.xn1.msky130_fd_pr__nfet_01v8[gds] @m.xn1.msky130_fd_pr__nfet_01v8[vth]
print @m.xn2.msky130_fd_pr__nfet_01v8[id] @m.xn2.msky130_fd_pr__nfet_01v8[gm] @m.xn2.msky130_fd_pr__nfet_01v8[gds] @m.xn2.msky130_fd_pr__nfet_01v8[vth]
print @m.xn3.msky130_fd_pr__nfet_01v8[id] @m.xn3.msky130_fd_pr__nfet_01v8[gm] @m.xn3.msky130_fd_pr__nfet_01v8[gds] @m.xn3.msky130_fd_pr__nfet_01v8[vth]
print @m.xn4.msky130_fd_pr__nfet_01v8[id] @m.xn4.msky130_fd_pr__nfet_01v8[gm] @m.xn4.msky130_fd_pr__nfet_01v8[gds] @m.xn4.msky130_fd_pr__nfet_01v8[vth]
print @m.xn5.msky130_fd_pr__nfet_01v8[id] @m.xn5.msky130_fd_pr__nfet_01v8[gm] @m.xn5.msky130_fd_pr__nfet_01v8[gds] @m.xn5.msky130_fd_pr__nfet_01v8[vth]
print @m.xn6.msky130_fd_pr__nfet_01v8[id] @m.xn6.msky130_fd_pr__nfet_01v8[gm] @m.xn6.msky130_fd_pr__nfet_01v8[gds] @m.xn6.msky130_fd_pr__nfet_01v8[vth]
print @m.xn7.msky130_fd_pr__nfet_01v8[id] @m.xn7.msky130_fd_pr__nfet_01v8[gm] @m.xn7.msky130_fd_pr__nfet_01v8[gds] @m.xn7.msky130_fd_pr__nfet_01v8[vth]
print @m.xn8.msky130_fd_pr__nfet_01v8[id] @m.xn8.msky130_fd_pr__nfet_01v8[gm] @m.xn8.msky130_fd_pr__nfet_01v8[gds] @m.xn8.msky130_fd_pr__nfet_01v8[vth]
print @m.xpoff.msky130_fd_pr__pfet_01v8[id] @m.xpoff.msky130_fd_pr__pfet_01v8[gm] @m.xpoff.msky130_fd_pr__pfet_01v8[gds] @m.xpoff.msky130_fd_pr__pfet_01v8[vth]
print @m.xp0.msky130_fd_pr__pfet_01v8[id] @m.xp0.msky130_fd_pr__pfet_01v8[gm] @m.xp0.msky130_fd_pr__pfet_01v8[gds] @m.xp0.msky130_fd_pr__pfet_01v8[vth]
print @m.xp1.msky130_fd_pr__pfet_01v8[id] @m.xp1.msky130_fd_pr__pfet_01v8[gm] @m.xp1.msky130_fd_pr__pfet_01v8[gds] @m.xp1.msky130_fd_pr__pfet_01v8[vth]
print @m.xp2.msky130_fd_pr__pfet_01v8[id] @m.xp2.msky130_fd_pr__pfet_01v8[gm] @m.xp2.msky130_fd_pr__pfet_01v8[gds] @m.xp2.msky130_fd_pr__pfet_01v8[vth]
print @m.xp3.msky130_fd_pr__pfet_01v8[id] @m.xp3.msky130_fd_pr__pfet_01v8[gm] @m.xp3.msky130_fd_pr__pfet_01v8[gds] @m.xp3.msky130_fd_pr__pfet_01v8[vth]
print @m.xp4.msky130_fd_pr__pfet_01v8[id] @m.xp4.msky130_fd_pr__pfet_01v8[gm] @m.xp4.msky130_fd_pr__pfet_01v8[gds] @m.xp4.msky130_fd_pr__pfet_01v8[vth]
print @m.xp5.msky130_fd_pr__pfet_01v8[id] @m.xp5.msky130_fd_pr__pfet_01v8[gm] @m.xp5.msky130_fd_pr__pfet_01v8[gds] @m.xp5.msky130_fd_pr__pfet_01v8[vth]
print @m.xp6.msky130_fd_pr__pfet_01v8[id] @m.xp6.msky130_fd_pr__pfet_01v8[gm] @m.xp6.msky130_fd_pr__pfet_01v8[gds] @m.xp6.msky130_fd_pr__pfet_01v8[vth]
print @m.xp7.msky130_fd_pr__pfet_01v8[id] @m.xp7.msky130_fd_pr__pfet_01v8[gm] @m.xp7.msky130_fd_pr__pfet_01v8[gds] @m.xp7.msky130_fd_pr__pfet_01v8[vth]
print @m.xp8.msky130_fd_pr__pfet_01v8[id] @m.xp8.msky130_fd_pr__pfet_01v8[gm] @m.xp8.msky130_fd_pr__pfet_01v8[gds] @m.xp8.msky130_fd_pr__pfet_01v8[vth]

* gate drive: cgg
alter Vgna ac = 1
alter Vgpa ac = 1
ac lin 1 1e6 1e6
let ac_cgg_n = -imag(i(Vgna))/(2*pi*1e6)
let ac_cgg_p = -imag(i(Vgpa))/(2*pi*1e6)
print ac_cgg_n ac_cgg_p

* drain drive: cgd and cdd
alter Vgna ac = 0
alter Vgpa ac = 0
alter Vdna ac = 1
alter Vdpa ac = 1
ac lin 1 1e6 1e6
let ac_cgd_n = imag(i(Vgna))/(2*pi*1e6)
let ac_cgd_p = imag(i(Vgpa))/(2*pi*1e6)
let ac_cdd_n = -imag(i(Vdna))/(2*pi*1e6)
let ac_cdd_p = -imag(i(Vdpa))/(2*pi*1e6)
print ac_cgd_n ac_cgd_p ac_cdd_n ac_cdd_p

* source drive: cgs
alter Vdna ac = 0
alter Vdpa ac = 0
alter Vsna ac = 1
alter Vspa ac = 1
ac lin 1 1e6 1e6
let ac_cgs_n = imag(i(Vgna))/(2*pi*1e6)
let ac_cgs_p = imag(i(Vgpa))/(2*pi*1e6)
print ac_cgs_n ac_cgs_p
.endc
.end
