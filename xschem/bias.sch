v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -190 20 -160 {lab=PDB}
N -20 -220 -60 -220 {lab=PD}
N 20 -250 20 -280 {lab=VDD}
N 20 -220 100 -220 {lab=VDD}
N 20 190 20 160 {lab=PDB}
N -20 220 -60 220 {lab=PD}
N 20 250 20 280 {lab=VSS}
N 20 220 100 220 {lab=VSS}
N 740 190 740 160 {lab=IBIAS}
N 700 220 660 220 {lab=PD}
N 740 250 740 280 {lab=VSS}
N 740 220 820 220 {lab=VSS}
N 1100 -190 1100 -160 {lab=PB0}
N 1060 -220 1020 -220 {lab=PB0}
N 1100 -250 1100 -280 {lab=PC0}
N 1100 -220 1180 -220 {lab=VDD}
N 1100 -410 1100 -380 {lab=PC0}
N 1060 -440 1020 -440 {lab=PB0}
N 1100 -470 1100 -500 {lab=VDD}
N 1100 -440 1180 -440 {lab=VDD}
N 1460 -190 1460 -160 {lab=I0}
N 1420 -220 1380 -220 {lab=PB0}
N 1460 -250 1460 -280 {lab=PC1}
N 1460 -220 1540 -220 {lab=VDD}
N 1460 -410 1460 -380 {lab=PC1}
N 1420 -440 1380 -440 {lab=PB0}
N 1460 -470 1460 -500 {lab=VDD}
N 1460 -440 1540 -440 {lab=VDD}
N 740 -410 740 -380 {lab=PB0}
N 700 -440 660 -440 {lab=PDB}
N 740 -470 740 -500 {lab=VDD}
N 740 -440 820 -440 {lab=VDD}
T {PD INVERTER} -80 -330 0 0 0.4 0.4 {}
T {PD inverter, logic only} -60 -145 0 0 0.2 0.2 {}
T {PD inverter, logic only} -60 295 0 0 0.2 0.2 {}
T {REFERENCE} 280 110 0 0 0.4 0.4 {}
T {PD pulls the reference gate to VSS} 660 295 0 0 0.2 0.2 {}
T {I0 SOURCE} 640 -550 0 0 0.4 0.4 {}
T {I0 diode, self-cascode top} 1020 -145 0 0 0.2 0.2 {}
T {I0 diode, self-cascode bottom} 1020 -365 0 0 0.2 0.2 {}
T {I0 output, self-cascode top} 1380 -145 0 0 0.2 0.2 {}
T {I0 output, self-cascode bottom} 1380 -365 0 0 0.2 0.2 {}
T {PD pulls the I0 gate to VDD} 660 -365 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IBIAS}
C {ipin.sym} -400 40 0 0 {name=p2 lab=PD}
C {opin.sym} 1800 0 0 0 {name=p3 lab=PDB}
C {opin.sym} 1800 40 0 0 {name=p4 lab=I0}
C {iopin.sym} -420 -500 0 0 {name=p5 lab=VDD}
C {iopin.sym} -420 -470 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -220 0 0 {name=MPI l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=MNI l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 220 0 0 {name=MPDN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -220 0 0 {name=MD0A l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -440 0 0 {name=MD0B l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -220 0 0 {name=MO0A l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -440 0 0 {name=MO0B l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -440 0 0 {name=MPD0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -160 0 1 {name=p7 lab=PDB}
C {lab_pin.sym} -60 -220 0 0 {name=p8 lab=PD}
C {lab_pin.sym} 20 -280 0 1 {name=p9 lab=VDD}
C {lab_pin.sym} 100 -220 0 1 {name=p10 lab=VDD}
C {lab_pin.sym} 20 160 0 1 {name=p11 lab=PDB}
C {lab_pin.sym} -60 220 0 0 {name=p12 lab=PD}
C {lab_pin.sym} 20 280 0 1 {name=p13 lab=VSS}
C {lab_pin.sym} 100 220 0 1 {name=p14 lab=VSS}
C {lab_pin.sym} 740 160 0 1 {name=p19 lab=IBIAS}
C {lab_pin.sym} 660 220 0 0 {name=p20 lab=PD}
C {lab_pin.sym} 740 280 0 1 {name=p21 lab=VSS}
C {lab_pin.sym} 820 220 0 1 {name=p22 lab=VSS}
C {lab_pin.sym} 1100 -160 0 1 {name=p27 lab=PB0}
C {lab_pin.sym} 1020 -220 0 0 {name=p28 lab=PB0}
C {lab_pin.sym} 1100 -280 0 1 {name=p29 lab=PC0}
C {lab_pin.sym} 1180 -220 0 1 {name=p30 lab=VDD}
C {lab_pin.sym} 1100 -380 0 1 {name=p31 lab=PC0}
C {lab_pin.sym} 1020 -440 0 0 {name=p32 lab=PB0}
C {lab_pin.sym} 1100 -500 0 1 {name=p33 lab=VDD}
C {lab_pin.sym} 1180 -440 0 1 {name=p34 lab=VDD}
C {lab_pin.sym} 1460 -160 0 1 {name=p35 lab=I0}
C {lab_pin.sym} 1380 -220 0 0 {name=p36 lab=PB0}
C {lab_pin.sym} 1460 -280 0 1 {name=p37 lab=PC1}
C {lab_pin.sym} 1540 -220 0 1 {name=p38 lab=VDD}
C {lab_pin.sym} 1460 -380 0 1 {name=p39 lab=PC1}
C {lab_pin.sym} 1380 -440 0 0 {name=p40 lab=PB0}
C {lab_pin.sym} 1460 -500 0 1 {name=p41 lab=VDD}
C {lab_pin.sym} 1540 -440 0 1 {name=p42 lab=VDD}
C {lab_pin.sym} 740 -380 0 1 {name=p43 lab=PB0}
C {lab_pin.sym} 660 -440 0 0 {name=p44 lab=PDB}
C {lab_pin.sym} 740 -500 0 1 {name=p45 lab=VDD}
C {lab_pin.sym} 820 -440 0 1 {name=p46 lab=VDD}
T {I0 REFERENCE IN EQUAL UNITS} 140 1100 0 0 0.4 0.4 {}
N 220 1190 220 1160 {lab=IBIAS}
N 180 1220 140 1220 {lab=IBIAS}
N 220 1250 220 1280 {lab=VSS}
N 220 1220 300 1220 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1220 0 0 {name=MREF1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1160 0 1 {name=p1000 lab=IBIAS}
C {lab_pin.sym} 140 1220 0 0 {name=p1001 lab=IBIAS}
C {lab_pin.sym} 220 1280 0 1 {name=p1002 lab=VSS}
C {lab_pin.sym} 300 1220 0 1 {name=p1003 lab=VSS}
T {10 uA reference, eight units in parallel} 140 1295 0 0 0.2 0.2 {}
N 420 1190 420 1160 {lab=IBIAS}
N 380 1220 340 1220 {lab=IBIAS}
N 420 1250 420 1280 {lab=VSS}
N 420 1220 500 1220 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1220 0 0 {name=MREF2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1160 0 1 {name=p1004 lab=IBIAS}
C {lab_pin.sym} 340 1220 0 0 {name=p1005 lab=IBIAS}
C {lab_pin.sym} 420 1280 0 1 {name=p1006 lab=VSS}
C {lab_pin.sym} 500 1220 0 1 {name=p1007 lab=VSS}
N 620 1190 620 1160 {lab=IBIAS}
N 580 1220 540 1220 {lab=IBIAS}
N 620 1250 620 1280 {lab=VSS}
N 620 1220 700 1220 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1220 0 0 {name=MREF3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1160 0 1 {name=p1008 lab=IBIAS}
C {lab_pin.sym} 540 1220 0 0 {name=p1009 lab=IBIAS}
C {lab_pin.sym} 620 1280 0 1 {name=p1010 lab=VSS}
C {lab_pin.sym} 700 1220 0 1 {name=p1011 lab=VSS}
N 820 1190 820 1160 {lab=IBIAS}
N 780 1220 740 1220 {lab=IBIAS}
N 820 1250 820 1280 {lab=VSS}
N 820 1220 900 1220 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1220 0 0 {name=MREF4 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1160 0 1 {name=p1012 lab=IBIAS}
C {lab_pin.sym} 740 1220 0 0 {name=p1013 lab=IBIAS}
C {lab_pin.sym} 820 1280 0 1 {name=p1014 lab=VSS}
C {lab_pin.sym} 900 1220 0 1 {name=p1015 lab=VSS}
N 1020 1190 1020 1160 {lab=IBIAS}
N 980 1220 940 1220 {lab=IBIAS}
N 1020 1250 1020 1280 {lab=VSS}
N 1020 1220 1100 1220 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1220 0 0 {name=MREF5 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1160 0 1 {name=p1016 lab=IBIAS}
C {lab_pin.sym} 940 1220 0 0 {name=p1017 lab=IBIAS}
C {lab_pin.sym} 1020 1280 0 1 {name=p1018 lab=VSS}
C {lab_pin.sym} 1100 1220 0 1 {name=p1019 lab=VSS}
N 1220 1190 1220 1160 {lab=IBIAS}
N 1180 1220 1140 1220 {lab=IBIAS}
N 1220 1250 1220 1280 {lab=VSS}
N 1220 1220 1300 1220 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1220 0 0 {name=MREF6 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1160 0 1 {name=p1020 lab=IBIAS}
C {lab_pin.sym} 1140 1220 0 0 {name=p1021 lab=IBIAS}
C {lab_pin.sym} 1220 1280 0 1 {name=p1022 lab=VSS}
C {lab_pin.sym} 1300 1220 0 1 {name=p1023 lab=VSS}
N 1420 1190 1420 1160 {lab=IBIAS}
N 1380 1220 1340 1220 {lab=IBIAS}
N 1420 1250 1420 1280 {lab=VSS}
N 1420 1220 1500 1220 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1220 0 0 {name=MREF7 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1160 0 1 {name=p1024 lab=IBIAS}
C {lab_pin.sym} 1340 1220 0 0 {name=p1025 lab=IBIAS}
C {lab_pin.sym} 1420 1280 0 1 {name=p1026 lab=VSS}
C {lab_pin.sym} 1500 1220 0 1 {name=p1027 lab=VSS}
N 1100 190 1100 160 {lab=PB0}
N 1060 220 1020 220 {lab=IBIAS}
N 1100 250 1100 280 {lab=S01}
N 1100 220 1180 220 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 220 0 0 {name=MS0A l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 160 0 1 {name=p1028 lab=PB0}
C {lab_pin.sym} 1020 220 0 0 {name=p1029 lab=IBIAS}
C {lab_pin.sym} 1100 280 0 1 {name=p1030 lab=S01}
C {lab_pin.sym} 1180 220 0 1 {name=p1031 lab=VSS}
T {I0 out, four units in series, 10 uA / 32} 1200 260 0 0 0.2 0.2 {}
N 1100 410 1100 380 {lab=S01}
N 1060 440 1020 440 {lab=IBIAS}
N 1100 470 1100 500 {lab=S02}
N 1100 440 1180 440 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 440 0 0 {name=MS0B l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 380 0 1 {name=p1032 lab=S01}
C {lab_pin.sym} 1020 440 0 0 {name=p1033 lab=IBIAS}
C {lab_pin.sym} 1100 500 0 1 {name=p1034 lab=S02}
C {lab_pin.sym} 1180 440 0 1 {name=p1035 lab=VSS}
N 1100 630 1100 600 {lab=S02}
N 1060 660 1020 660 {lab=IBIAS}
N 1100 690 1100 720 {lab=S03}
N 1100 660 1180 660 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 660 0 0 {name=MS0C l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 600 0 1 {name=p1036 lab=S02}
C {lab_pin.sym} 1020 660 0 0 {name=p1037 lab=IBIAS}
C {lab_pin.sym} 1100 720 0 1 {name=p1038 lab=S03}
C {lab_pin.sym} 1180 660 0 1 {name=p1039 lab=VSS}
N 1100 850 1100 820 {lab=S03}
N 1060 880 1020 880 {lab=IBIAS}
N 1100 910 1100 940 {lab=VSS}
N 1100 880 1180 880 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 880 0 0 {name=MS0D l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 820 0 1 {name=p1040 lab=S03}
C {lab_pin.sym} 1020 880 0 0 {name=p1041 lab=IBIAS}
C {lab_pin.sym} 1100 940 0 1 {name=p1042 lab=VSS}
C {lab_pin.sym} 1180 880 0 1 {name=p1043 lab=VSS}
N 1620 1190 1620 1160 {lab=IBIAS}
N 1580 1220 1540 1220 {lab=IBIAS}
N 1620 1250 1620 1280 {lab=VSS}
N 1620 1220 1700 1220 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1220 0 0 {name=MREF8 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1160 0 1 {name=p1000 lab=IBIAS}
C {lab_pin.sym} 1540 1220 0 0 {name=p1001 lab=IBIAS}
C {lab_pin.sym} 1620 1280 0 1 {name=p1002 lab=VSS}
C {lab_pin.sym} 1700 1220 0 1 {name=p1003 lab=VSS}
