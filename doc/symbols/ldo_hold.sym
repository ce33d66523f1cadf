v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XHOLD"
spice_primitive=true
}
V {}
S {}
E {}
B 4 -80 -60 80 60 {fill=false}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -20 100 -20 {}
L 4 -100 20 -80 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VIN dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VREF dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=VREFS dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=PDB2 dir=in}
T {VIN} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 44 0 0 0.2 0.2 {hcenter=true}
T {VREF} -75 -26 0 0 0.2 0.2 {}
T {VREFS} 75 -26 0 1 0.2 0.2 {}
T {PDB2} -75 14 0 0 0.2 0.2 {}
T {@symname} 0 -6 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 -75 0 0 0.2 0.2 {}
