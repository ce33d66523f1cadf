v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XCTRL"
spice_primitive=true
}
V {}
S {}
E {}
B 4 -80 -80 80 80 {fill=false}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 -20 -80 -20 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VIN dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=FB dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VREF dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=S1 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=S2 dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=PC dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=NB dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=IBIAS dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=CLB dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=SREF dir=in}
T {VIN} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 64 0 0 0.2 0.2 {hcenter=true}
T {FB} -75 -66 0 0 0.2 0.2 {}
T {VREF} -75 -46 0 0 0.2 0.2 {}
T {S1} 75 -26 0 1 0.2 0.2 {}
T {S2} 75 14 0 1 0.2 0.2 {}
T {PC} -75 -6 0 0 0.2 0.2 {}
T {NB} -75 14 0 0 0.2 0.2 {}
T {IBIAS} -75 34 0 0 0.2 0.2 {}
T {CLB} -75 54 0 0 0.2 0.2 {}
T {SREF} -75 -26 0 0 0.2 0.2 {}
T {@symname} 10 -40 0 0 0.25 0.25 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
