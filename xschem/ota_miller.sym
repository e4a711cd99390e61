v {xschem version=3.4.7 file_version=1.2
* ota_miller: symbol written by python -m glelayout.views from the cell of glelayout.blocks.ota
}
G {}
K {type=primitive
format="@name @pinlist ota_miller"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 -60 100 {}
L 4 -60 100 80 0 {}
L 4 80 0 -60 -100 {}
L 4 -80 -60 -60 -60 {}
T {inp} -55 -60 0 0 0.2 0.2 {vcenter=true}
L 4 -80 -40 -60 -40 {}
T {inn} -55 -40 0 0 0.2 0.2 {vcenter=true}
L 4 52 -20 100 -20 {}
T {outp} 47 -20 0 1 0.2 0.2 {vcenter=true}
L 4 52 20 100 20 {}
T {outn} 47 20 0 1 0.2 0.2 {vcenter=true}
L 4 -80 20 -60 20 {}
T {vcm} -55 20 0 0 0.2 0.2 {vcenter=true}
L 4 0 57.14 0 120 {}
T {cms} 5 110 0 0 0.2 0.2 {vcenter=true}
L 4 -80 60 -60 60 {}
T {cmi} -55 60 0 0 0.2 0.2 {vcenter=true}
L 4 -80 40 -60 40 {}
T {ibias} -55 40 0 0 0.2 0.2 {vcenter=true}
L 4 -40 -85.71 -40 -120 {}
T {vdd} -35 -110 0 0 0.2 0.2 {vcenter=true}
L 4 -40 85.71 -40 120 {}
T {vss} -35 110 0 0 0.2 0.2 {vcenter=true}
T {+} -30 -60 0 0 0.2 0.2 {vcenter=true}
T {-} -30 -40 0 0 0.2 0.2 {vcenter=true}
T {@symname} -25 0 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@name} 10 -80 0 0 0.2 0.2 {vcenter=true}
B 5 -82.5 -62.5 -77.5 -57.5 {name=inp dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inn dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=vcm dir=in}
B 5 -2.5 117.5 2.5 122.5 {name=cms dir=out}
B 5 -82.5 57.5 -77.5 62.5 {name=cmi dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=ibias dir=in}
B 5 -42.5 -122.5 -37.5 -117.5 {name=vdd dir=inout}
B 5 -42.5 117.5 -37.5 122.5 {name=vss dir=inout}
