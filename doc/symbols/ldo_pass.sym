v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XPASS"
spice_primitive=true
}
V {}
S {}
E {}
B 4 -60 -40 60 60 {fill=false}
L 4 0 -60 0 -40 {}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VIN dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=VG dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=VOUT dir=out}
B 5 77.5 17.5 82.5 22.5 {name=SENSE dir=out}
T {VIN} 0 -36 0 0 0.2 0.2 {hcenter=true}
T {VG} -55 -6 0 0 0.2 0.2 {}
T {VOUT} 55 -26 0 1 0.2 0.2 {}
T {SENSE} 55 14 0 1 0.2 0.2 {}
T {@symname} 0 30 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 -55 0 0 0.2 0.2 {}
