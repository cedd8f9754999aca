v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -240 -280 20 -280 {lab=VDDL}
N 20 -280 320 -280 {lab=VDDL}
N 320 -280 860 -280 {lab=VDDL}
N -240 300 420 300 {lab=VSS}
N -240 -20 -60 -20 {lab=IN}
N -60 -120 -60 -20 {lab=IN}
N -60 -20 -60 60 {lab=IN}
N -60 -120 -20 -120 {lab=IN}
N -60 60 -20 60 {lab=IN}
N 20 -280 20 -150 {lab=VDDL}
N 20 -90 20 -20 {lab=Y}
N 20 -20 20 30 {lab=Y}
N 20 90 20 120 {lab=VSS}
N 20 -120 100 -120 {lab=VDDL}
N 20 60 100 60 {lab=VSS}
N 20 -20 200 -20 {lab=Y}
N 200 -120 200 -20 {lab=Y}
N 200 -20 200 60 {lab=Y}
N 200 -120 280 -120 {lab=Y}
N 200 60 380 60 {lab=Y}
N 320 -280 320 -150 {lab=VDDL}
N 320 -120 400 -120 {lab=VDDL}
N 320 -90 320 -40 {lab=LCLK}
N 320 -40 420 -40 {lab=LCLK}
N 420 -40 860 -40 {lab=LCLK}
N 860 -40 1060 -40 {lab=LCLK}
N 420 -40 420 30 {lab=LCLK}
N 860 -280 860 -150 {lab=VDDL}
N 860 -90 860 -40 {lab=LCLK}
N 760 -120 820 -120 {lab=TEST}
N 860 -120 940 -120 {lab=VDDL}
N 420 90 420 150 {lab=M}
N 420 60 500 60 {lab=VSS}
N 420 180 500 180 {lab=VSS}
N 420 210 420 300 {lab=VSS}
N -240 180 380 180 {lab=TEST}
T {THICK-OXIDE INVERTER} -200 -400 0 0 0.4 0.4 {}
T {wide, gate drive is only VDDL} -80 -135 0 1 0.2 0.2 {}
T {thick oxide takes the 3.3 V gate swing} -80 45 0 1 0.2 0.2 {}
T {THIN-OXIDE NAND} 280 -400 0 0 0.4 0.4 {}
T {NAND pull-up, Y input} 470 -135 0 0 0.2 0.2 {}
T {NAND pull-up, TEST input} 880 -215 0 0 0.2 0.2 {}
T {thin-oxide NAND, LCLK high when TEST low} 570 45 0 0 0.2 0.2 {}
T {NAND, TEST input} 570 165 0 0 0.2 0.2 {}
C {ipin.sym} -240 -20 0 0 {name=p1 lab=IN}
C {ipin.sym} -240 180 0 0 {name=p2 lab=TEST}
C {opin.sym} 1060 -40 0 0 {name=p3 lab=LCLK}
C {iopin.sym} -240 -280 0 1 {name=p4 lab=VDDL}
C {iopin.sym} -240 300 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=N1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -120 0 0 {name=P1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=N2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 180 0 0 {name=N3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -120 0 0 {name=P2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -120 0 0 {name=P3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 120 -20 0 0 {name=p6 lab=Y}
C {lab_wire.sym} 420 100 3 0 {name=p7 lab=M}
C {lab_pin.sym} 20 120 0 1 {name=p8 lab=VSS}
C {lab_pin.sym} 100 -120 0 1 {name=p9 lab=VDDL}
C {lab_pin.sym} 100 60 0 1 {name=p10 lab=VSS}
C {lab_pin.sym} 400 -120 0 1 {name=p11 lab=VDDL}
C {lab_pin.sym} 760 -120 0 0 {name=p12 lab=TEST}
C {lab_pin.sym} 940 -120 0 1 {name=p13 lab=VDDL}
C {lab_pin.sym} 500 60 0 1 {name=p14 lab=VSS}
C {lab_pin.sym} 500 180 0 1 {name=p15 lab=VSS}
