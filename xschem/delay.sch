v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=q0 lab=FB}
C {opin.sym} -400 40 0 0 {name=q1 lab=TC}
C {iopin.sym} -400 80 0 0 {name=q2 lab=ICH}
C {iopin.sym} -400 120 0 0 {name=q3 lab=IDIS}
C {ipin.sym} -400 160 0 0 {name=q4 lab=PD}
C {iopin.sym} -400 200 0 0 {name=q5 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=q6 lab=VSS}
N 220 250 220 280 {lab=FBB}
N 180 220 140 220 {lab=FB}
N 220 190 220 160 {lab=VDD}
N 220 220 300 220 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 220 0 0 {name=MIP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 280 0 1 {name=p1120 lab=FBB}
C {lab_pin.sym} 140 220 0 0 {name=p1121 lab=FB}
C {lab_pin.sym} 220 160 0 1 {name=p1122 lab=VDD}
C {lab_pin.sym} 300 220 0 1 {name=p1123 lab=VDD}
N 580 190 580 160 {lab=FBB}
N 540 220 500 220 {lab=FB}
N 580 250 580 280 {lab=VSS}
N 580 220 660 220 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 220 0 0 {name=MIN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 160 0 1 {name=p1124 lab=FBB}
C {lab_pin.sym} 500 220 0 0 {name=p1125 lab=FB}
C {lab_pin.sym} 580 280 0 1 {name=p1126 lab=VSS}
C {lab_pin.sym} 660 220 0 1 {name=p1127 lab=VSS}
N 940 250 940 280 {lab=TC}
N 900 220 860 220 {lab=FB}
N 940 190 940 160 {lab=ICH}
N 940 220 1020 220 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 220 0 0 {name=MPA l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 280 0 1 {name=p1128 lab=TC}
C {lab_pin.sym} 860 220 0 0 {name=p1129 lab=FB}
C {lab_pin.sym} 940 160 0 1 {name=p1130 lab=ICH}
C {lab_pin.sym} 1020 220 0 1 {name=p1131 lab=VDD}
N 1300 250 1300 280 {lab=DP}
N 1260 220 1220 220 {lab=FBB}
N 1300 190 1300 160 {lab=ICH}
N 1300 220 1380 220 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 220 0 0 {name=MPD l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 280 0 1 {name=p1132 lab=DP}
C {lab_pin.sym} 1220 220 0 0 {name=p1133 lab=FBB}
C {lab_pin.sym} 1300 160 0 1 {name=p1134 lab=ICH}
C {lab_pin.sym} 1380 220 0 1 {name=p1135 lab=VDD}
N 1660 190 1660 160 {lab=DP}
N 1620 220 1580 220 {lab=DP}
N 1660 250 1660 280 {lab=VSS}
N 1660 220 1740 220 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 220 0 0 {name=MDP l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 160 0 1 {name=p1136 lab=DP}
C {lab_pin.sym} 1580 220 0 0 {name=p1137 lab=DP}
C {lab_pin.sym} 1660 280 0 1 {name=p1138 lab=VSS}
C {lab_pin.sym} 1740 220 0 1 {name=p1139 lab=VSS}
N 2020 190 2020 160 {lab=TC}
N 1980 220 1940 220 {lab=FB}
N 2020 250 2020 280 {lab=IDIS}
N 2020 220 2100 220 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 220 0 0 {name=MNA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 160 0 1 {name=p1140 lab=TC}
C {lab_pin.sym} 1940 220 0 0 {name=p1141 lab=FB}
C {lab_pin.sym} 2020 280 0 1 {name=p1142 lab=IDIS}
C {lab_pin.sym} 2100 220 0 1 {name=p1143 lab=VSS}
N 2380 190 2380 160 {lab=DN}
N 2340 220 2300 220 {lab=FBB}
N 2380 250 2380 280 {lab=IDIS}
N 2380 220 2460 220 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2360 220 0 0 {name=MND l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 160 0 1 {name=p1144 lab=DN}
C {lab_pin.sym} 2300 220 0 0 {name=p1145 lab=FBB}
C {lab_pin.sym} 2380 280 0 1 {name=p1146 lab=IDIS}
C {lab_pin.sym} 2460 220 0 1 {name=p1147 lab=VSS}
N 2740 250 2740 280 {lab=DN}
N 2700 220 2660 220 {lab=DN}
N 2740 190 2740 160 {lab=VDD}
N 2740 220 2820 220 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 220 0 0 {name=MDN l=2u w=30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 280 0 1 {name=p1148 lab=DN}
C {lab_pin.sym} 2660 220 0 0 {name=p1149 lab=DN}
C {lab_pin.sym} 2740 160 0 1 {name=p1150 lab=VDD}
C {lab_pin.sym} 2820 220 0 1 {name=p1151 lab=VDD}
N 220 450 220 420 {lab=TC}
N 180 480 140 480 {lab=PD}
N 220 510 220 540 {lab=VSS}
N 220 480 300 480 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 480 0 0 {name=MRS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 420 0 1 {name=p1152 lab=TC}
C {lab_pin.sym} 140 480 0 0 {name=p1153 lab=PD}
C {lab_pin.sym} 220 540 0 1 {name=p1154 lab=VSS}
C {lab_pin.sym} 300 480 0 1 {name=p1155 lab=VSS}
