v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -260 -360 20 -360 {lab=VDD}
N 20 -360 420 -360 {lab=VDD}
N 420 -360 1220 -360 {lab=VDD}
N 1220 -360 1820 -360 {lab=VDD}
N 1820 -360 2320 -360 {lab=VDD}
N -260 300 20 300 {lab=VSS}
N 20 300 420 300 {lab=VSS}
N 420 300 920 300 {lab=VSS}
N 920 300 1220 300 {lab=VSS}
N 1220 300 1820 300 {lab=VSS}
N 1820 300 2320 300 {lab=VSS}
N -260 0 -60 0 {lab=S}
N -60 -120 -60 0 {lab=S}
N -60 0 -60 120 {lab=S}
N -60 -120 -20 -120 {lab=S}
N -60 120 -20 120 {lab=S}
N 20 -360 20 -150 {lab=VDD}
N 20 -90 20 0 {lab=A}
N 20 0 20 90 {lab=A}
N 20 150 20 300 {lab=VSS}
N 20 -120 100 -120 {lab=VDD}
N 20 120 100 120 {lab=VSS}
N 20 0 300 0 {lab=A}
N 300 -120 300 0 {lab=A}
N 300 0 300 120 {lab=A}
N 300 -120 380 -120 {lab=A}
N 300 120 380 120 {lab=A}
N 240 -240 380 -240 {lab=PD}
N 420 -360 420 -270 {lab=VDD}
N 420 -210 420 -150 {lab=P2}
N 420 -240 500 -240 {lab=VDD}
N 420 -120 500 -120 {lab=VDD}
N 420 -90 420 40 {lab=B}
N 420 40 420 90 {lab=B}
N 420 150 420 300 {lab=VSS}
N 420 120 500 120 {lab=VSS}
N 420 40 920 40 {lab=B}
N 920 40 920 90 {lab=B}
N 920 40 1140 40 {lab=B}
N 820 120 880 120 {lab=PD}
N 920 150 920 300 {lab=VSS}
N 920 120 1000 120 {lab=VSS}
N 1140 -120 1140 40 {lab=B}
N 1140 40 1140 120 {lab=B}
N 1140 -120 1180 -120 {lab=B}
N 1140 120 1180 120 {lab=B}
N 1220 -360 1220 -150 {lab=VDD}
N 1220 -90 1220 0 {lab=FB}
N 1220 0 1220 90 {lab=FB}
N 1220 150 1220 300 {lab=VSS}
N 1220 -120 1300 -120 {lab=VDD}
N 1220 120 1300 120 {lab=VSS}
N 1220 0 1400 0 {lab=FB}
N 1680 0 1740 0 {lab=A}
N 1740 -120 1740 0 {lab=A}
N 1740 0 1740 120 {lab=A}
N 1740 -120 1780 -120 {lab=A}
N 1740 120 1780 120 {lab=A}
N 1820 -360 1820 -150 {lab=VDD}
N 1820 -90 1820 0 {lab=C}
N 1820 0 1820 90 {lab=C}
N 1820 150 1820 300 {lab=VSS}
N 1820 -120 1900 -120 {lab=VDD}
N 1820 120 1900 120 {lab=VSS}
N 1820 0 2220 0 {lab=C}
N 2220 -120 2220 0 {lab=C}
N 2220 0 2220 120 {lab=C}
N 2220 -120 2280 -120 {lab=C}
N 2220 120 2280 120 {lab=C}
N 2320 -360 2320 -150 {lab=VDD}
N 2320 -90 2320 0 {lab=OUT}
N 2320 0 2320 90 {lab=OUT}
N 2320 150 2320 300 {lab=VSS}
N 2320 -120 2400 -120 {lab=VDD}
N 2320 120 2400 120 {lab=VSS}
N 2320 0 2640 0 {lab=OUT}
T {FIRST INVERTER} -160 -460 0 0 0.4 0.4 {}
T {first inverter pull-up} -80 -135 0 1 0.2 0.2 {}
T {first inverter, light Schmitt load} -80 105 0 1 0.2 0.2 {}
T {NOR WITH PD} 360 -460 0 0 0.4 0.4 {}
T {series PMOS, PD input} 570 -255 0 0 0.2 0.2 {}
T {series PMOS, 2x for the stack} 570 -135 0 0 0.2 0.2 {}
T {NOR with PD, FB high in power-down} 570 105 0 0 0.2 0.2 {}
T {NOR, PD input} 1010 165 0 0 0.2 0.2 {}
T {FB DRIVER} 1140 -460 0 0 0.4 0.4 {}
T {FB driver pull-up} 1370 -135 0 0 0.2 0.2 {}
T {drives both delay switches} 1370 105 0 0 0.2 0.2 {}
T {OUTPUT BUFFER} 1700 -460 0 0 0.4 0.4 {}
T {buffer stage 1 pull-up} 1970 -135 0 0 0.2 0.2 {}
T {buffer stage 1} 1970 105 0 0 0.2 0.2 {}
T {buffer stage 2 pull-up} 2470 -135 0 0 0.2 0.2 {}
T {stage 2 drives 100 fF under 1 ns} 2470 105 0 0 0.2 0.2 {}
C {ipin.sym} -260 0 0 0 {name=p1 lab=S}
C {ipin.sym} 240 -240 0 0 {name=p2 lab=PD}
C {opin.sym} 1400 0 0 0 {name=p3 lab=FB}
C {opin.sym} 2640 0 0 0 {name=p4 lab=OUT}
C {iopin.sym} -260 -360 0 1 {name=p5 lab=VDD}
C {iopin.sym} -260 300 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=N1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -120 0 0 {name=P1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 120 0 0 {name=N2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 120 0 0 {name=N2P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -120 0 0 {name=P2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -240 0 0 {name=P2P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 120 0 0 {name=N3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -120 0 0 {name=P3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 120 0 0 {name=N4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -120 0 0 {name=P4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 120 0 0 {name=N5 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -120 0 0 {name=P5 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 160 0 0 0 {name=p7 lab=A}
C {lab_wire.sym} 420 -200 3 0 {name=p8 lab=P2}
C {lab_wire.sym} 680 40 0 0 {name=p9 lab=B}
C {lab_wire.sym} 2020 0 0 0 {name=p10 lab=C}
C {lab_pin.sym} 1680 0 0 0 {name=p11 lab=A}
C {lab_pin.sym} 820 120 0 0 {name=p12 lab=PD}
C {lab_pin.sym} 100 -120 0 1 {name=p13 lab=VDD}
C {lab_pin.sym} 100 120 0 1 {name=p14 lab=VSS}
C {lab_pin.sym} 500 -240 0 1 {name=p15 lab=VDD}
C {lab_pin.sym} 500 -120 0 1 {name=p16 lab=VDD}
C {lab_pin.sym} 500 120 0 1 {name=p17 lab=VSS}
C {lab_pin.sym} 1000 120 0 1 {name=p18 lab=VSS}
C {lab_pin.sym} 1300 -120 0 1 {name=p19 lab=VDD}
C {lab_pin.sym} 1300 120 0 1 {name=p20 lab=VSS}
C {lab_pin.sym} 1900 -120 0 1 {name=p21 lab=VDD}
C {lab_pin.sym} 1900 120 0 1 {name=p22 lab=VSS}
C {lab_pin.sym} 2400 -120 0 1 {name=p23 lab=VDD}
C {lab_pin.sym} 2400 120 0 1 {name=p24 lab=VSS}
