v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -300 20 -270 {lab=VDD}
N -140 -300 20 -300 {lab=VDD}
N 20 -210 20 -180 {lab=P1}
N 20 -180 20 -150 {lab=P1}
N 20 -90 20 0 {lab=OUT}
N 20 0 20 90 {lab=OUT}
N 20 150 20 180 {lab=N1}
N 20 180 20 210 {lab=N1}
N 20 270 20 300 {lab=VSS}
N -140 300 20 300 {lab=VSS}
N 20 -240 60 -240 {lab=VDD}
N 20 -120 60 -120 {lab=VDD}
N 20 120 60 120 {lab=VSS}
N 20 240 60 240 {lab=VSS}
N -140 0 -60 0 {lab=IN}
N -60 -240 -60 -120 {lab=IN}
N -60 -120 -60 0 {lab=IN}
N -60 0 -60 120 {lab=IN}
N -60 120 -60 240 {lab=IN}
N -60 -240 -20 -240 {lab=IN}
N -60 -120 -20 -120 {lab=IN}
N -60 120 -20 120 {lab=IN}
N -60 240 -20 240 {lab=IN}
N 20 -180 220 -180 {lab=P1}
N 220 -120 220 -90 {lab=VSS}
N 220 -150 260 -150 {lab=VDD}
N 20 0 180 0 {lab=OUT}
N 180 0 400 0 {lab=OUT}
N 180 -150 180 0 {lab=OUT}
N 180 0 180 150 {lab=OUT}
N 20 180 220 180 {lab=N1}
N 220 90 220 120 {lab=VDD}
N 220 150 260 150 {lab=VSS}
T {INPUT STACK} -240 -380 0 0 0.4 0.4 {}
T {input, 2x NMOS for weaker PMOS} -80 -255 0 1 0.2 0.2 {}
T {input, same as P1} -80 -135 0 1 0.2 0.2 {}
T {input, same as N1} -80 105 0 1 0.2 0.2 {}
T {input, minimum size, beta ratio 1/4} -80 225 0 1 0.2 0.2 {}
T {FEEDBACK} 240 -380 0 0 0.4 0.4 {}
T {feedback 4x, lower threshold} 280 -215 0 0 0.2 0.2 {}
T {near 0.24 VDD} 280 -195 0 0 0.2 0.2 {}
T {feedback 4x, upper threshold} 280 185 0 0 0.2 0.2 {}
T {near 0.75 VDD} 280 205 0 0 0.2 0.2 {}
C {ipin.sym} -140 0 0 0 {name=p1 lab=IN}
C {opin.sym} 400 0 0 0 {name=p2 lab=OUT}
C {iopin.sym} -140 -300 0 0 {name=p3 lab=VDD}
C {iopin.sym} -140 300 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=N1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=N2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -240 0 0 {name=P1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -120 0 0 {name=P2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 150 0 0 {name=N3 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -150 0 0 {name=P3 l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -240 0 1 {name=p7 lab=VDD}
C {lab_pin.sym} 60 -120 0 1 {name=p8 lab=VDD}
C {lab_pin.sym} 60 120 0 1 {name=p9 lab=VSS}
C {lab_pin.sym} 60 240 0 1 {name=p10 lab=VSS}
C {lab_pin.sym} 220 -90 0 1 {name=p11 lab=VSS}
C {lab_pin.sym} 260 -150 0 1 {name=p12 lab=VDD}
C {lab_pin.sym} 220 90 0 1 {name=p13 lab=VDD}
C {lab_pin.sym} 260 150 0 1 {name=p14 lab=VSS}
