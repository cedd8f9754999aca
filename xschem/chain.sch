v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 190 20 160 {lab=A}
N -20 220 -60 220 {lab=S}
N 20 250 20 280 {lab=VSS}
N 20 220 100 220 {lab=VSS}
N 20 -190 20 -160 {lab=A}
N -20 -220 -60 -220 {lab=S}
N 20 -250 20 -280 {lab=VDD}
N 20 -220 100 -220 {lab=VDD}
N 380 190 380 160 {lab=B}
N 340 220 300 220 {lab=A}
N 380 250 380 280 {lab=VSS}
N 380 220 460 220 {lab=VSS}
N 740 190 740 160 {lab=B}
N 700 220 660 220 {lab=PD}
N 740 250 740 280 {lab=VSS}
N 740 220 820 220 {lab=VSS}
N 380 -190 380 -160 {lab=B}
N 340 -220 300 -220 {lab=A}
N 380 -250 380 -280 {lab=P2}
N 380 -220 460 -220 {lab=VDD}
N 380 -410 380 -380 {lab=P2}
N 340 -440 300 -440 {lab=PD}
N 380 -470 380 -500 {lab=VDD}
N 380 -440 460 -440 {lab=VDD}
N 1100 190 1100 160 {lab=FB}
N 1060 220 1020 220 {lab=B}
N 1100 250 1100 280 {lab=VSS}
N 1100 220 1180 220 {lab=VSS}
N 1100 -190 1100 -160 {lab=FB}
N 1060 -220 1020 -220 {lab=B}
N 1100 -250 1100 -280 {lab=VDD}
N 1100 -220 1180 -220 {lab=VDD}
N 1460 190 1460 160 {lab=C}
N 1420 220 1380 220 {lab=A}
N 1460 250 1460 280 {lab=VSS}
N 1460 220 1540 220 {lab=VSS}
N 1460 -190 1460 -160 {lab=C}
N 1420 -220 1380 -220 {lab=A}
N 1460 -250 1460 -280 {lab=VDD}
N 1460 -220 1540 -220 {lab=VDD}
N 1820 190 1820 160 {lab=OUT}
N 1780 220 1740 220 {lab=C}
N 1820 250 1820 280 {lab=VSS}
N 1820 220 1900 220 {lab=VSS}
N 1820 -190 1820 -160 {lab=OUT}
N 1780 -220 1740 -220 {lab=C}
N 1820 -250 1820 -280 {lab=VDD}
N 1820 -220 1900 -220 {lab=VDD}
T {FIRST INVERTER} -80 -330 0 0 0.4 0.4 {}
T {first inverter, light Schmitt load} -60 295 0 0 0.2 0.2 {}
T {first inverter pull-up} -60 -145 0 0 0.2 0.2 {}
T {NOR WITH PD} 280 -550 0 0 0.4 0.4 {}
T {NOR with PD, fb high in power-down} 300 295 0 0 0.2 0.2 {}
T {NOR, PD input} 660 295 0 0 0.2 0.2 {}
T {series PMOS, 2x for the stack} 300 -145 0 0 0.2 0.2 {}
T {series PMOS, PD input} 300 -365 0 0 0.2 0.2 {}
T {FB DRIVER} 1000 -330 0 0 0.4 0.4 {}
T {drives both delay switches} 1020 295 0 0 0.2 0.2 {}
T {fb driver pull-up} 1020 -145 0 0 0.2 0.2 {}
T {OUTPUT BUFFER} 1360 -330 0 0 0.4 0.4 {}
T {buffer stage 1} 1380 295 0 0 0.2 0.2 {}
T {buffer stage 1 pull-up} 1380 -145 0 0 0.2 0.2 {}
T {stage 2 drives 100 fF under 1 ns} 1740 295 0 0 0.2 0.2 {}
T {buffer stage 2 pull-up} 1740 -145 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=S}
C {ipin.sym} -400 40 0 0 {name=p2 lab=PD}
C {opin.sym} 2160 0 0 0 {name=p3 lab=FB}
C {opin.sym} 2160 40 0 0 {name=p4 lab=OUT}
C {iopin.sym} -420 -500 0 0 {name=p5 lab=VDD}
C {iopin.sym} -420 -470 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=N1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -220 0 0 {name=P1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 220 0 0 {name=N2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 220 0 0 {name=N2P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -220 0 0 {name=P2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -440 0 0 {name=P2P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 220 0 0 {name=N3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -220 0 0 {name=P3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 220 0 0 {name=N4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -220 0 0 {name=P4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 220 0 0 {name=N5 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -220 0 0 {name=P5 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 160 0 1 {name=p7 lab=A}
C {lab_pin.sym} -60 220 0 0 {name=p8 lab=S}
C {lab_pin.sym} 20 280 0 1 {name=p9 lab=VSS}
C {lab_pin.sym} 100 220 0 1 {name=p10 lab=VSS}
C {lab_pin.sym} 20 -160 0 1 {name=p11 lab=A}
C {lab_pin.sym} -60 -220 0 0 {name=p12 lab=S}
C {lab_pin.sym} 20 -280 0 1 {name=p13 lab=VDD}
C {lab_pin.sym} 100 -220 0 1 {name=p14 lab=VDD}
C {lab_pin.sym} 380 160 0 1 {name=p15 lab=B}
C {lab_pin.sym} 300 220 0 0 {name=p16 lab=A}
C {lab_pin.sym} 380 280 0 1 {name=p17 lab=VSS}
C {lab_pin.sym} 460 220 0 1 {name=p18 lab=VSS}
C {lab_pin.sym} 740 160 0 1 {name=p19 lab=B}
C {lab_pin.sym} 660 220 0 0 {name=p20 lab=PD}
C {lab_pin.sym} 740 280 0 1 {name=p21 lab=VSS}
C {lab_pin.sym} 820 220 0 1 {name=p22 lab=VSS}
C {lab_pin.sym} 380 -160 0 1 {name=p23 lab=B}
C {lab_pin.sym} 300 -220 0 0 {name=p24 lab=A}
C {lab_pin.sym} 380 -280 0 1 {name=p25 lab=P2}
C {lab_pin.sym} 460 -220 0 1 {name=p26 lab=VDD}
C {lab_pin.sym} 380 -380 0 1 {name=p27 lab=P2}
C {lab_pin.sym} 300 -440 0 0 {name=p28 lab=PD}
C {lab_pin.sym} 380 -500 0 1 {name=p29 lab=VDD}
C {lab_pin.sym} 460 -440 0 1 {name=p30 lab=VDD}
C {lab_pin.sym} 1100 160 0 1 {name=p31 lab=FB}
C {lab_pin.sym} 1020 220 0 0 {name=p32 lab=B}
C {lab_pin.sym} 1100 280 0 1 {name=p33 lab=VSS}
C {lab_pin.sym} 1180 220 0 1 {name=p34 lab=VSS}
C {lab_pin.sym} 1100 -160 0 1 {name=p35 lab=FB}
C {lab_pin.sym} 1020 -220 0 0 {name=p36 lab=B}
C {lab_pin.sym} 1100 -280 0 1 {name=p37 lab=VDD}
C {lab_pin.sym} 1180 -220 0 1 {name=p38 lab=VDD}
C {lab_pin.sym} 1460 160 0 1 {name=p39 lab=C}
C {lab_pin.sym} 1380 220 0 0 {name=p40 lab=A}
C {lab_pin.sym} 1460 280 0 1 {name=p41 lab=VSS}
C {lab_pin.sym} 1540 220 0 1 {name=p42 lab=VSS}
C {lab_pin.sym} 1460 -160 0 1 {name=p43 lab=C}
C {lab_pin.sym} 1380 -220 0 0 {name=p44 lab=A}
C {lab_pin.sym} 1460 -280 0 1 {name=p45 lab=VDD}
C {lab_pin.sym} 1540 -220 0 1 {name=p46 lab=VDD}
C {lab_pin.sym} 1820 160 0 1 {name=p47 lab=OUT}
C {lab_pin.sym} 1740 220 0 0 {name=p48 lab=C}
C {lab_pin.sym} 1820 280 0 1 {name=p49 lab=VSS}
C {lab_pin.sym} 1900 220 0 1 {name=p50 lab=VSS}
C {lab_pin.sym} 1820 -160 0 1 {name=p51 lab=OUT}
C {lab_pin.sym} 1740 -220 0 0 {name=p52 lab=C}
C {lab_pin.sym} 1820 -280 0 1 {name=p53 lab=VDD}
C {lab_pin.sym} 1900 -220 0 1 {name=p54 lab=VDD}
