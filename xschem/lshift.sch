v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 190 20 160 {lab=Y}
N -20 220 -60 220 {lab=IN}
N 20 250 20 280 {lab=VSS}
N 20 220 100 220 {lab=VSS}
N 20 -190 20 -160 {lab=Y}
N -20 -220 -60 -220 {lab=IN}
N 20 -250 20 -280 {lab=VDDL}
N 20 -220 100 -220 {lab=VDDL}
N 380 190 380 160 {lab=LCLK}
N 340 220 300 220 {lab=Y}
N 380 250 380 280 {lab=M}
N 380 220 460 220 {lab=VSS}
N 380 410 380 380 {lab=M}
N 340 440 300 440 {lab=TEST}
N 380 470 380 500 {lab=VSS}
N 380 440 460 440 {lab=VSS}
N 380 -190 380 -160 {lab=LCLK}
N 340 -220 300 -220 {lab=Y}
N 380 -250 380 -280 {lab=VDDL}
N 380 -220 460 -220 {lab=VDDL}
N 740 -190 740 -160 {lab=LCLK}
N 700 -220 660 -220 {lab=TEST}
N 740 -250 740 -280 {lab=VDDL}
N 740 -220 820 -220 {lab=VDDL}
T {THICK-OXIDE INVERTER} -80 -330 0 0 0.4 0.4 {}
T {thick oxide takes the 3.3 V gate swing} -60 295 0 0 0.2 0.2 {}
T {wide, gate drive is only VDDL} -60 -145 0 0 0.2 0.2 {}
T {THIN-OXIDE NAND} 280 -330 0 0 0.4 0.4 {}
T {thin-oxide NAND, lclk high when TEST low} 300 295 0 0 0.2 0.2 {}
T {NAND, TEST input} 300 515 0 0 0.2 0.2 {}
T {NAND pull-up, Y input} 300 -145 0 0 0.2 0.2 {}
T {NAND pull-up, TEST input} 660 -145 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {ipin.sym} -400 40 0 0 {name=p2 lab=TEST}
C {opin.sym} 1080 0 0 0 {name=p3 lab=LCLK}
C {iopin.sym} -420 -280 0 0 {name=p4 lab=VDDL}
C {iopin.sym} -420 -250 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=N1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -220 0 0 {name=P1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 220 0 0 {name=N2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 440 0 0 {name=N3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -220 0 0 {name=P2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -220 0 0 {name=P3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 160 0 1 {name=p6 lab=Y}
C {lab_pin.sym} -60 220 0 0 {name=p7 lab=IN}
C {lab_pin.sym} 20 280 0 1 {name=p8 lab=VSS}
C {lab_pin.sym} 100 220 0 1 {name=p9 lab=VSS}
C {lab_pin.sym} 20 -160 0 1 {name=p10 lab=Y}
C {lab_pin.sym} -60 -220 0 0 {name=p11 lab=IN}
C {lab_pin.sym} 20 -280 0 1 {name=p12 lab=VDDL}
C {lab_pin.sym} 100 -220 0 1 {name=p13 lab=VDDL}
C {lab_pin.sym} 380 160 0 1 {name=p14 lab=LCLK}
C {lab_pin.sym} 300 220 0 0 {name=p15 lab=Y}
C {lab_pin.sym} 380 280 0 1 {name=p16 lab=M}
C {lab_pin.sym} 460 220 0 1 {name=p17 lab=VSS}
C {lab_pin.sym} 380 380 0 1 {name=p18 lab=M}
C {lab_pin.sym} 300 440 0 0 {name=p19 lab=TEST}
C {lab_pin.sym} 380 500 0 1 {name=p20 lab=VSS}
C {lab_pin.sym} 460 440 0 1 {name=p21 lab=VSS}
C {lab_pin.sym} 380 -160 0 1 {name=p22 lab=LCLK}
C {lab_pin.sym} 300 -220 0 0 {name=p23 lab=Y}
C {lab_pin.sym} 380 -280 0 1 {name=p24 lab=VDDL}
C {lab_pin.sym} 460 -220 0 1 {name=p25 lab=VDDL}
C {lab_pin.sym} 740 -160 0 1 {name=p26 lab=LCLK}
C {lab_pin.sym} 660 -220 0 0 {name=p27 lab=TEST}
C {lab_pin.sym} 740 -280 0 1 {name=p28 lab=VDDL}
C {lab_pin.sym} 820 -220 0 1 {name=p29 lab=VDDL}
