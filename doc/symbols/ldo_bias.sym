v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XBIAS"
spice_primitive=true
}
V {}
S {}
E {}
B 4 -80 -120 80 120 {fill=false}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
L 4 80 80 100 80 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VIN dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=IBIAS dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=SENSE dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=PB dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=NB dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=NBC dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=PBC dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=PC dir=out}
B 5 97.5 17.5 102.5 22.5 {name=PDB dir=out}
B 5 97.5 37.5 102.5 42.5 {name=PDB2 dir=out}
B 5 97.5 57.5 102.5 62.5 {name=CLB dir=out}
B 5 97.5 77.5 102.5 82.5 {name=SREF dir=out}
T {VIN} 0 -116 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 104 0 0 0.2 0.2 {hcenter=true}
T {IBIAS} -75 -86 0 0 0.2 0.2 {}
T {SENSE} -75 -66 0 0 0.2 0.2 {}
T {PB} 75 -86 0 1 0.2 0.2 {}
T {NB} 75 -66 0 1 0.2 0.2 {}
T {NBC} 75 -46 0 1 0.2 0.2 {}
T {PBC} 75 -26 0 1 0.2 0.2 {}
T {PC} 75 -6 0 1 0.2 0.2 {}
T {PDB} 75 14 0 1 0.2 0.2 {}
T {PDB2} 75 34 0 1 0.2 0.2 {}
T {CLB} 75 54 0 1 0.2 0.2 {}
T {SREF} 75 74 0 1 0.2 0.2 {}
T {@symname} 0 -6 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 -135 0 0 0.2 0.2 {}
