v {xschem version=3.4.7 file_version=1.2
* flf_stage1: symbol written by python -m glelayout.views from the cell of glelayout.blocks.stage
}
G {}
K {type=primitive
format="@name @pinlist flf_stage1"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 60 -120 60 120 {}
L 4 60 120 -60 120 {}
L 4 -60 120 -60 -120 {}
L 4 -60 -90 -80 -90 {}
T {inp} -55 -90 0 0 0.2 0.2 {vcenter=true}
L 4 -60 -70 -80 -70 {}
T {inn} -55 -70 0 0 0.2 0.2 {vcenter=true}
L 4 -60 -50 -80 -50 {}
T {x2p} -55 -50 0 0 0.2 0.2 {vcenter=true}
L 4 -60 -30 -80 -30 {}
T {x2n} -55 -30 0 0 0.2 0.2 {vcenter=true}
L 4 -60 -10 -80 -10 {}
T {x3p} -55 -10 0 0 0.2 0.2 {vcenter=true}
L 4 -60 10 -80 10 {}
T {x3n} -55 10 0 0 0.2 0.2 {vcenter=true}
L 4 -60 30 -80 30 {}
T {iip} -55 30 0 0 0.2 0.2 {vcenter=true}
L 4 -60 50 -80 50 {}
T {iin} -55 50 0 0 0.2 0.2 {vcenter=true}
L 4 -60 70 -80 70 {}
T {vcm} -55 70 0 0 0.2 0.2 {vcenter=true}
L 4 -60 90 -80 90 {}
T {ibias} -55 90 0 0 0.2 0.2 {vcenter=true}
L 4 60 -10 80 -10 {}
T {x1p} 55 -10 0 1 0.2 0.2 {vcenter=true}
L 4 60 10 80 10 {}
T {x1n} 55 10 0 1 0.2 0.2 {vcenter=true}
L 4 0 -120 0 -140 {}
T {vdd} 0 -112 0 0 0.2 0.2 {hcenter=true vcenter=true}
L 4 0 120 0 140 {}
T {vss} 0 112 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@symname} 0 -5 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@name} 0 10 0 0 0.2 0.2 {hcenter=true vcenter=true}
B 5 -82.5 -92.5 -77.5 -87.5 {name=inp dir=in}
B 5 -82.5 -72.5 -77.5 -67.5 {name=inn dir=in}
B 5 -82.5 -52.5 -77.5 -47.5 {name=x2p dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=x2n dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=x3p dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=x3n dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=iip dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=iin dir=in}
B 5 77.5 -12.5 82.5 -7.5 {name=x1p dir=out}
B 5 77.5 7.5 82.5 12.5 {name=x1n dir=out}
B 5 -82.5 67.5 -77.5 72.5 {name=vcm dir=in}
B 5 -82.5 87.5 -77.5 92.5 {name=ibias dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
