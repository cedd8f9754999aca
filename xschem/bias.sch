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
N 380 190 380 160 {lab=IBIAS}
N 340 220 300 220 {lab=IBIAS}
N 380 250 380 280 {lab=VSS}
N 380 220 460 220 {lab=VSS}
N 740 190 740 160 {lab=IBIAS}
N 700 220 660 220 {lab=PD}
N 740 250 740 280 {lab=VSS}
N 740 220 820 220 {lab=VSS}
N 1100 190 1100 160 {lab=PB0}
N 1060 220 1020 220 {lab=IBIAS}
N 1100 250 1100 280 {lab=VSS}
N 1100 220 1180 220 {lab=VSS}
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
T {10 uA reference diode, long L for matching} 300 295 0 0 0.2 0.2 {}
T {PD pulls the reference gate to VSS} 660 295 0 0 0.2 0.2 {}
T {I0 SOURCE} 640 -550 0 0 0.4 0.4 {}
T {0.7 uA, margin to 0.8 MHz with offset} 1020 295 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 360 220 0 0 {name=MREF l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 220 0 0 {name=MPDN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 220 0 0 {name=MS0 l=8u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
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
C {lab_pin.sym} 380 160 0 1 {name=p15 lab=IBIAS}
C {lab_pin.sym} 300 220 0 0 {name=p16 lab=IBIAS}
C {lab_pin.sym} 380 280 0 1 {name=p17 lab=VSS}
C {lab_pin.sym} 460 220 0 1 {name=p18 lab=VSS}
C {lab_pin.sym} 740 160 0 1 {name=p19 lab=IBIAS}
C {lab_pin.sym} 660 220 0 0 {name=p20 lab=PD}
C {lab_pin.sym} 740 280 0 1 {name=p21 lab=VSS}
C {lab_pin.sym} 820 220 0 1 {name=p22 lab=VSS}
C {lab_pin.sym} 1100 160 0 1 {name=p23 lab=PB0}
C {lab_pin.sym} 1020 220 0 0 {name=p24 lab=IBIAS}
C {lab_pin.sym} 1100 280 0 1 {name=p25 lab=VSS}
C {lab_pin.sym} 1180 220 0 1 {name=p26 lab=VSS}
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
