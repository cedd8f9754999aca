v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -540 0 -460 0 {lab=FB}
N -460 -60 -460 0 {lab=FB}
N -460 0 -460 60 {lab=FB}
N -460 -60 -420 -60 {lab=FB}
N -460 60 -420 60 {lab=FB}
N -540 -300 -380 -300 {lab=VDD}
N -380 -300 -380 -90 {lab=VDD}
N -380 -30 -380 0 {lab=FBB}
N -380 0 -380 30 {lab=FBB}
N -380 0 -280 0 {lab=FBB}
N -380 90 -380 300 {lab=VSS}
N -540 300 -380 300 {lab=VSS}
N -380 -60 -300 -60 {lab=VDD}
N -380 60 -300 60 {lab=VSS}
N 160 -330 160 -270 {lab=ICH}
N 20 -270 160 -270 {lab=ICH}
N 160 -270 300 -270 {lab=ICH}
N 20 -270 20 -230 {lab=ICH}
N 300 -270 300 -230 {lab=ICH}
N -60 -200 -20 -200 {lab=FBB}
N 20 -200 100 -200 {lab=VDD}
N 20 -170 -30 -170 {lab=DP}
N -30 -170 -80 -170 {lab=DP}
N -80 -170 -120 -170 {lab=DP}
N -80 -170 -80 -140 {lab=DP}
N -120 -110 -120 -80 {lab=VSS}
N -200 -140 -120 -140 {lab=VSS}
N 220 -200 260 -200 {lab=FB}
N 220 -200 220 0 {lab=FB}
N 220 0 220 200 {lab=FB}
N 220 200 260 200 {lab=FB}
N 300 -200 380 -200 {lab=VDD}
N 300 -170 300 0 {lab=TC}
N 300 0 300 170 {lab=TC}
N 300 0 500 0 {lab=TC}
N 500 0 640 0 {lab=TC}
N 500 0 500 30 {lab=TC}
N 420 60 460 60 {lab=PD}
N 500 90 500 120 {lab=VSS}
N 500 60 580 60 {lab=VSS}
N 300 200 380 200 {lab=VSS}
N -60 200 -20 200 {lab=FBB}
N 20 200 100 200 {lab=VSS}
N 20 170 -30 170 {lab=DN}
N -30 170 -80 170 {lab=DN}
N -80 170 -120 170 {lab=DN}
N -80 140 -80 170 {lab=DN}
N -120 80 -120 110 {lab=VDD}
N -200 140 -120 140 {lab=VDD}
N 20 230 20 270 {lab=IDIS}
N 300 230 300 270 {lab=IDIS}
N 20 270 160 270 {lab=IDIS}
N 160 270 300 270 {lab=IDIS}
N 160 270 160 330 {lab=IDIS}
T {INVERTER} -520 -380 0 0 0.4 0.4 {}
T {2x MIN, PMOS mobility} -480 -125 0 0 0.2 0.2 {}
T {light load on FB} -480 105 0 0 0.2 0.2 {}
T {CHARGE STEERING} -20 -420 0 0 0.4 0.4 {}
T {drop small at top Ic} 320 -150 0 0 0.2 0.2 {}
T {same as MPA} 40 -150 0 0 0.2 0.2 {}
T {sized for largest Ic} -140 -230 0 1 0.2 0.2 {}
T {DISCHARGE STEERING} -20 400 0 0 0.4 0.4 {}
T {half MPA, NMOS mobility} 320 245 0 0 0.2 0.2 {}
T {same as MNA} 40 245 0 0 0.2 0.2 {}
T {sized for largest Ic} -140 215 0 1 0.2 0.2 {}
T {RESET} 440 -80 0 0 0.4 0.4 {}
T {tc to VSS in power-down} 520 140 0 0 0.2 0.2 {}
C {ipin.sym} -540 0 0 0 {name=p1 lab=FB}
C {opin.sym} 640 0 0 0 {name=p2 lab=TC}
C {iopin.sym} 160 -330 3 0 {name=p3 lab=ICH}
C {iopin.sym} 160 330 1 0 {name=p4 lab=IDIS}
C {ipin.sym} 420 60 0 0 {name=p5 lab=PD}
C {iopin.sym} -540 -300 0 1 {name=p6 lab=VDD}
C {iopin.sym} -540 300 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -60 0 0 {name=MIP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 60 0 0 {name=MIN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -200 0 0 {name=MPA l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MPD l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -140 0 1 {name=MDP l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 200 0 0 {name=MNA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MND l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 140 0 1 {name=MDN l=2u w=30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 60 0 0 {name=MRS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 0 0 1 {name=p8 lab=FBB}
C {lab_pin.sym} -300 -60 0 1 {name=p9 lab=VDD}
C {lab_pin.sym} -300 60 0 1 {name=p10 lab=VSS}
C {lab_pin.sym} -60 -200 0 0 {name=p11 lab=FBB}
C {lab_pin.sym} 100 -200 0 1 {name=p12 lab=VDD}
C {lab_wire.sym} -30 -170 0 0 {name=p13 lab=DP}
C {lab_pin.sym} -120 -80 0 1 {name=p14 lab=VSS}
C {lab_pin.sym} -200 -140 0 0 {name=p15 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=p16 lab=FB}
C {lab_pin.sym} 380 -200 0 1 {name=p17 lab=VDD}
C {lab_pin.sym} 500 120 0 1 {name=p18 lab=VSS}
C {lab_pin.sym} 580 60 0 1 {name=p19 lab=VSS}
C {lab_pin.sym} 380 200 0 1 {name=p20 lab=VSS}
C {lab_pin.sym} -60 200 0 0 {name=p21 lab=FBB}
C {lab_pin.sym} 100 200 0 1 {name=p22 lab=VSS}
C {lab_wire.sym} -30 170 0 0 {name=p23 lab=DN}
C {lab_pin.sym} -120 80 0 1 {name=p24 lab=VDD}
C {lab_pin.sym} -200 140 0 0 {name=p25 lab=VDD}
