v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 380 190 380 160 {lab=SUM}
N 340 220 300 220 {lab=SUM}
N 380 250 380 280 {lab=N1}
N 380 220 460 220 {lab=VSS}
N 740 190 740 160 {lab=SUM}
N 700 220 660 220 {lab=SUM}
N 740 250 740 280 {lab=N1}
N 740 220 820 220 {lab=VSS}
N 380 410 380 380 {lab=N1}
N 340 440 300 440 {lab=SUM}
N 380 470 380 500 {lab=VSS}
N 380 440 460 440 {lab=VSS}
N 740 410 740 380 {lab=N1}
N 700 440 660 440 {lab=SUM}
N 740 470 740 500 {lab=VSS}
N 740 440 820 440 {lab=VSS}
N 1100 190 1100 160 {lab=VP}
N 1060 220 1020 220 {lab=SUM}
N 1100 250 1100 280 {lab=N2}
N 1100 220 1180 220 {lab=VSS}
N 1460 190 1460 160 {lab=VP}
N 1420 220 1380 220 {lab=SUM}
N 1460 250 1460 280 {lab=N2}
N 1460 220 1540 220 {lab=VSS}
N 1100 410 1100 380 {lab=N2}
N 1060 440 1020 440 {lab=SUM}
N 1100 470 1100 500 {lab=VSS}
N 1100 440 1180 440 {lab=VSS}
N 1460 410 1460 380 {lab=N2}
N 1420 440 1380 440 {lab=SUM}
N 1460 470 1460 500 {lab=VSS}
N 1460 440 1540 440 {lab=VSS}
N 1100 -190 1100 -160 {lab=VP}
N 1060 -220 1020 -220 {lab=VP}
N 1100 -250 1100 -280 {lab=P1}
N 1100 -220 1180 -220 {lab=VDD}
N 1460 -190 1460 -160 {lab=VP}
N 1420 -220 1380 -220 {lab=VP}
N 1460 -250 1460 -280 {lab=P1}
N 1460 -220 1540 -220 {lab=VDD}
N 1100 -410 1100 -380 {lab=P1}
N 1060 -440 1020 -440 {lab=VP}
N 1100 -470 1100 -500 {lab=VDD}
N 1100 -440 1180 -440 {lab=VDD}
N 1460 -410 1460 -380 {lab=P1}
N 1420 -440 1380 -440 {lab=VP}
N 1460 -470 1460 -500 {lab=VDD}
N 1460 -440 1540 -440 {lab=VDD}
N 20 410 20 380 {lab=SUM}
N -20 440 -60 440 {lab=PD}
N 20 470 20 500 {lab=VSS}
N 20 440 100 440 {lab=VSS}
N 20 -410 20 -380 {lab=VP}
N -20 -440 -60 -440 {lab=PDB}
N 20 -470 20 -500 {lab=VDD}
N 20 -440 100 -440 {lab=VDD}
T {SUMMING DIODE} 280 110 0 0 0.4 0.4 {}
T {SUM is the vn gate line} 280 135 0 0 0.2 0.2 {}
T {summing diode top unit 1, self-cascode} 300 295 0 0 0.2 0.2 {}
T {summing diode top unit 2} 660 295 0 0 0.2 0.2 {}
T {bottom unit 1, 8 um2 for matching} 300 515 0 0 0.2 0.2 {}
T {summing diode bottom unit 2} 660 515 0 0 0.2 0.2 {}
T {COPY TO VP DIODE} 1000 110 0 0 0.4 0.4 {}
T {copy into PMOS diode, top unit 1} 1020 295 0 0 0.2 0.2 {}
T {copy top unit 2} 1380 295 0 0 0.2 0.2 {}
T {copy bottom unit 1} 1020 515 0 0 0.2 0.2 {}
T {copy bottom unit 2} 1380 515 0 0 0.2 0.2 {}
T {VP DIODE} 1000 -550 0 0 0.4 0.4 {}
T {PMOS diode for vp, top unit 1} 1020 -145 0 0 0.2 0.2 {}
T {PMOS diode top unit 2} 1380 -145 0 0 0.2 0.2 {}
T {bottom unit 1, 20 um2 for duty matching} 1020 -365 0 0 0.2 0.2 {}
T {PMOS diode bottom unit 2} 1380 -365 0 0 0.2 0.2 {}
T {POWER DOWN} -80 -550 0 0 0.4 0.4 {}
T {PD pulls vn to VSS} -60 515 0 0 0.2 0.2 {}
T {PD pulls vp to VDD} -60 -365 0 0 0.2 0.2 {}
C {iopin.sym} -420 -500 0 0 {name=p1 lab=SUM}
C {opin.sym} 1800 0 0 0 {name=p2 lab=VP}
C {ipin.sym} -400 0 0 0 {name=p3 lab=PD}
C {ipin.sym} -400 40 0 0 {name=p4 lab=PDB}
C {iopin.sym} -420 -470 0 0 {name=p5 lab=VDD}
C {iopin.sym} -420 -440 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 220 0 0 {name=MS1A l=0.5u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 220 0 0 {name=MS2A l=0.5u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 440 0 0 {name=MS1B l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 440 0 0 {name=MS2B l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 220 0 0 {name=MK1A l=0.5u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 220 0 0 {name=MK2A l=0.5u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 440 0 0 {name=MK1B l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 440 0 0 {name=MK2B l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -220 0 0 {name=MP1A l=0.5u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -220 0 0 {name=MP2A l=0.5u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -440 0 0 {name=MP1B l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -440 0 0 {name=MP2B l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=MPDN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -440 0 0 {name=MPDP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 160 0 1 {name=p7 lab=SUM}
C {lab_pin.sym} 300 220 0 0 {name=p8 lab=SUM}
C {lab_pin.sym} 380 280 0 1 {name=p9 lab=N1}
C {lab_pin.sym} 460 220 0 1 {name=p10 lab=VSS}
C {lab_pin.sym} 740 160 0 1 {name=p11 lab=SUM}
C {lab_pin.sym} 660 220 0 0 {name=p12 lab=SUM}
C {lab_pin.sym} 740 280 0 1 {name=p13 lab=N1}
C {lab_pin.sym} 820 220 0 1 {name=p14 lab=VSS}
C {lab_pin.sym} 380 380 0 1 {name=p15 lab=N1}
C {lab_pin.sym} 300 440 0 0 {name=p16 lab=SUM}
C {lab_pin.sym} 380 500 0 1 {name=p17 lab=VSS}
C {lab_pin.sym} 460 440 0 1 {name=p18 lab=VSS}
C {lab_pin.sym} 740 380 0 1 {name=p19 lab=N1}
C {lab_pin.sym} 660 440 0 0 {name=p20 lab=SUM}
C {lab_pin.sym} 740 500 0 1 {name=p21 lab=VSS}
C {lab_pin.sym} 820 440 0 1 {name=p22 lab=VSS}
C {lab_pin.sym} 1100 160 0 1 {name=p23 lab=VP}
C {lab_pin.sym} 1020 220 0 0 {name=p24 lab=SUM}
C {lab_pin.sym} 1100 280 0 1 {name=p25 lab=N2}
C {lab_pin.sym} 1180 220 0 1 {name=p26 lab=VSS}
C {lab_pin.sym} 1460 160 0 1 {name=p27 lab=VP}
C {lab_pin.sym} 1380 220 0 0 {name=p28 lab=SUM}
C {lab_pin.sym} 1460 280 0 1 {name=p29 lab=N2}
C {lab_pin.sym} 1540 220 0 1 {name=p30 lab=VSS}
C {lab_pin.sym} 1100 380 0 1 {name=p31 lab=N2}
C {lab_pin.sym} 1020 440 0 0 {name=p32 lab=SUM}
C {lab_pin.sym} 1100 500 0 1 {name=p33 lab=VSS}
C {lab_pin.sym} 1180 440 0 1 {name=p34 lab=VSS}
C {lab_pin.sym} 1460 380 0 1 {name=p35 lab=N2}
C {lab_pin.sym} 1380 440 0 0 {name=p36 lab=SUM}
C {lab_pin.sym} 1460 500 0 1 {name=p37 lab=VSS}
C {lab_pin.sym} 1540 440 0 1 {name=p38 lab=VSS}
C {lab_pin.sym} 1100 -160 0 1 {name=p39 lab=VP}
C {lab_pin.sym} 1020 -220 0 0 {name=p40 lab=VP}
C {lab_pin.sym} 1100 -280 0 1 {name=p41 lab=P1}
C {lab_pin.sym} 1180 -220 0 1 {name=p42 lab=VDD}
C {lab_pin.sym} 1460 -160 0 1 {name=p43 lab=VP}
C {lab_pin.sym} 1380 -220 0 0 {name=p44 lab=VP}
C {lab_pin.sym} 1460 -280 0 1 {name=p45 lab=P1}
C {lab_pin.sym} 1540 -220 0 1 {name=p46 lab=VDD}
C {lab_pin.sym} 1100 -380 0 1 {name=p47 lab=P1}
C {lab_pin.sym} 1020 -440 0 0 {name=p48 lab=VP}
C {lab_pin.sym} 1100 -500 0 1 {name=p49 lab=VDD}
C {lab_pin.sym} 1180 -440 0 1 {name=p50 lab=VDD}
C {lab_pin.sym} 1460 -380 0 1 {name=p51 lab=P1}
C {lab_pin.sym} 1380 -440 0 0 {name=p52 lab=VP}
C {lab_pin.sym} 1460 -500 0 1 {name=p53 lab=VDD}
C {lab_pin.sym} 1540 -440 0 1 {name=p54 lab=VDD}
C {lab_pin.sym} 20 380 0 1 {name=p55 lab=SUM}
C {lab_pin.sym} -60 440 0 0 {name=p56 lab=PD}
C {lab_pin.sym} 20 500 0 1 {name=p57 lab=VSS}
C {lab_pin.sym} 100 440 0 1 {name=p58 lab=VSS}
C {lab_pin.sym} 20 -380 0 1 {name=p59 lab=VP}
C {lab_pin.sym} -60 -440 0 0 {name=p60 lab=PDB}
C {lab_pin.sym} 20 -500 0 1 {name=p61 lab=VDD}
C {lab_pin.sym} 100 -440 0 1 {name=p62 lab=VDD}
