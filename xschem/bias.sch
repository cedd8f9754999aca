v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 120 0 0 {name=p1 lab=IBIAS}
C {ipin.sym} -400 -400 0 0 {name=p2 lab=PD}
C {opin.sym} 200 -400 0 0 {name=p3 lab=PDB}
C {opin.sym} 2900 -300 0 0 {name=p4 lab=I0}
C {opin.sym} 3560 -330 0 0 {name=p7 lab=I0X}
C {iopin.sym} -400 -640 0 1 {name=p5 lab=VDD}
C {iopin.sym} -400 320 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=MPI l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=MNI l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 -640 20 -530 {}
N 20 -470 20 -400 {}
N 20 -400 20 -330 {}
N 20 -270 20 -240 {}
C {lab_pin.sym} 20 -240 0 1 {name=l12 lab=VSS}
N -60 -500 -60 -400 {}
N -60 -400 -60 -300 {}
N -60 -500 -20 -500 {}
N -60 -300 -20 -300 {}
N -400 -400 -60 -400 {}
N 20 -400 200 -400 {}
N 20 -500 130 -500 {}
C {lab_pin.sym} 130 -500 0 1 {name=l20 lab=VDD}
N 20 -300 130 -300 {}
C {lab_pin.sym} 130 -300 0 1 {name=l22 lab=VSS}
T {PD inverter, logic only} -80 -515 0 1 0.2 0.2 {}
T {PD inverter, logic only} -80 -315 0 1 0.2 0.2 {}
T {PD INVERTER} -120 -780 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MPDN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 120 20 170 {}
N 20 230 20 320 {}
N -80 200 -20 200 {}
C {lab_pin.sym} -80 200 0 0 {name=l31 lab=PD}
N 20 200 130 200 {}
C {lab_pin.sym} 130 200 0 1 {name=l33 lab=VSS}
T {PD pulls the reference gate to VSS} -100 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 200 0 0 {name=MREF1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 280 120 280 170 {}
N 240 120 240 200 {}
N 280 230 280 320 {}
N 280 200 390 200 {}
C {lab_pin.sym} 390 200 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 200 0 0 {name=MREF2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 540 120 540 170 {}
N 500 120 500 200 {}
N 540 230 540 320 {}
N 540 200 650 200 {}
C {lab_pin.sym} 650 200 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 200 0 0 {name=MREF3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 800 120 800 170 {}
N 760 120 760 200 {}
N 800 230 800 320 {}
N 800 200 910 200 {}
C {lab_pin.sym} 910 200 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 200 0 0 {name=MREF4 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1060 120 1060 170 {}
N 1020 120 1020 200 {}
N 1060 230 1060 320 {}
N 1060 200 1170 200 {}
C {lab_pin.sym} 1170 200 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 200 0 0 {name=MREF5 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1320 120 1320 170 {}
N 1280 120 1280 200 {}
N 1320 230 1320 320 {}
N 1320 200 1430 200 {}
C {lab_pin.sym} 1430 200 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 200 0 0 {name=MREF6 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1580 120 1580 170 {}
N 1540 120 1540 200 {}
N 1580 230 1580 320 {}
N 1580 200 1690 200 {}
C {lab_pin.sym} 1690 200 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 200 0 0 {name=MREF7 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1840 120 1840 170 {}
N 1800 120 1800 200 {}
N 1840 230 1840 320 {}
N 1840 200 1950 200 {}
C {lab_pin.sym} 1950 200 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 200 0 0 {name=MREF8 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2100 120 2100 170 {}
N 2060 120 2060 200 {}
N 2100 230 2100 320 {}
N 2100 200 2210 200 {}
C {lab_pin.sym} 2210 200 0 1 {name=l82 lab=VSS}
T {10 uA reference, eight units in parallel} 220 390 0 0 0.2 0.2 {}
T {REFERENCE} -100 0 0 0 0.4 0.4 {}
N -400 120 20 120 {}
N 20 120 240 120 {}
N 240 120 280 120 {}
N 280 120 500 120 {}
N 500 120 540 120 {}
N 540 120 760 120 {}
N 760 120 800 120 {}
N 800 120 1020 120 {}
N 1020 120 1060 120 {}
N 1060 120 1280 120 {}
N 1280 120 1320 120 {}
N 1320 120 1540 120 {}
N 1540 120 1580 120 {}
N 1580 120 1800 120 {}
N 1800 120 1840 120 {}
N 1840 120 2060 120 {}
N 2060 120 2100 120 {}
N 2100 120 2320 120 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 -260 0 0 {name=MS0A l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2360 -260 2470 -260 {}
C {lab_pin.sym} 2470 -260 0 1 {name=l105 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 -160 0 0 {name=MS0B l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2360 -160 2470 -160 {}
C {lab_pin.sym} 2470 -160 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 -60 0 0 {name=MS0C l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2360 -60 2470 -60 {}
C {lab_pin.sym} 2470 -60 0 1 {name=l111 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 40 0 0 {name=MS0D l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2360 40 2470 40 {}
C {lab_pin.sym} 2470 40 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 140 0 0 {name=MS0E l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2360 140 2470 140 {}
C {lab_pin.sym} 2470 140 0 1 {name=l121 lab=VSS}
T {2u/4u as MREF, fifth of six for 10 uA / 48} 2540 125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 240 0 0 {name=MS0F l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2360 240 2470 240 {}
C {lab_pin.sym} 2470 240 0 1 {name=l122 lab=VSS}
T {2u/4u as MREF, sixth of six for 10 uA / 48} 2540 225 0 0 0.2 0.2 {}
N 2360 -230 2360 -190 {}
C {lab_wire.sym} 2360 -225 3 0 {name=l116 lab=S01}
N 2360 -130 2360 -90 {}
C {lab_wire.sym} 2360 -125 3 0 {name=l118 lab=S02}
N 2360 -30 2360 10 {}
C {lab_wire.sym} 2360 -25 3 0 {name=l120 lab=S03}
N 2360 70 2360 110 {}
C {lab_wire.sym} 2360 75 3 0 {name=l123 lab=S04}
N 2360 170 2360 210 {}
C {lab_wire.sym} 2360 175 3 0 {name=l124 lab=S05}
N 2360 270 2360 320 {}
N 2320 -260 2320 -160 {}
N 2320 -160 2320 -60 {}
N 2320 -60 2320 40 {}
N 2320 40 2320 120 {}
N 2320 120 2320 140 {}
N 2320 140 2320 240 {}
T {I0 out, six units in series, 10 uA / 48} 2540 -25 0 0 0.2 0.2 {}
T {I0 REFERENCE IN EQUAL UNITS} 2540 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 -260 0 0 {name=MS1A l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3320 -260 3430 -260 {}
C {lab_pin.sym} 3430 -260 0 1 {name=l125 lab=VSS}
T {2u/4u as MREF, six in series match the I0 string} 3500 -275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 -160 0 0 {name=MS1B l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3320 -160 3430 -160 {}
C {lab_pin.sym} 3430 -160 0 1 {name=l126 lab=VSS}
T {2u/4u as MREF, second of six} 3500 -175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 -60 0 0 {name=MS1C l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3320 -60 3430 -60 {}
C {lab_pin.sym} 3430 -60 0 1 {name=l127 lab=VSS}
T {2u/4u as MREF, third of six} 3500 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 40 0 0 {name=MS1D l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3320 40 3430 40 {}
C {lab_pin.sym} 3430 40 0 1 {name=l128 lab=VSS}
T {2u/4u as MREF, fourth of six} 3500 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 140 0 0 {name=MS1E l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3320 140 3430 140 {}
C {lab_pin.sym} 3430 140 0 1 {name=l129 lab=VSS}
T {2u/4u as MREF, fifth of six} 3500 125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 240 0 0 {name=MS1F l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3320 240 3430 240 {}
C {lab_pin.sym} 3430 240 0 1 {name=l130 lab=VSS}
T {2u/4u as MREF, sixth of six} 3500 225 0 0 0.2 0.2 {}
N 3320 -230 3320 -190 {}
C {lab_wire.sym} 3320 -225 3 0 {name=l131 lab=S11}
N 3320 -130 3320 -90 {}
C {lab_wire.sym} 3320 -125 3 0 {name=l132 lab=S12}
N 3320 -30 3320 10 {}
C {lab_wire.sym} 3320 -25 3 0 {name=l133 lab=S13}
N 3320 70 3320 110 {}
C {lab_wire.sym} 3320 75 3 0 {name=l134 lab=S14}
N 3320 170 3320 210 {}
C {lab_wire.sym} 3320 175 3 0 {name=l135 lab=S15}
N 3320 270 3320 320 {}
N 3280 -260 3280 -160 {}
N 3280 -160 3280 -60 {}
N 3280 -60 3280 40 {}
N 3280 40 3280 140 {}
N 3280 140 3280 240 {}
N 3180 -260 3280 -260 {}
C {lab_pin.sym} 3180 -260 0 0 {name=l136 lab=IBIAS}
N 3320 -330 3320 -290 {}
N 3320 -330 3560 -330 {}
T {I0 SINK AT X} 3200 -560 0 0 0.4 0.4 {}
T {sinks I0 from the forced node, so the pass device carries Iv + I0} 3200 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 -540 0 1 {name=MD0B l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 -400 0 1 {name=MD0A l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2580 -540 0 0 {name=MO0B l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2580 -400 0 0 {name=MO0A l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2360 -640 2360 -570 {}
N 2360 -510 2360 -430 {}
C {lab_wire.sym} 2360 -495 3 0 {name=l134 lab=PC0}
N 2600 -640 2600 -570 {}
N 2600 -510 2600 -430 {}
C {lab_wire.sym} 2600 -495 3 0 {name=l137 lab=PC1}
N 2360 -540 2250 -540 {}
C {lab_pin.sym} 2250 -540 0 0 {name=l139 lab=VDD}
N 2600 -540 2710 -540 {}
C {lab_pin.sym} 2710 -540 0 1 {name=l141 lab=VDD}
N 2360 -400 2250 -400 {}
C {lab_pin.sym} 2250 -400 0 0 {name=l143 lab=VDD}
N 2600 -400 2710 -400 {}
C {lab_pin.sym} 2710 -400 0 1 {name=l145 lab=VDD}
N 2400 -540 2400 -470 {}
N 2400 -470 2400 -400 {}
N 2400 -400 2400 -330 {}
N 2560 -540 2560 -470 {}
N 2560 -470 2560 -400 {}
N 2400 -470 2560 -470 {}
N 2360 -370 2360 -330 {}
N 2360 -330 2360 -290 {}
N 2360 -330 2400 -330 {}
N 2600 -370 2600 -300 {}
N 2600 -300 2900 -300 {}
T {I0 diode, self-cascode bottom} 2190 -555 0 1 0.2 0.2 {}
T {I0 diode, self-cascode top} 2190 -415 0 1 0.2 0.2 {}
T {I0 output, self-cascode bottom} 2780 -555 0 0 0.2 0.2 {}
T {I0 output, self-cascode top} 2780 -415 0 0 0.2 0.2 {}
T {I0 SOURCE} 1740 -780 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -400 0 0 {name=MPD0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1820 -640 1820 -430 {}
N 1820 -370 1820 -330 {}
N 1820 -330 2360 -330 {}
C {lab_wire.sym} 2090 -330 0 0 {name=l166 lab=PB0}
N 1720 -400 1780 -400 {}
C {lab_pin.sym} 1720 -400 0 0 {name=l168 lab=PDB}
N 1820 -400 1930 -400 {}
C {lab_pin.sym} 1930 -400 0 1 {name=l170 lab=VDD}
T {PD pulls the I0 gate to VDD} 1780 -445 0 1 0.2 0.2 {}
N -400 -640 20 -640 {}
N 20 -640 1820 -640 {}
N 1820 -640 2360 -640 {}
N 2360 -640 2600 -640 {}
N -400 320 20 320 {}
N 20 320 280 320 {}
N 280 320 540 320 {}
N 540 320 800 320 {}
N 800 320 1060 320 {}
N 1060 320 1320 320 {}
N 1320 320 1580 320 {}
N 1580 320 1840 320 {}
N 1840 320 2100 320 {}
N 2100 320 2360 320 {}
N 2360 320 3320 320 {}
