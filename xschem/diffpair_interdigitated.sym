v {xschem version=3.4.7 file_version=1.2
* diffpair_interdigitated: symbol written by python -m glelayout.views from the cell of glelayout.primitives.cells
}
G {}
K {type=primitive
format="@name @pinlist diffpair_interdigitated"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
L 4 -80 -10 -100 -10 {}
T {ga} -75 -10 0 0 0.2 0.2 {vcenter=true}
L 4 -80 10 -100 10 {}
T {gb} -75 10 0 0 0.2 0.2 {vcenter=true}
L 4 80 -10 100 -10 {}
T {da} 75 -10 0 1 0.2 0.2 {vcenter=true}
L 4 80 10 100 10 {}
T {db} 75 10 0 1 0.2 0.2 {vcenter=true}
L 4 -20 40 -20 60 {}
T {s} -20 32 0 0 0.2 0.2 {hcenter=true vcenter=true}
L 4 20 40 20 60 {}
T {b} 20 32 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@symname} 0 -5 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@name} 0 10 0 0 0.2 0.2 {hcenter=true vcenter=true}
B 5 97.5 -12.5 102.5 -7.5 {name=da dir=out}
B 5 97.5 7.5 102.5 12.5 {name=db dir=out}
B 5 -102.5 -12.5 -97.5 -7.5 {name=ga dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=gb dir=in}
B 5 -22.5 57.5 -17.5 62.5 {name=s dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=b dir=inout}
