v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 410 20 380 {lab=N1}
N -20 440 -60 440 {lab=IN}
N 20 470 20 500 {lab=VSS}
N 20 440 100 440 {lab=VSS}
N 20 190 20 160 {lab=OUT}
N -20 220 -60 220 {lab=IN}
N 20 250 20 280 {lab=N1}
N 20 220 100 220 {lab=VSS}
N 20 -410 20 -380 {lab=P1}
N -20 -440 -60 -440 {lab=IN}
N 20 -470 20 -500 {lab=VDD}
N 20 -440 100 -440 {lab=VDD}
N 20 -190 20 -160 {lab=OUT}
N -20 -220 -60 -220 {lab=IN}
N 20 -250 20 -280 {lab=P1}
N 20 -220 100 -220 {lab=VDD}
N 380 190 380 160 {lab=VDD}
N 340 220 300 220 {lab=OUT}
N 380 250 380 280 {lab=N1}
N 380 220 460 220 {lab=VSS}
N 380 -190 380 -160 {lab=VSS}
N 340 -220 300 -220 {lab=OUT}
N 380 -250 380 -280 {lab=P1}
N 380 -220 460 -220 {lab=VDD}
T {INPUT STACK} -80 -550 0 0 0.4 0.4 {}
T {input, minimum size, beta ratio 1/4} -60 515 0 0 0.2 0.2 {}
T {input, same as N1} -60 295 0 0 0.2 0.2 {}
T {input, 2x NMOS for weaker PMOS} -60 -365 0 0 0.2 0.2 {}
T {input, same as P1} -60 -145 0 0 0.2 0.2 {}
T {FEEDBACK} 280 -330 0 0 0.4 0.4 {}
T {feedback 4x, upper threshold near 0.75 VDD} 300 295 0 0 0.2 0.2 {}
T {feedback 4x, lower threshold near 0.24 VDD} 300 -145 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {opin.sym} 720 0 0 0 {name=p2 lab=OUT}
C {iopin.sym} -420 -500 0 0 {name=p3 lab=VDD}
C {iopin.sym} -420 -470 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=N1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=N2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -440 0 0 {name=P1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -220 0 0 {name=P2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 220 0 0 {name=N3 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -220 0 0 {name=P3 l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 380 0 1 {name=p5 lab=N1}
C {lab_pin.sym} -60 440 0 0 {name=p6 lab=IN}
C {lab_pin.sym} 20 500 0 1 {name=p7 lab=VSS}
C {lab_pin.sym} 100 440 0 1 {name=p8 lab=VSS}
C {lab_pin.sym} 20 160 0 1 {name=p9 lab=OUT}
C {lab_pin.sym} -60 220 0 0 {name=p10 lab=IN}
C {lab_pin.sym} 20 280 0 1 {name=p11 lab=N1}
C {lab_pin.sym} 100 220 0 1 {name=p12 lab=VSS}
C {lab_pin.sym} 20 -380 0 1 {name=p13 lab=P1}
C {lab_pin.sym} -60 -440 0 0 {name=p14 lab=IN}
C {lab_pin.sym} 20 -500 0 1 {name=p15 lab=VDD}
C {lab_pin.sym} 100 -440 0 1 {name=p16 lab=VDD}
C {lab_pin.sym} 20 -160 0 1 {name=p17 lab=OUT}
C {lab_pin.sym} -60 -220 0 0 {name=p18 lab=IN}
C {lab_pin.sym} 20 -280 0 1 {name=p19 lab=P1}
C {lab_pin.sym} 100 -220 0 1 {name=p20 lab=VDD}
C {lab_pin.sym} 380 160 0 1 {name=p21 lab=VDD}
C {lab_pin.sym} 300 220 0 0 {name=p22 lab=OUT}
C {lab_pin.sym} 380 280 0 1 {name=p23 lab=N1}
C {lab_pin.sym} 460 220 0 1 {name=p24 lab=VSS}
C {lab_pin.sym} 380 -160 0 1 {name=p25 lab=VSS}
C {lab_pin.sym} 300 -220 0 0 {name=p26 lab=OUT}
C {lab_pin.sym} 380 -280 0 1 {name=p27 lab=P1}
C {lab_pin.sym} 460 -220 0 1 {name=p28 lab=VDD}
