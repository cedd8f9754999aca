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
N -240 -100 -20 -100 {lab=FB}
N 20 -100 100 -100 {lab=VSS}
N 360 -100 460 -100 {lab=VCTL}
N 320 -100 240 -100 {lab=VSS}
N 320 -270 320 -200 {lab=G}
N 320 -200 320 -130 {lab=G}
N 320 -200 760 -200 {lab=G}
N 760 -200 820 -200 {lab=G}
N 820 -200 1340 -200 {lab=G}
N 20 -70 20 -20 {lab=TAIL}
N 20 -20 170 -20 {lab=TAIL}
N 170 -20 320 -20 {lab=TAIL}
N 320 -20 320 -70 {lab=TAIL}
N 170 -20 170 30 {lab=TAIL}
N -240 60 130 60 {lab=NB}
N 170 60 250 60 {lab=VSS}
N 170 90 170 200 {lab=VSS}
N -240 200 170 200 {lab=VSS}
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
T {weak inversion at 3 uA, 32 um2 for offset} -80 -150 0 1 0.2 0.2 {}
T {input pair, matched to M1} 400 -75 0 0 0.2 0.2 {}
T {mirror load, 32 um2 for offset} -120 -315 0 1 0.2 0.2 {}
T {mirror load, matched to M3} 470 -315 0 0 0.2 0.2 {}
T {6 uA tail, sets slew at MP gate} 320 45 0 0 0.2 0.2 {}
T {not used, MPD takes PDB} -220 125 0 0 0.2 0.2 {}
T {COMPENSATION} 640 100 0 0 0.4 0.4 {}
T {1.35 pF to VDD, dominant pole at MP gate} 870 -155 0 0 0.2 0.2 {}
T {5 kOhm zero near crossover, 75 deg at slow} 870 -55 0 0 0.2 0.2 {}
T {PD holds MP gate at VDD} 870 -265 0 0 0.2 0.2 {}
T {PASS DEVICE AND COPY} 760 -580 0 0 0.4 0.4 {}
T {MP self-cascode top, unit 1 of 2, 40 uA at 0.6 V} 1970 -235 0 0 0.2 0.2 {}
T {pass device MP, self-cascode bottom, unit 1 of 2} 1970 -375 0 0 0.2 0.2 {}
T {(Iv + I0)/2 into SUM, one unit of MP, ratio 1/2} 1530 -235 0 0 0.2 0.2 {}
T {Iv copy bottom, one unit} 1530 -375 0 0 0.2 0.2 {}
T {MP self-cascode top, unit 2} 2480 -235 0 0 0.2 0.2 {}
T {MP self-cascode bottom, unit 2} 2480 -375 0 0 0.2 0.2 {}
T {LOOP RESISTOR} 2000 120 0 0 0.4 0.4 {}
T {35 kOhm centers K at 14 MHz/V} 2080 -75 0 1 0.2 0.2 {}
C {ipin.sym} 460 -100 0 1 {name=p1 lab=VCTL}
C {ipin.sym} 2110 40 3 0 {name=p2 lab=VREF}
C {opin.sym} 2700 -140 0 0 {name=p3 lab=X}
C {ipin.sym} -240 -100 0 0 {name=p4 lab=FB}
C {ipin.sym} -240 60 0 0 {name=p5 lab=NB}
C {opin.sym} 1380 -100 1 0 {name=p6 lab=IV}
C {ipin.sym} -240 140 0 0 {name=p7 lab=PD}
C {ipin.sym} 960 -300 0 1 {name=p8 lab=PDB}
C {iopin.sym} -240 -420 0 1 {name=p9 lab=VDD}
C {iopin.sym} -240 200 0 1 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=M1 l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -100 0 1 {name=M2 l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -300 0 1 {name=M3 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=M4 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 60 0 0 {name=MT l=4u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 760 -140 0 0 {name=CC model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -220 0 0 {name=MPA1 l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -360 0 0 {name=MPB1 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -220 0 0 {name=MCA l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -360 0 0 {name=MCB l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2110 -60 0 0 {name=R w=1u l=134u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -300 0 1 {name=MPD l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 760 -40 0 0 {name=RZ w=1u l=19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2420 -220 0 1 {name=MPA2 l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2420 -360 0 1 {name=MPB2 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 80 -200 0 0 {name=p11 lab=D1}
C {lab_wire.sym} 420 -200 0 0 {name=p12 lab=G}
C {lab_wire.sym} 90 -20 0 0 {name=p13 lab=TAIL}
C {lab_wire.sym} 760 -105 3 0 {name=p14 lab=GZ}
C {lab_wire.sym} 1380 -315 3 0 {name=p15 lab=S2}
C {lab_wire.sym} 2100 -290 0 0 {name=p16 lab=S1}
C {lab_pin.sym} -60 -300 0 0 {name=p17 lab=VDD}
C {lab_pin.sym} 400 -300 0 1 {name=p18 lab=VDD}
C {lab_pin.sym} 100 -100 0 1 {name=p19 lab=VSS}
C {lab_pin.sym} 240 -100 0 0 {name=p20 lab=VSS}
C {lab_pin.sym} 250 60 0 1 {name=p21 lab=VSS}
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
