v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
B 8 0 -720 1000 -160 {dash=4 fill=false}
B 8 1040 -720 1700 -160 {dash=4 fill=false}
B 8 0 -100 520 400 {dash=4 fill=false}
B 8 560 -100 1100 400 {dash=4 fill=false}
T {amplifier and control} 10 -712 0 0 0.4 0.4 {}
T {pass and divider} 1050 -712 0 0 0.4 0.4 {}
T {bias} 10 -92 0 0 0.4 0.4 {}
T {start-up hold} 570 -92 0 0 0.4 0.4 {}
T {Sizes are not drawn. The solver sets them,} 1140 -60 0 0 0.4 0.4 {}
T {and each cell's subcircuit in cells/ holds them.} 1140 -20 0 0 0.4 0.4 {}
T {Every block is one of our own cells.} 1140 40 0 0 0.4 0.4 {}
T {Labels of one name are one net.} 1140 100 0 0 0.4 0.4 {}
N 1180 -620 1360 -620 {}
N 1360 -620 1360 -560 {}
N 1440 -520 1560 -520 {}
N 1180 -340 1280 -340 {}
N 1180 -220 1360 -220 {}
N 1360 -280 1360 -220 {}
N 100 80 180 80 {}
N 660 120 740 120 {}
C {ldo_ctrl.sym} 300 -440 0 0 {name=XCTRL}
C {lab_pin.sym} 200 -500 0 0 {name=l1 lab=FB}
C {lab_pin.sym} 200 -480 0 0 {name=l2 lab=VREFS}
C {lab_pin.sym} 200 -440 0 0 {name=l3 lab=PC}
C {lab_pin.sym} 200 -420 0 0 {name=l4 lab=NB}
C {lab_pin.sym} 200 -400 0 0 {name=l5 lab=IBIAS}
C {lab_pin.sym} 200 -380 0 0 {name=l6 lab=CLB}
C {lab_pin.sym} 200 -460 0 0 {name=l42 lab=SREF}
C {lab_pin.sym} 300 -540 1 0 {name=l7 lab=VIN}
C {lab_pin.sym} 300 -340 3 0 {name=l8 lab=VSS}
C {lab_pin.sym} 400 -460 0 1 {name=l9 lab=S1}
C {lab_pin.sym} 400 -420 0 1 {name=l39 lab=S2}
C {lab_pin.sym} 600 -440 0 0 {name=l40 lab=S1}
C {lab_pin.sym} 600 -420 0 0 {name=l41 lab=S2}
C {ldo_amp.sym} 700 -400 0 0 {name=XAMP}
C {lab_pin.sym} 600 -500 0 0 {name=l10 lab=FB}
C {lab_pin.sym} 600 -480 0 0 {name=l11 lab=VREFS}
C {lab_pin.sym} 600 -400 0 0 {name=l12 lab=VOUT}
C {lab_pin.sym} 600 -360 0 0 {name=l13 lab=PB}
C {lab_pin.sym} 600 -340 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 600 -320 0 0 {name=l15 lab=NBC}
C {lab_pin.sym} 600 -300 0 0 {name=l16 lab=PBC}
C {lab_pin.sym} 600 -280 0 0 {name=l17 lab=PDB}
C {lab_pin.sym} 700 -540 1 0 {name=l18 lab=VIN}
C {lab_pin.sym} 700 -240 3 0 {name=l19 lab=VSS}
C {lab_pin.sym} 800 -440 0 1 {name=l20 lab=VG}
C {iopin.sym} 1180 -620 0 1 {name=p1 lab=VIN sim_pinnumber=1}
C {ldo_pass.sym} 1360 -500 0 0 {name=XPASS}
C {lab_pin.sym} 1280 -500 0 0 {name=l21 lab=VG}
C {opin.sym} 1560 -520 0 0 {name=p3 lab=VOUT sim_pinnumber=3}
C {lab_pin.sym} 1440 -480 0 1 {name=l22 lab=SENSE}
C {ipin.sym} 1180 -340 0 0 {name=p4 lab=VSENSE sim_pinnumber=4}
C {ldo_div.sym} 1360 -340 0 0 {name=XDIV}
C {lab_pin.sym} 1440 -340 0 1 {name=l23 lab=FB}
C {iopin.sym} 1180 -220 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} 100 80 0 0 {name=p6 lab=IBIAS sim_pinnumber=6}
C {ldo_bias.sym} 280 160 0 0 {name=XBIAS}
C {lab_pin.sym} 180 100 0 0 {name=l24 lab=SENSE}
C {lab_pin.sym} 380 80 0 1 {name=l25 lab=PB}
C {lab_pin.sym} 380 100 0 1 {name=l26 lab=NB}
C {lab_pin.sym} 380 120 0 1 {name=l27 lab=NBC}
C {lab_pin.sym} 380 140 0 1 {name=l28 lab=PBC}
C {lab_pin.sym} 380 160 0 1 {name=l29 lab=PC}
C {lab_pin.sym} 380 180 0 1 {name=l30 lab=PDB}
C {lab_pin.sym} 380 200 0 1 {name=l31 lab=PDB2}
C {lab_pin.sym} 380 220 0 1 {name=l32 lab=CLB}
C {lab_pin.sym} 380 240 0 1 {name=l43 lab=SREF}
C {lab_pin.sym} 280 20 1 0 {name=l33 lab=VIN}
C {lab_pin.sym} 280 300 3 0 {name=l34 lab=VSS}
C {ipin.sym} 660 120 0 0 {name=p5 lab=VREF sim_pinnumber=5}
C {ldo_hold.sym} 840 140 0 0 {name=XHOLD}
C {lab_pin.sym} 740 160 0 0 {name=l35 lab=PDB2}
C {lab_pin.sym} 940 120 0 1 {name=l36 lab=VREFS}
C {lab_pin.sym} 840 60 1 0 {name=l37 lab=VIN}
C {lab_pin.sym} 840 220 3 0 {name=l38 lab=VSS}
