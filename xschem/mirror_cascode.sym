v {xschem version=3.4.7 file_version=1.2
* mirror_cascode: symbol written by python -m glelayout.views from the cell of glelayout.primitives.cells
}
G {}
K {type=primitive
format="@name @pinlist mirror_cascode"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -60 -10 -80 -10 {}
T {ref} -55 -10 0 0 0.2 0.2 {vcenter=true}
L 4 -60 10 -80 10 {}
T {casc} -55 10 0 0 0.2 0.2 {vcenter=true}
L 4 60 -10 80 -10 {}
T {out0} 55 -10 0 1 0.2 0.2 {vcenter=true}
L 4 60 10 80 10 {}
T {out1} 55 10 0 1 0.2 0.2 {vcenter=true}
L 4 -20 40 -20 60 {}
T {s} -20 32 0 0 0.2 0.2 {hcenter=true vcenter=true}
L 4 20 40 20 60 {}
T {b} 20 32 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@symname} 0 -5 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@name} 0 10 0 0 0.2 0.2 {hcenter=true vcenter=true}
B 5 -82.5 -12.5 -77.5 -7.5 {name=ref dir=in}
B 5 77.5 -12.5 82.5 -7.5 {name=out0 dir=out}
B 5 77.5 7.5 82.5 12.5 {name=out1 dir=out}
B 5 -82.5 7.5 -77.5 12.5 {name=casc dir=in}
B 5 -22.5 57.5 -17.5 62.5 {name=s dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=b dir=inout}
