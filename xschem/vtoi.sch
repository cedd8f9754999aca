v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -240 -420 20 -420 {lab=VDD}
N 20 -420 320 -420 {lab=VDD}
N 320 -420 820 -420 {lab=VDD}
N 20 -420 20 -330 {lab=VDD}
N 320 -420 320 -330 {lab=VDD}
N 20 -300 -60 -300 {lab=VDD}
N 320 -300 400 -300 {lab=VDD}
N 60 -300 140 -300 {lab=D1}
N 140 -300 280 -300 {lab=D1}
N 140 -300 140 -200 {lab=D1}
N 20 -270 20 -200 {lab=D1}
N 20 -200 140 -200 {lab=D1}
N 20 -200 20 -130 {lab=D1}
N -60 -100 -20 -100 {lab=VCL}
N 20 -100 100 -100 {lab=VSS}
N 360 -100 420 -100 {lab=VCL}
N 320 -100 240 -100 {lab=VSS}
N 20 -70 20 -10 {lab=D6}
N -240 20 -20 20 {lab=FB}
N 20 20 100 20 {lab=VSS}
N 140 -200 140 -70 {lab=D1}
N 80 -40 100 -40 {lab=FB}
N 140 -40 180 -40 {lab=VSS}
N 140 -10 320 -10 {lab=D2}
N 320 -70 320 -10 {lab=D2}
N 360 20 460 20 {lab=VCTL}
N 320 20 240 20 {lab=VSS}
N 320 -270 320 -200 {lab=G}
N 320 -200 320 -130 {lab=G}
N 320 -200 760 -200 {lab=G}
N 760 -200 820 -200 {lab=G}
N 820 -200 1340 -200 {lab=G}
N 20 50 20 100 {lab=TAIL}
N 20 100 170 100 {lab=TAIL}
N 170 100 320 100 {lab=TAIL}
N 320 100 320 50 {lab=TAIL}
N 170 100 170 150 {lab=TAIL}
N -240 180 130 180 {lab=NB}
N 170 180 250 180 {lab=VSS}
N 170 210 170 320 {lab=VSS}
N -240 320 170 320 {lab=VSS}
N 760 -200 760 -170 {lab=G}
N 760 -110 760 -70 {lab=GZ}
N 760 -10 760 20 {lab=VDD}
N 820 -420 820 -330 {lab=VDD}
N 820 -270 820 -200 {lab=G}
N 820 -300 740 -300 {lab=VDD}
N 860 -300 960 -300 {lab=PDB}
N 1340 -500 1780 -500 {lab=G}
N 1780 -500 2440 -500 {lab=G}
N 1340 -500 1340 -360 {lab=G}
N 1340 -360 1340 -220 {lab=G}
N 1340 -220 1340 -200 {lab=G}
N 1380 -390 1380 -420 {lab=VDD}
N 1380 -330 1380 -250 {lab=S2}
N 1380 -190 1380 -100 {lab=IV}
N 1380 -360 1460 -360 {lab=VDD}
N 1380 -220 1460 -220 {lab=VDD}
N 1780 -500 1780 -360 {lab=G}
N 1780 -360 1780 -220 {lab=G}
N 1820 -390 1820 -420 {lab=VDD}
N 1820 -330 1820 -290 {lab=S1}
N 1820 -290 1820 -250 {lab=S1}
N 1820 -360 1900 -360 {lab=VDD}
N 1820 -220 1900 -220 {lab=VDD}
N 2440 -500 2440 -360 {lab=G}
N 2440 -360 2440 -220 {lab=G}
N 2400 -390 2400 -420 {lab=VDD}
N 2400 -330 2400 -290 {lab=S1}
N 2400 -290 2400 -250 {lab=S1}
N 2400 -360 2320 -360 {lab=VDD}
N 2400 -220 2320 -220 {lab=VDD}
N 1820 -290 2400 -290 {lab=S1}
N 1820 -190 1820 -140 {lab=X}
N 2400 -190 2400 -140 {lab=X}
N 1820 -140 2110 -140 {lab=X}
N 2110 -140 2400 -140 {lab=X}
N 2400 -140 2700 -140 {lab=X}
N 2110 -140 2110 -90 {lab=X}
N 2110 -30 2110 40 {lab=VREF}
T {ERROR AMPLIFIER} -200 -560 0 0 0.4 0.4 {}
T {weak inversion at 2 uA, 32 um2 for offset} -80 -30 0 1 0.2 0.2 {}
T {input pair, matched to M1} 400 45 0 0 0.2 0.2 {}
T {cascode matched to M5, so VCL moves both drains alike} -80 -150 0 1 0.2 0.2 {}
T {cascode, limits M2 to VCL above the range, short for a high pole at D2} 400 -85 0 0 0.2 0.2 {}
T {clamp, steers M2's current to D1 once FB nears VCL,
a quarter of M5 so it stays off at 2.4 V when hot} 200 -55 0 0 0.2 0.2 {}
T {mirror load, 32 um2 for offset} -120 -315 0 1 0.2 0.2 {}
T {mirror load, matched to M3} 470 -315 0 0 0.2 0.2 {}
T {3.8 uA tail, sets slew at MP gate} 320 165 0 0 0.2 0.2 {}
T {not used, MPD takes PDB} -220 245 0 0 0.2 0.2 {}
T {COMPENSATION} 640 100 0 0 0.4 0.4 {}
T {1.35 pF to VDD, dominant pole at MP gate} 870 -155 0 0 0.2 0.2 {}
T {5 kOhm zero near crossover, 66 deg or more at the three corners} 870 -55 0 0 0.2 0.2 {}
T {PD holds MP gate at VDD} 870 -265 0 0 0.2 0.2 {}
T {PASS DEVICE AND COPY} 760 -580 0 0 0.4 0.4 {}
T {MP self-cascode top, unit 1 of 2, 40 uA at 0.6 V} 1970 -235 0 0 0.2 0.2 {}
T {pass device MP, self-cascode bottom, unit 1 of 2} 1970 -375 0 0 0.2 0.2 {}
T {(Iv + I0)/2 into SUM, one unit of MP, ratio 1/2} 1530 -235 0 0 0.2 0.2 {}
T {Iv copy bottom, one unit} 1530 -375 0 0 0.2 0.2 {}
T {MP self-cascode top, unit 2} 2480 -235 0 0 0.2 0.2 {}
T {MP self-cascode bottom, unit 2} 2480 -375 0 0 0.2 0.2 {}
T {LOOP RESISTOR} 2000 120 0 0 0.4 0.4 {}
T {35.8 kOhm, 139 um: equal margins for K
at ff -40 C 3.0 V and ss 105 C 3.6 V} 2080 -75 0 1 0.2 0.2 {}
C {ipin.sym} 460 20 0 1 {name=p1 lab=VCTL}
C {ipin.sym} 2110 40 3 0 {name=p2 lab=VREF}
C {opin.sym} 2700 -140 0 0 {name=p3 lab=X}
C {ipin.sym} -240 20 0 0 {name=p4 lab=FB}
C {ipin.sym} -240 180 0 0 {name=p5 lab=NB}
C {opin.sym} 1380 -100 1 0 {name=p6 lab=IV}
C {ipin.sym} -240 260 0 0 {name=p7 lab=PD}
C {ipin.sym} 960 -300 0 1 {name=p8 lab=PDB}
C {iopin.sym} -240 -420 0 1 {name=p9 lab=VDD}
C {iopin.sym} -240 320 0 1 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 20 0 0 {name=M1 l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 20 0 1 {name=M2 l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=M6 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -100 0 1 {name=M5 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 -40 0 0 {name=M7 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -300 0 1 {name=M3 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=M4 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 180 0 0 {name=MT l=4u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 760 -140 0 0 {name=CC model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -220 0 0 {name=MPA1 l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -360 0 0 {name=MPB1 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -220 0 0 {name=MCA l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -360 0 0 {name=MCB l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2110 -60 0 0 {name=R w=1u l=139u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -300 0 1 {name=MPD l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 760 -40 0 0 {name=RZ w=1u l=19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2420 -220 0 1 {name=MPA2 l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2420 -360 0 1 {name=MPB2 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 80 -200 0 0 {name=p11 lab=D1}
C {lab_wire.sym} 420 -200 0 0 {name=p12 lab=G}
C {lab_wire.sym} 90 100 0 0 {name=p13 lab=TAIL}
C {lab_wire.sym} 20 -40 0 0 {name=p33 lab=D6}
C {lab_wire.sym} 230 -10 0 0 {name=p34 lab=D2}
C {lab_wire.sym} 760 -105 3 0 {name=p14 lab=GZ}
C {lab_wire.sym} 1380 -315 3 0 {name=p15 lab=S2}
C {lab_wire.sym} 2100 -290 0 0 {name=p16 lab=S1}
C {lab_pin.sym} -60 -300 0 0 {name=p17 lab=VDD}
C {lab_pin.sym} 400 -300 0 1 {name=p18 lab=VDD}
C {lab_pin.sym} 100 -100 0 1 {name=p19 lab=VSS}
C {lab_pin.sym} 240 -100 0 0 {name=p20 lab=VSS}
C {lab_pin.sym} 250 180 0 1 {name=p21 lab=VSS}
C {lab_pin.sym} -60 -100 0 0 {name=p35 lab=VCL}
C {lab_pin.sym} 420 -100 0 1 {name=p36 lab=VCL}
C {lab_pin.sym} 100 20 0 1 {name=p37 lab=VSS}
C {lab_pin.sym} 240 20 0 0 {name=p38 lab=VSS}
C {lab_pin.sym} 80 -40 0 0 {name=p39 lab=FB}
C {lab_pin.sym} 180 -40 0 1 {name=p40 lab=VSS}
C {lab_pin.sym} 740 -300 0 0 {name=p22 lab=VDD}
C {lab_pin.sym} 760 20 0 1 {name=p32 lab=VDD}
C {lab_pin.sym} 1380 -420 0 1 {name=p23 lab=VDD}
C {lab_pin.sym} 1460 -360 0 1 {name=p24 lab=VDD}
C {lab_pin.sym} 1460 -220 0 1 {name=p25 lab=VDD}
C {lab_pin.sym} 1820 -420 0 1 {name=p26 lab=VDD}
C {lab_pin.sym} 1900 -360 0 1 {name=p27 lab=VDD}
C {lab_pin.sym} 1900 -220 0 1 {name=p28 lab=VDD}
C {lab_pin.sym} 2400 -420 0 0 {name=p29 lab=VDD}
C {lab_pin.sym} 2320 -360 0 0 {name=p30 lab=VDD}
C {lab_pin.sym} 2320 -220 0 0 {name=p31 lab=VDD}
N 780 300 780 270 {lab=VDD}
N 780 330 830 330 {lab=VDD}
N 740 330 700 330 {lab=PB}
N 700 330 700 380 {lab=PB}
N 700 380 780 380 {lab=PB}
N 780 360 780 380 {lab=PB}
N 780 380 780 410 {lab=PB}
N 780 380 880 380 {lab=PB}
N 880 380 880 330 {lab=PB}
N 880 330 940 330 {lab=PB}
N 980 300 980 270 {lab=VDD}
N 980 330 1030 330 {lab=VDD}
N 980 360 980 420 {lab=VCL}
N 1120 300 1120 270 {lab=VDD}
N 1120 330 1170 330 {lab=VDD}
N 1060 330 1080 330 {lab=PDB}
N 1120 360 1120 420 {lab=VCL}
N 940 420 980 420 {lab=VCL}
N 980 420 1120 420 {lab=VCL}
N 1120 420 1200 420 {lab=VCL}
N 980 420 980 450 {lab=VCL}
N 940 420 940 480 {lab=VCL}
N 980 480 1030 480 {lab=VSS}
N 980 510 980 540 {lab=RS}
N 900 570 940 570 {lab=PDB}
N 980 570 1030 570 {lab=VSS}
N 980 600 980 630 {lab=VREF}
N 700 440 740 440 {lab=PDB}
N 780 440 830 440 {lab=VSS}
N 780 470 780 500 {lab=RB}
N 700 530 740 530 {lab=VREF}
N 780 530 830 530 {lab=VSS}
N 780 560 780 590 {lab=VSS}
T {CLAMP REFERENCE} 640 200 0 0 0.4 0.4 {}
T {mirror diode, matched to MPC} 690 315 0 1 0.2 0.2 {}
T {PD cuts the reference current} 690 425 0 1 0.2 0.2 {}
T {reference, VREF on its gate, short for about 1 uA so VCL settles by 0.6 us} 690 515 0 1 0.2 0.2 {}
T {0.7 of the reference into MRA, holds VCL at 2.59 to 2.63 V} 1040 375 0 0 0.2 0.2 {}
T {PD holds VCL at VDD, so the OTA wakes unclamped} 1180 300 0 0 0.2 0.2 {}
T {matched to MRB but sourced on VREF: VCL = 2 VREF plus its
body effect (about 0.3 V at every corner), less about 0.1 V for 0.7 of the current} 1040 465 0 0 0.2 0.2 {}
T {PD cuts MRA off VREF} 1040 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 330 0 0 {name=MPB l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 330 0 0 {name=MPC l=2u w=2.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 330 0 0 {name=MRH l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 440 0 0 {name=MRS1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 530 0 0 {name=MRB l=5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 480 0 0 {name=MRA l=5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 570 0 0 {name=MRS2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 780 490 0 0 {name=p41 lab=RB}
C {lab_wire.sym} 980 530 0 0 {name=p42 lab=RS}
C {lab_wire.sym} 830 380 0 0 {name=p43 lab=PB}
C {lab_pin.sym} 780 270 0 1 {name=p44 lab=VDD}
C {lab_pin.sym} 830 330 0 1 {name=p45 lab=VDD}
C {lab_pin.sym} 980 270 0 1 {name=p46 lab=VDD}
C {lab_pin.sym} 1030 330 0 1 {name=p47 lab=VDD}
C {lab_pin.sym} 1120 270 0 1 {name=p48 lab=VDD}
C {lab_pin.sym} 1170 330 0 1 {name=p49 lab=VDD}
C {lab_pin.sym} 1060 330 0 0 {name=p50 lab=PDB}
C {lab_pin.sym} 1200 420 0 1 {name=p51 lab=VCL}
C {lab_pin.sym} 1030 480 0 1 {name=p52 lab=VSS}
C {lab_pin.sym} 900 570 0 0 {name=p53 lab=PDB}
C {lab_pin.sym} 1030 570 0 1 {name=p54 lab=VSS}
C {lab_pin.sym} 980 630 0 1 {name=p55 lab=VREF}
C {lab_pin.sym} 700 440 0 0 {name=p56 lab=PDB}
C {lab_pin.sym} 830 440 0 1 {name=p57 lab=VSS}
C {lab_pin.sym} 700 530 0 0 {name=p58 lab=VREF}
C {lab_pin.sym} 830 530 0 1 {name=p59 lab=VSS}
C {lab_pin.sym} 780 590 0 1 {name=p60 lab=VSS}
