v {xschem version=3.4.7 file_version=1.2
* mos_nfet: symbol written by python -m glelayout.views from the cell of glelayout.primitives.cells
}
G {}
K {type=primitive
format="@name @pinlist mos_nfet"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 60 -30 60 30 {}
L 4 60 30 -60 30 {}
L 4 -60 30 -60 -30 {}
L 4 -60 0 -80 0 {}
T {g} -55 0 0 0 0.2 0.2 {vcenter=true}
L 4 60 0 80 0 {}
T {d} 55 0 0 1 0.2 0.2 {vcenter=true}
L 4 -20 30 -20 50 {}
T {s} -20 22 0 0 0.2 0.2 {hcenter=true vcenter=true}
L 4 20 30 20 50 {}
T {b} 20 22 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@symname} 0 -5 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@name} 0 10 0 0 0.2 0.2 {hcenter=true vcenter=true}
B 5 77.5 -2.5 82.5 2.5 {name=d dir=out}
B 5 -82.5 -2.5 -77.5 2.5 {name=g dir=in}
B 5 -22.5 47.5 -17.5 52.5 {name=s dir=inout}
B 5 17.5 47.5 22.5 52.5 {name=b dir=inout}
