v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 190 20 160 {lab=D1}
N -20 220 -60 220 {lab=FB}
N 20 250 20 280 {lab=TAIL}
N 20 220 100 220 {lab=VSS}
N 380 190 380 160 {lab=G}
N 340 220 300 220 {lab=VCTL}
N 380 250 380 280 {lab=TAIL}
N 380 220 460 220 {lab=VSS}
N 20 -190 20 -160 {lab=D1}
N -20 -220 -60 -220 {lab=D1}
N 20 -250 20 -280 {lab=VDD}
N 20 -220 100 -220 {lab=VDD}
N 380 -190 380 -160 {lab=G}
N 340 -220 300 -220 {lab=D1}
N 380 -250 380 -280 {lab=VDD}
N 380 -220 460 -220 {lab=VDD}
N 200 410 200 380 {lab=TAIL}
N 160 440 120 440 {lab=NB}
N 200 470 200 500 {lab=VSS}
N 200 440 280 440 {lab=VSS}
N 720 -30 720 -60 {lab=G}
N 720 30 720 60 {lab=GZ}
N 1100 -190 1100 -160 {lab=X}
N 1060 -220 1020 -220 {lab=G}
N 1100 -250 1100 -280 {lab=S1}
N 1100 -220 1180 -220 {lab=VDD}
N 1100 -410 1100 -380 {lab=S1}
N 1060 -440 1020 -440 {lab=G}
N 1100 -470 1100 -500 {lab=VDD}
N 1100 -440 1180 -440 {lab=VDD}
N 1460 -190 1460 -160 {lab=IV}
N 1420 -220 1380 -220 {lab=G}
N 1460 -250 1460 -280 {lab=S2}
N 1460 -220 1540 -220 {lab=VDD}
N 1460 -410 1460 -380 {lab=S2}
N 1420 -440 1380 -440 {lab=G}
N 1460 -470 1460 -500 {lab=VDD}
N 1460 -440 1540 -440 {lab=VDD}
N 1080 190 1080 160 {lab=X}
N 1080 250 1080 280 {lab=VREF}
N 740 -410 740 -380 {lab=G}
N 700 -440 660 -440 {lab=PDB}
N 740 -470 740 -500 {lab=VDD}
N 740 -440 820 -440 {lab=VDD}
T {ERROR AMPLIFIER} -80 -330 0 0 0.4 0.4 {}
T {weak inversion at 3 uA, 32 um2 for offset} -60 295 0 0 0.2 0.2 {}
T {input pair, matched to M1} 300 295 0 0 0.2 0.2 {}
T {mirror load, 32 um2 for offset} -60 -145 0 0 0.2 0.2 {}
T {mirror load, matched to M3} 300 -145 0 0 0.2 0.2 {}
T {6 uA tail, sets slew at MP gate} 120 515 0 0 0.2 0.2 {}
T {COMPENSATION} 640 -110 0 0 0.4 0.4 {}
T {1.35 pF to VDD, dominant pole at MP gate} 660 75 0 0 0.2 0.2 {}
T {5 kOhm zero near crossover, 75 deg at slow} 660 295 0 0 0.2 0.2 {}
T {PASS DEVICE AND COPY} 640 -550 0 0 0.4 0.4 {}
T {MP self-cascode top, unit 1 of 2, 40 uA at 0.6 V} 1020 -145 0 0 0.2 0.2 {}
T {pass device MP, self-cascode bottom, unit 1 of 2} 1020 -365 0 0 0.2 0.2 {}
T {Iv copy, one unit of MP, ratio 1/2} 1380 -145 0 0 0.2 0.2 {}
T {Iv copy bottom, one unit} 1380 -365 0 0 0.2 0.2 {}
T {LOOP RESISTOR} 1000 110 0 0 0.4 0.4 {}
T {35 kOhm centers K at 14 MHz/V} 1020 295 0 0 0.2 0.2 {}
T {PD holds MP gate at VDD} 660 -365 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=VCTL}
C {ipin.sym} -400 40 0 0 {name=p2 lab=VREF}
C {opin.sym} 1800 0 0 0 {name=p3 lab=X}
C {ipin.sym} -400 80 0 0 {name=p4 lab=FB}
C {ipin.sym} -400 120 0 0 {name=p5 lab=NB}
C {opin.sym} 1800 40 0 0 {name=p6 lab=IV}
C {ipin.sym} -400 160 0 0 {name=p7 lab=PD}
C {ipin.sym} -400 200 0 0 {name=p8 lab=PDB}
C {iopin.sym} -420 -500 0 0 {name=p9 lab=VDD}
C {iopin.sym} -420 -470 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=M1 l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 220 0 0 {name=M2 l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -220 0 0 {name=M3 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -220 0 0 {name=M4 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 440 0 0 {name=MT l=4u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=CC model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -220 0 0 {name=MPA1 l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -440 0 0 {name=MPB1 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -220 0 0 {name=MCA l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -440 0 0 {name=MCB l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1080 220 0 0 {name=R w=1u l=134u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -440 0 0 {name=MPD l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 160 0 1 {name=p11 lab=D1}
C {lab_pin.sym} -60 220 0 0 {name=p12 lab=FB}
C {lab_pin.sym} 20 280 0 1 {name=p13 lab=TAIL}
C {lab_pin.sym} 100 220 0 1 {name=p14 lab=VSS}
C {lab_pin.sym} 380 160 0 1 {name=p15 lab=G}
C {lab_pin.sym} 300 220 0 0 {name=p16 lab=VCTL}
C {lab_pin.sym} 380 280 0 1 {name=p17 lab=TAIL}
C {lab_pin.sym} 460 220 0 1 {name=p18 lab=VSS}
C {lab_pin.sym} 20 -160 0 1 {name=p19 lab=D1}
C {lab_pin.sym} -60 -220 0 0 {name=p20 lab=D1}
C {lab_pin.sym} 20 -280 0 1 {name=p21 lab=VDD}
C {lab_pin.sym} 100 -220 0 1 {name=p22 lab=VDD}
C {lab_pin.sym} 380 -160 0 1 {name=p23 lab=G}
C {lab_pin.sym} 300 -220 0 0 {name=p24 lab=D1}
C {lab_pin.sym} 380 -280 0 1 {name=p25 lab=VDD}
C {lab_pin.sym} 460 -220 0 1 {name=p26 lab=VDD}
C {lab_pin.sym} 200 380 0 1 {name=p27 lab=TAIL}
C {lab_pin.sym} 120 440 0 0 {name=p28 lab=NB}
C {lab_pin.sym} 200 500 0 1 {name=p29 lab=VSS}
C {lab_pin.sym} 280 440 0 1 {name=p30 lab=VSS}
C {lab_pin.sym} 720 -60 0 1 {name=p31 lab=G}
C {lab_pin.sym} 720 60 0 1 {name=p32 lab=GZ}
C {lab_pin.sym} 1100 -160 0 1 {name=p35 lab=X}
C {lab_pin.sym} 1020 -220 0 0 {name=p36 lab=G}
C {lab_pin.sym} 1100 -280 0 1 {name=p37 lab=S1}
C {lab_pin.sym} 1180 -220 0 1 {name=p38 lab=VDD}
C {lab_pin.sym} 1100 -380 0 1 {name=p39 lab=S1}
C {lab_pin.sym} 1020 -440 0 0 {name=p40 lab=G}
C {lab_pin.sym} 1100 -500 0 1 {name=p41 lab=VDD}
C {lab_pin.sym} 1180 -440 0 1 {name=p42 lab=VDD}
C {lab_pin.sym} 1460 -160 0 1 {name=p43 lab=IV}
C {lab_pin.sym} 1380 -220 0 0 {name=p44 lab=G}
C {lab_pin.sym} 1460 -280 0 1 {name=p45 lab=S2}
C {lab_pin.sym} 1540 -220 0 1 {name=p46 lab=VDD}
C {lab_pin.sym} 1460 -380 0 1 {name=p47 lab=S2}
C {lab_pin.sym} 1380 -440 0 0 {name=p48 lab=G}
C {lab_pin.sym} 1460 -500 0 1 {name=p49 lab=VDD}
C {lab_pin.sym} 1540 -440 0 1 {name=p50 lab=VDD}
C {lab_pin.sym} 1080 160 0 1 {name=p51 lab=X}
C {lab_pin.sym} 1080 280 0 1 {name=p52 lab=VREF}
C {lab_pin.sym} 740 -380 0 1 {name=p53 lab=G}
C {lab_pin.sym} 660 -440 0 0 {name=p54 lab=PDB}
C {lab_pin.sym} 740 -500 0 1 {name=p55 lab=VDD}
C {lab_pin.sym} 820 -440 0 1 {name=p56 lab=VDD}
C {sg13g2_pr/rppd.sym} 720 220 0 0 {name=RZ w=1u l=19u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 720 190 720 160 {lab=GZ}
N 720 250 720 280 {lab=VDD}
C {lab_pin.sym} 720 160 0 1 {name=p90 lab=GZ}
C {lab_pin.sym} 720 280 0 1 {name=p91 lab=VDD}
N 1100 -850 1100 -820 {lab=X}
N 1060 -880 1020 -880 {lab=G}
N 1100 -910 1100 -940 {lab=S1}
N 1100 -880 1180 -880 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -880 0 0 {name=MPA2 l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -820 0 1 {name=p1000 lab=X}
C {lab_pin.sym} 1020 -880 0 0 {name=p1001 lab=G}
C {lab_pin.sym} 1100 -940 0 1 {name=p1002 lab=S1}
C {lab_pin.sym} 1180 -880 0 1 {name=p1003 lab=VDD}
T {MP self-cascode top, unit 2} 1140 -840 0 0 0.2 0.2 {}
N 1100 -1070 1100 -1040 {lab=S1}
N 1060 -1100 1020 -1100 {lab=G}
N 1100 -1130 1100 -1160 {lab=VDD}
N 1100 -1100 1180 -1100 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -1100 0 0 {name=MPB2 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -1040 0 1 {name=p1004 lab=S1}
C {lab_pin.sym} 1020 -1100 0 0 {name=p1005 lab=G}
C {lab_pin.sym} 1100 -1160 0 1 {name=p1006 lab=VDD}
C {lab_pin.sym} 1180 -1100 0 1 {name=p1007 lab=VDD}
T {MP self-cascode bottom, unit 2} 1140 -1060 0 0 0.2 0.2 {}
