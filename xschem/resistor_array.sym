v {xschem version=3.4.7 file_version=1.2
* resistor_array: symbol written by python -m glelayout.views from the cell of glelayout.primitives.cells
}
G {}
K {type=primitive
format="@name @pinlist resistor_array"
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
T {a1} -55 -10 0 0 0.2 0.2 {vcenter=true}
L 4 -60 10 -80 10 {}
T {a2} -55 10 0 0 0.2 0.2 {vcenter=true}
L 4 60 -10 80 -10 {}
T {b1} 55 -10 0 1 0.2 0.2 {vcenter=true}
L 4 60 10 80 10 {}
T {b2} 55 10 0 1 0.2 0.2 {vcenter=true}
L 4 0 40 0 60 {}
T {sub} 0 32 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@symname} 0 -5 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@name} 0 10 0 0 0.2 0.2 {hcenter=true vcenter=true}
B 5 -82.5 -12.5 -77.5 -7.5 {name=a1 dir=inout}
B 5 77.5 -12.5 82.5 -7.5 {name=b1 dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=a2 dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=b2 dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=sub dir=inout}
