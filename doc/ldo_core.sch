v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
B 8 10 -680 160 -380 {dash=4 fill=false}
B 8 190 -680 1420 -150 {dash=4 fill=false}
B 8 1460 -680 2290 -180 {dash=4 fill=false}
B 8 10 -60 620 440 {dash=4 fill=false}
B 8 650 -60 1200 440 {dash=4 fill=false}
B 8 1230 -60 1860 440 {dash=4 fill=false}
B 8 10 500 480 1000 {dash=4 fill=false}
B 8 550 500 1020 1000 {dash=4 fill=false}
B 8 1070 500 1540 1000 {dash=4 fill=false}
T {ports} 20 -672 0 0 0.4 0.4 {}
T {regulation loop} 200 -672 0 0 0.4 0.4 {}
T {start-up hold} 1470 -672 0 0 0.4 0.4 {}
T {bias} 20 -52 0 0 0.4 0.4 {}
T {cascode biases} 660 -52 0 0 0.4 0.4 {}
T {load-tracking share and its cap} 1240 -52 0 0 0.4 0.4 {}
T {control bias} 20 508 0 0 0.4 0.4 {}
T {pull-down replica} 560 508 0 0 0.4 0.4 {}
T {clamp bias} 1080 508 0 0 0.4 0.4 {}
T {Sizes are not drawn. The solver sets them,} 1640 560 0 0 0.4 0.4 {}
T {and cells/ldo_core.spice holds them.} 1640 600 0 0 0.4 0.4 {}
T {Transistors are the kit's sg13_hv_nmos} 1640 660 0 0 0.4 0.4 {}
T {and sg13_hv_pmos.} 1640 700 0 0 0.4 0.4 {}
T {Labels of one name are one net.} 1640 760 0 0 0.4 0.4 {}
N 480 -440 680 -440 {}
N 880 -440 960 -440 {}
N 960 -440 1040 -440 {}
N 960 -380 960 -340 {}
N 960 -340 1280 -340 {}
N 1280 -460 1280 -340 {}
N 1200 -460 1280 -460 {}
N 1280 -460 1340 -460 {}
N 1200 -420 1220 -420 {}
N 980 -260 1040 -260 {}
N 1200 -260 1220 -260 {}
N 1530 -570 1570 -570 {}
N 1530 -260 1570 -260 {}
N 1610 -540 1610 -420 {}
N 1610 -420 1610 -290 {}
N 1610 -420 1690 -420 {}
N 1690 -420 1690 -260 {}
N 1690 -260 1730 -260 {}
N 1910 -260 1950 -260 {}
N 1950 -260 1990 -260 {}
N 1770 -310 1770 -290 {}
N 1770 -310 1820 -310 {}
N 1820 -310 1870 -310 {}
N 1870 -310 1950 -310 {}
N 1950 -310 1950 -260 {}
N 1870 -310 1870 -290 {}
N 1820 -620 1820 -370 {}
N 2070 -570 2130 -570 {}
N 2170 -540 2170 -500 {}
N 2030 -540 2030 -470 {}
N 2030 -470 2030 -290 {}
N 2030 -470 2130 -470 {}
N 2170 -440 2170 -380 {}
N 2170 -380 2210 -380 {}
N 2170 -570 2190 -570 {}
N 2190 -570 2190 -470 {}
N 2170 -470 2190 -470 {}
N 2190 -620 2190 -570 {}
N 2170 -620 2170 -600 {}
N 2030 -620 2030 -600 {}
N 2010 -570 2030 -570 {}
N 2010 -620 2010 -570 {}
N 1610 -620 1610 -600 {}
N 1610 -570 1630 -570 {}
N 1630 -620 1630 -570 {}
N 1610 -230 1610 -210 {}
N 1610 -260 1630 -260 {}
N 1630 -260 1630 -210 {}
N 1770 -230 1770 -210 {}
N 1770 -260 1790 -260 {}
N 1790 -260 1790 -210 {}
N 1870 -230 1870 -210 {}
N 1850 -260 1870 -260 {}
N 1850 -260 1850 -210 {}
N 2030 -230 2030 -210 {}
N 2030 -260 2050 -260 {}
N 2050 -260 2050 -210 {}
N 1510 -620 2270 -620 {}
N 1510 -210 2270 -210 {}
N 160 360 200 360 {}
N 200 360 240 360 {}
N 120 310 120 330 {}
N 120 310 200 310 {}
N 200 310 200 360 {}
N 80 310 120 310 {}
N 320 50 360 50 {}
N 360 50 400 50 {}
N 280 80 280 100 {}
N 280 100 360 100 {}
N 360 50 360 100 {}
N 280 100 280 200 {}
N 280 200 280 330 {}
N 240 200 280 200 {}
N 440 80 440 310 {}
N 440 310 440 330 {}
N 440 310 520 310 {}
N 520 310 520 360 {}
N 480 360 520 360 {}
N 520 360 560 360 {}
N 120 390 120 410 {}
N 100 360 120 360 {}
N 100 360 100 410 {}
N 280 390 280 410 {}
N 280 360 300 360 {}
N 300 360 300 410 {}
N 440 390 440 410 {}
N 420 360 440 360 {}
N 420 360 420 410 {}
N 280 0 280 20 {}
N 260 50 280 50 {}
N 260 0 260 50 {}
N 440 0 440 20 {}
N 440 50 460 50 {}
N 460 0 460 50 {}
N 60 0 600 0 {}
N 60 410 600 410 {}
N 720 50 760 50 {}
N 800 80 800 200 {}
N 800 200 800 310 {}
N 800 310 800 330 {}
N 800 310 880 310 {}
N 880 310 880 360 {}
N 840 360 880 360 {}
N 800 200 840 200 {}
N 960 360 1000 360 {}
N 1080 50 1120 50 {}
N 1120 50 1120 100 {}
N 1040 100 1120 100 {}
N 1040 80 1040 100 {}
N 1040 100 1040 200 {}
N 1040 200 1040 330 {}
N 1040 200 1080 200 {}
N 800 390 800 410 {}
N 780 360 800 360 {}
N 780 360 780 410 {}
N 1040 390 1040 410 {}
N 1040 360 1060 360 {}
N 1060 360 1060 410 {}
N 800 0 800 20 {}
N 800 50 820 50 {}
N 820 0 820 50 {}
N 1040 0 1040 20 {}
N 1020 50 1040 50 {}
N 1020 0 1020 50 {}
N 700 0 1180 0 {}
N 700 410 1180 410 {}
N 1400 360 1440 360 {}
N 1440 360 1480 360 {}
N 1360 310 1360 330 {}
N 1360 310 1440 310 {}
N 1440 310 1440 360 {}
N 1320 310 1360 310 {}
N 1520 290 1520 310 {}
N 1520 310 1520 330 {}
N 1440 260 1480 260 {}
N 1520 180 1520 230 {}
N 1520 180 1560 180 {}
N 1520 260 1540 260 {}
N 1540 260 1540 360 {}
N 1540 360 1540 410 {}
N 1520 360 1540 360 {}
N 1520 390 1520 410 {}
N 1360 390 1360 410 {}
N 1340 360 1360 360 {}
N 1340 360 1340 410 {}
N 1620 50 1660 50 {}
N 1700 80 1700 200 {}
N 1700 200 1700 310 {}
N 1700 310 1700 330 {}
N 1700 310 1780 310 {}
N 1780 310 1780 360 {}
N 1740 360 1780 360 {}
N 1700 200 1740 200 {}
N 1700 390 1700 410 {}
N 1680 360 1700 360 {}
N 1680 360 1680 410 {}
N 1700 0 1700 20 {}
N 1700 50 1720 50 {}
N 1720 0 1720 50 {}
N 1280 0 1840 0 {}
N 1280 410 1840 410 {}
N 180 850 180 870 {}
N 180 870 180 890 {}
N 100 920 140 920 {}
N 100 820 140 820 {}
N 180 820 200 820 {}
N 200 820 200 920 {}
N 200 920 200 970 {}
N 180 920 200 920 {}
N 180 950 180 970 {}
N 220 610 260 610 {}
N 260 610 260 660 {}
N 180 660 260 660 {}
N 180 640 180 660 {}
N 180 660 180 720 {}
N 180 720 180 790 {}
N 220 610 260 610 {}
N 180 720 360 720 {}
N 360 720 360 890 {}
N 360 720 400 720 {}
N 280 920 320 920 {}
N 360 950 360 970 {}
N 360 920 380 920 {}
N 380 920 380 970 {}
N 180 560 180 580 {}
N 160 610 180 610 {}
N 160 560 160 610 {}
N 60 560 460 560 {}
N 60 970 460 970 {}
N 620 920 660 920 {}
N 740 610 780 610 {}
N 780 610 820 610 {}
N 700 640 700 660 {}
N 700 660 780 660 {}
N 780 610 780 660 {}
N 700 660 700 760 {}
N 700 760 700 890 {}
N 700 760 740 760 {}
N 860 640 860 720 {}
N 860 720 860 770 {}
N 860 770 860 790 {}
N 860 770 940 770 {}
N 940 770 940 820 {}
N 900 820 940 820 {}
N 860 720 900 720 {}
N 860 850 860 890 {}
N 860 950 860 970 {}
N 820 820 860 820 {}
N 820 820 820 970 {}
N 700 950 700 970 {}
N 700 920 720 920 {}
N 720 920 720 970 {}
N 700 560 700 580 {}
N 680 610 700 610 {}
N 680 560 680 610 {}
N 860 560 860 580 {}
N 860 610 880 610 {}
N 880 560 880 610 {}
N 600 560 1000 560 {}
N 600 970 1000 970 {}
N 1140 920 1180 920 {}
N 1260 610 1300 610 {}
N 1300 610 1340 610 {}
N 1220 640 1220 660 {}
N 1220 660 1300 660 {}
N 1300 610 1300 660 {}
N 1220 660 1220 760 {}
N 1220 760 1220 890 {}
N 1220 760 1260 760 {}
N 1380 640 1380 720 {}
N 1380 720 1380 770 {}
N 1380 770 1380 790 {}
N 1380 770 1460 770 {}
N 1460 770 1460 820 {}
N 1420 820 1460 820 {}
N 1380 720 1420 720 {}
N 1380 850 1380 870 {}
N 1380 870 1380 890 {}
N 1380 870 1460 870 {}
N 1460 870 1460 920 {}
N 1420 920 1460 920 {}
N 1340 820 1380 820 {}
N 1340 820 1340 920 {}
N 1340 920 1340 970 {}
N 1340 920 1380 920 {}
N 1380 950 1380 970 {}
N 1220 950 1220 970 {}
N 1220 920 1240 920 {}
N 1240 920 1240 970 {}
N 1220 560 1220 580 {}
N 1200 610 1220 610 {}
N 1200 560 1200 610 {}
N 1380 560 1380 580 {}
N 1380 610 1400 610 {}
N 1400 560 1400 610 {}
N 1120 560 1520 560 {}
N 1120 970 1520 970 {}
C {iopin.sym} 120 -540 0 1 {name=p1 lab=VIN sim_pinnumber=1}
C {iopin.sym} 120 -500 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} 120 -460 0 0 {name=p5 lab=VREF sim_pinnumber=5}
C {ipin.sym} 120 -420 0 0 {name=p6 lab=IBIAS sim_pinnumber=6}
C {ldo_ctrl.sym} 380 -440 0 0 {name=XCTRL}
C {ldo_amp.sym} 780 -400 0 0 {name=XAMP}
C {ldo_pass.sym} 1120 -440 0 0 {name=XPASS}
C {ldo_div.sym} 1120 -260 0 0 {name=XDIV}
C {lab_pin.sym} 280 -500 0 0 {name=l1 lab=FB}
C {lab_pin.sym} 280 -480 0 0 {name=l2 lab=VREF}
C {lab_pin.sym} 280 -440 0 0 {name=l3 lab=PC}
C {lab_pin.sym} 280 -420 0 0 {name=l4 lab=NB}
C {lab_pin.sym} 280 -400 0 0 {name=l5 lab=IBIAS}
C {lab_pin.sym} 280 -380 0 0 {name=l6 lab=CLB3}
C {lab_pin.sym} 380 -540 1 0 {name=l7 lab=VIN}
C {lab_pin.sym} 380 -340 3 0 {name=l8 lab=VSS}
C {lab_pin.sym} 680 -500 0 0 {name=l9 lab=FB}
C {lab_pin.sym} 680 -480 0 0 {name=l10 lab=VREF}
C {lab_pin.sym} 680 -400 0 0 {name=l11 lab=VOUT}
C {lab_pin.sym} 680 -360 0 0 {name=l12 lab=PB}
C {lab_pin.sym} 680 -340 0 0 {name=l13 lab=NB}
C {lab_pin.sym} 680 -320 0 0 {name=l14 lab=NBC}
C {lab_pin.sym} 680 -300 0 0 {name=l15 lab=PBC}
C {lab_pin.sym} 680 -280 0 0 {name=l16 lab=PDB}
C {lab_pin.sym} 780 -540 1 0 {name=l17 lab=VIN}
C {lab_pin.sym} 780 -240 3 0 {name=l18 lab=VSS}
C {lab_wire.sym} 540 -440 0 1 {name=l19 lab=D1}
C {lab_wire.sym} 920 -440 0 1 {name=l20 lab=VG}
C {cap_cmim.sym} 960 -410 2 0 {name=CC model=cap_cmim}
C {lab_pin.sym} 1120 -500 1 0 {name=l21 lab=VIN}
C {opin.sym} 1340 -460 0 0 {name=p3 lab=VOUT sim_pinnumber=3}
C {lab_pin.sym} 1220 -420 0 1 {name=l22 lab=SENSE}
C {ipin.sym} 980 -260 0 0 {name=p4 lab=VSENSE sim_pinnumber=4}
C {lab_pin.sym} 1220 -260 0 1 {name=l23 lab=FB}
C {lab_pin.sym} 1120 -200 3 0 {name=l24 lab=VSS}
C {sg13_hv_pmos.sym} 1590 -570 0 0 {name=MHA model=sg13_hv_pmos text_layer_2=13}
C {lab_pin.sym} 1530 -570 0 0 {name=l25 lab=VREF}
C {sg13_hv_nmos.sym} 1590 -260 0 0 {name=MHN model=sg13_hv_nmos text_layer_2=13}
C {lab_pin.sym} 1530 -260 0 0 {name=l26 lab=IBIAS}
C {sg13_hv_nmos.sym} 1750 -260 0 0 {name=MRS model=sg13_hv_nmos text_layer_2=13}
C {lab_wire.sym} 1650 -420 0 0 {name=l27 lab=HD}
C {sg13_hv_nmos.sym} 1890 -260 0 1 {name=MRD model=sg13_hv_nmos text_layer_2=13}
C {sg13_hv_nmos.sym} 2010 -260 0 0 {name=MRM model=sg13_hv_nmos text_layer_2=13}
C {cap_cmim.sym} 1820 -340 0 0 {name=CR model=cap_cmim}
C {lab_wire.sym} 1845 -310 0 0 {name=l28 lab=RS}
C {sg13_hv_pmos.sym} 2050 -570 0 1 {name=MHP model=sg13_hv_pmos text_layer_2=13}
C {sg13_hv_pmos.sym} 2150 -570 0 0 {name=MHC model=sg13_hv_pmos text_layer_2=13}
C {lab_wire.sym} 2120 -570 0 0 {name=l29 lab=PDB2}
C {sg13_hv_pmos.sym} 2150 -470 0 0 {name=MH model=sg13_hv_pmos text_layer_2=13}
C {lab_wire.sym} 2170 -520 0 1 {name=l30 lab=HS}
C {lab_wire.sym} 2090 -470 0 0 {name=l31 lab=HG}
C {lab_pin.sym} 2210 -380 0 1 {name=l32 lab=VG}
C {lab_pin.sym} 1510 -620 0 0 {name=l33 lab=VIN}
C {lab_pin.sym} 1510 -210 0 0 {name=l34 lab=VSS}
C {sg13_hv_nmos.sym} 140 360 0 1 {name=MB0 model=sg13_hv_nmos text_layer_2=13}
C {sg13_hv_nmos.sym} 260 360 0 0 {name=MNF model=sg13_hv_nmos text_layer_2=13}
C {lab_pin.sym} 80 310 0 0 {name=l35 lab=IBIAS}
C {sg13_hv_pmos.sym} 300 50 0 1 {name=MPB model=sg13_hv_pmos text_layer_2=13}
C {sg13_hv_pmos.sym} 420 50 0 0 {name=MPB2 model=sg13_hv_pmos text_layer_2=13}
C {lab_pin.sym} 240 200 0 0 {name=l36 lab=PB}
C {sg13_hv_nmos.sym} 460 360 0 1 {name=MNB model=sg13_hv_nmos text_layer_2=13}
C {lab_pin.sym} 560 360 0 1 {name=l37 lab=NB}
C {lab_pin.sym} 60 0 0 0 {name=l38 lab=VIN}
C {lab_pin.sym} 60 410 0 0 {name=l39 lab=VSS}
C {sg13_hv_pmos.sym} 780 50 0 0 {name=MPB3 model=sg13_hv_pmos text_layer_2=13}
C {lab_pin.sym} 720 50 0 0 {name=l40 lab=PB}
C {sg13_hv_nmos.sym} 820 360 0 1 {name=MNCB model=sg13_hv_nmos text_layer_2=13}
C {lab_pin.sym} 840 200 0 1 {name=l41 lab=NBC}
C {sg13_hv_nmos.sym} 1020 360 0 0 {name=MNPC model=sg13_hv_nmos text_layer_2=13}
C {lab_pin.sym} 960 360 0 0 {name=l42 lab=NB}
C {sg13_hv_pmos.sym} 1060 50 0 1 {name=MPCB model=sg13_hv_pmos text_layer_2=13}
C {lab_pin.sym} 1080 200 0 1 {name=l43 lab=PBC}
C {lab_pin.sym} 700 0 0 0 {name=l44 lab=VIN}
C {lab_pin.sym} 700 410 0 0 {name=l45 lab=VSS}
C {sg13_hv_nmos.sym} 1380 360 0 1 {name=MSN model=sg13_hv_nmos text_layer_2=13}
C {sg13_hv_nmos.sym} 1500 360 0 0 {name=MNS model=sg13_hv_nmos text_layer_2=13}
C {lab_pin.sym} 1320 310 0 0 {name=l46 lab=SENSE}
C {sg13_hv_nmos.sym} 1500 260 0 0 {name=MNSL model=sg13_hv_nmos text_layer_2=13}
C {lab_wire.sym} 1520 310 0 0 {name=l47 lab=PSL}
C {lab_pin.sym} 1440 260 0 0 {name=l48 lab=NLIM}
C {lab_pin.sym} 1560 180 0 1 {name=l49 lab=PB}
C {sg13_hv_pmos.sym} 1680 50 0 0 {name=MLIMP model=sg13_hv_pmos text_layer_2=13}
C {lab_pin.sym} 1620 50 0 0 {name=l50 lab=PDB2}
C {sg13_hv_nmos.sym} 1720 360 0 1 {name=MLIMN model=sg13_hv_nmos text_layer_2=13}
C {lab_pin.sym} 1740 200 0 1 {name=l51 lab=NLIM}
C {lab_pin.sym} 1280 0 0 0 {name=l52 lab=VIN}
C {lab_pin.sym} 1280 410 0 0 {name=l53 lab=VSS}
C {sg13_hv_nmos.sym} 160 920 0 0 {name=MNCS model=sg13_hv_nmos text_layer_2=13}
C {sg13_hv_nmos.sym} 160 820 0 0 {name=MNCSL model=sg13_hv_nmos text_layer_2=13}
C {lab_wire.sym} 180 870 0 0 {name=l54 lab=PCL}
C {lab_pin.sym} 100 920 0 0 {name=l55 lab=SENSE}
C {lab_pin.sym} 100 820 0 0 {name=l56 lab=NLIM}
C {sg13_hv_pmos.sym} 200 610 0 1 {name=MPC model=sg13_hv_pmos text_layer_2=13}
C {sg13_hv_nmos.sym} 340 920 0 0 {name=MNCF model=sg13_hv_nmos text_layer_2=13}
C {lab_pin.sym} 400 720 0 1 {name=l57 lab=PC}
C {lab_pin.sym} 280 920 0 0 {name=l58 lab=IBIAS}
C {lab_pin.sym} 60 560 0 0 {name=l59 lab=VIN}
C {lab_pin.sym} 60 970 0 0 {name=l60 lab=VSS}
C {sg13_hv_nmos.sym} 680 920 0 0 {name=MNPD model=sg13_hv_nmos text_layer_2=13}
C {lab_pin.sym} 620 920 0 0 {name=l61 lab=IBIAS}
C {sg13_hv_pmos.sym} 720 610 0 1 {name=MPPDA model=sg13_hv_pmos text_layer_2=13}
C {sg13_hv_pmos.sym} 840 610 0 0 {name=MPPDB model=sg13_hv_pmos text_layer_2=13}
C {lab_pin.sym} 740 760 0 1 {name=l62 lab=PDB2}
C {sg13_hv_nmos.sym} 880 820 0 1 {name=MPDR model=sg13_hv_nmos text_layer_2=13}
C {lab_pin.sym} 900 720 0 1 {name=l63 lab=PDB}
C {rhigh.sym} 860 920 0 0 {name=RPDR model=rhigh body=VSS}
C {lab_wire.sym} 860 870 0 1 {name=l64 lab=SPDR}
C {lab_pin.sym} 600 560 0 0 {name=l65 lab=VIN}
C {lab_pin.sym} 600 970 0 0 {name=l66 lab=VSS}
C {sg13_hv_nmos.sym} 1200 920 0 0 {name=MCBN2 model=sg13_hv_nmos text_layer_2=13}
C {lab_pin.sym} 1140 920 0 0 {name=l67 lab=IBIAS}
C {sg13_hv_pmos.sym} 1240 610 0 1 {name=MCBP model=sg13_hv_pmos text_layer_2=13}
C {sg13_hv_pmos.sym} 1360 610 0 0 {name=MCBP2 model=sg13_hv_pmos text_layer_2=13}
C {lab_pin.sym} 1260 760 0 1 {name=l68 lab=CLB2}
C {sg13_hv_nmos.sym} 1400 820 0 1 {name=MCB1 model=sg13_hv_nmos text_layer_2=13}
C {sg13_hv_nmos.sym} 1400 920 0 1 {name=MCB2 model=sg13_hv_nmos text_layer_2=13}
C {lab_pin.sym} 1420 720 0 1 {name=l69 lab=CLB3}
C {lab_wire.sym} 1420 870 0 0 {name=l70 lab=CLM}
C {lab_pin.sym} 1120 560 0 0 {name=l71 lab=VIN}
C {lab_pin.sym} 1120 970 0 0 {name=l72 lab=VSS}
