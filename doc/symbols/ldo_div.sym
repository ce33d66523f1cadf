v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XDIV"
spice_primitive=true
}
V {}
S {}
E {}
B 4 -60 -40 60 40 {fill=false}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 0 40 0 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VSENSE dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=FB dir=out}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {VSENSE} -55 -6 0 0 0.2 0.2 {}
T {FB} 55 -6 0 1 0.2 0.2 {}
T {VSS} 0 24 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -32 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 -55 0 0 0.2 0.2 {}
