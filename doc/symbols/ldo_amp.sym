v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XAMP"
spice_primitive=true
}
V {}
S {}
E {}
B 4 -80 -120 80 140 {fill=false}
L 4 0 -140 0 -120 {}
L 4 0 140 0 160 {}
L 4 80 -40 100 -40 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 0 -80 0 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VIN dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=VG dir=out}
B 5 -102.5 -102.5 -97.5 -97.5 {name=FB dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VREF dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=VOUT dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=S1 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=S2 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=PB dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=NB dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=NBC dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=PBC dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=PDB dir=in}
T {VIN} 0 -116 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 124 0 0 0.2 0.2 {hcenter=true}
T {VG} 75 -46 0 1 0.2 0.2 {}
T {FB} -75 -106 0 0 0.2 0.2 {}
T {VREF} -75 -86 0 0 0.2 0.2 {}
T {S1} -75 -46 0 0 0.2 0.2 {}
T {S2} -75 -26 0 0 0.2 0.2 {}
T {VOUT} -75 -6 0 0 0.2 0.2 {}
T {PB} -75 34 0 0 0.2 0.2 {}
T {NB} -75 54 0 0 0.2 0.2 {}
T {NBC} -75 74 0 0 0.2 0.2 {}
T {PBC} -75 94 0 0 0.2 0.2 {}
T {PDB} -75 114 0 0 0.2 0.2 {}
T {@symname} 10 -10 0 0 0.25 0.25 {}
T {@name} 85 -135 0 0 0.2 0.2 {}
