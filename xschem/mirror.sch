v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=q0 lab=SUM}
C {opin.sym} -400 40 0 0 {name=q1 lab=ICH}
C {opin.sym} -400 80 0 0 {name=q2 lab=IDIS}
C {ipin.sym} -400 120 0 0 {name=q3 lab=PD}
C {ipin.sym} -400 160 0 0 {name=q4 lab=PDB}
C {iopin.sym} -400 200 0 0 {name=q5 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=q6 lab=VSS}
N 220 190 220 160 {lab=SUM}
N 180 220 140 220 {lab=SUM}
N 220 250 220 280 {lab=N1}
N 220 220 300 220 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 220 0 0 {name=MS1A l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 160 0 1 {name=p1000 lab=SUM}
C {lab_pin.sym} 140 220 0 0 {name=p1001 lab=SUM}
C {lab_pin.sym} 220 280 0 1 {name=p1002 lab=N1}
C {lab_pin.sym} 300 220 0 1 {name=p1003 lab=VSS}
N 580 190 580 160 {lab=SUM}
N 540 220 500 220 {lab=SUM}
N 580 250 580 280 {lab=N1}
N 580 220 660 220 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 220 0 0 {name=MS2A l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 160 0 1 {name=p1004 lab=SUM}
C {lab_pin.sym} 500 220 0 0 {name=p1005 lab=SUM}
C {lab_pin.sym} 580 280 0 1 {name=p1006 lab=N1}
C {lab_pin.sym} 660 220 0 1 {name=p1007 lab=VSS}
N 940 190 940 160 {lab=N1}
N 900 220 860 220 {lab=SUM}
N 940 250 940 280 {lab=VSS}
N 940 220 1020 220 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 220 0 0 {name=MS1B l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 160 0 1 {name=p1008 lab=N1}
C {lab_pin.sym} 860 220 0 0 {name=p1009 lab=SUM}
C {lab_pin.sym} 940 280 0 1 {name=p1010 lab=VSS}
C {lab_pin.sym} 1020 220 0 1 {name=p1011 lab=VSS}
N 1300 190 1300 160 {lab=N1}
N 1260 220 1220 220 {lab=SUM}
N 1300 250 1300 280 {lab=VSS}
N 1300 220 1380 220 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 220 0 0 {name=MS2B l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 160 0 1 {name=p1012 lab=N1}
C {lab_pin.sym} 1220 220 0 0 {name=p1013 lab=SUM}
C {lab_pin.sym} 1300 280 0 1 {name=p1014 lab=VSS}
C {lab_pin.sym} 1380 220 0 1 {name=p1015 lab=VSS}
N 1660 190 1660 160 {lab=VP}
N 1620 220 1580 220 {lab=SUM}
N 1660 250 1660 280 {lab=N2}
N 1660 220 1740 220 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 220 0 0 {name=MK1A l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 160 0 1 {name=p1016 lab=VP}
C {lab_pin.sym} 1580 220 0 0 {name=p1017 lab=SUM}
C {lab_pin.sym} 1660 280 0 1 {name=p1018 lab=N2}
C {lab_pin.sym} 1740 220 0 1 {name=p1019 lab=VSS}
N 2020 190 2020 160 {lab=VP}
N 1980 220 1940 220 {lab=SUM}
N 2020 250 2020 280 {lab=N2}
N 2020 220 2100 220 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 220 0 0 {name=MK2A l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 160 0 1 {name=p1020 lab=VP}
C {lab_pin.sym} 1940 220 0 0 {name=p1021 lab=SUM}
C {lab_pin.sym} 2020 280 0 1 {name=p1022 lab=N2}
C {lab_pin.sym} 2100 220 0 1 {name=p1023 lab=VSS}
N 2380 190 2380 160 {lab=N2}
N 2340 220 2300 220 {lab=SUM}
N 2380 250 2380 280 {lab=VSS}
N 2380 220 2460 220 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2360 220 0 0 {name=MK1B l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 160 0 1 {name=p1024 lab=N2}
C {lab_pin.sym} 2300 220 0 0 {name=p1025 lab=SUM}
C {lab_pin.sym} 2380 280 0 1 {name=p1026 lab=VSS}
C {lab_pin.sym} 2460 220 0 1 {name=p1027 lab=VSS}
N 2740 190 2740 160 {lab=N2}
N 2700 220 2660 220 {lab=SUM}
N 2740 250 2740 280 {lab=VSS}
N 2740 220 2820 220 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 220 0 0 {name=MK2B l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 160 0 1 {name=p1028 lab=N2}
C {lab_pin.sym} 2660 220 0 0 {name=p1029 lab=SUM}
C {lab_pin.sym} 2740 280 0 1 {name=p1030 lab=VSS}
C {lab_pin.sym} 2820 220 0 1 {name=p1031 lab=VSS}
N 220 450 220 420 {lab=IDIS}
N 180 480 140 480 {lab=SUM}
N 220 510 220 540 {lab=N3}
N 220 480 300 480 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 480 0 0 {name=MN1A l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 420 0 1 {name=p1032 lab=IDIS}
C {lab_pin.sym} 140 480 0 0 {name=p1033 lab=SUM}
C {lab_pin.sym} 220 540 0 1 {name=p1034 lab=N3}
C {lab_pin.sym} 300 480 0 1 {name=p1035 lab=VSS}
N 580 450 580 420 {lab=IDIS}
N 540 480 500 480 {lab=SUM}
N 580 510 580 540 {lab=N3}
N 580 480 660 480 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 480 0 0 {name=MN2A l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 420 0 1 {name=p1036 lab=IDIS}
C {lab_pin.sym} 500 480 0 0 {name=p1037 lab=SUM}
C {lab_pin.sym} 580 540 0 1 {name=p1038 lab=N3}
C {lab_pin.sym} 660 480 0 1 {name=p1039 lab=VSS}
N 940 450 940 420 {lab=IDIS}
N 900 480 860 480 {lab=SUM}
N 940 510 940 540 {lab=N3}
N 940 480 1020 480 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 480 0 0 {name=MN3A l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 420 0 1 {name=p1040 lab=IDIS}
C {lab_pin.sym} 860 480 0 0 {name=p1041 lab=SUM}
C {lab_pin.sym} 940 540 0 1 {name=p1042 lab=N3}
C {lab_pin.sym} 1020 480 0 1 {name=p1043 lab=VSS}
N 1300 450 1300 420 {lab=IDIS}
N 1260 480 1220 480 {lab=SUM}
N 1300 510 1300 540 {lab=N3}
N 1300 480 1380 480 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 480 0 0 {name=MN4A l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 420 0 1 {name=p1044 lab=IDIS}
C {lab_pin.sym} 1220 480 0 0 {name=p1045 lab=SUM}
C {lab_pin.sym} 1300 540 0 1 {name=p1046 lab=N3}
C {lab_pin.sym} 1380 480 0 1 {name=p1047 lab=VSS}
N 1660 450 1660 420 {lab=N3}
N 1620 480 1580 480 {lab=SUM}
N 1660 510 1660 540 {lab=VSS}
N 1660 480 1740 480 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 480 0 0 {name=MN1B l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 420 0 1 {name=p1048 lab=N3}
C {lab_pin.sym} 1580 480 0 0 {name=p1049 lab=SUM}
C {lab_pin.sym} 1660 540 0 1 {name=p1050 lab=VSS}
C {lab_pin.sym} 1740 480 0 1 {name=p1051 lab=VSS}
N 2020 450 2020 420 {lab=N3}
N 1980 480 1940 480 {lab=SUM}
N 2020 510 2020 540 {lab=VSS}
N 2020 480 2100 480 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 480 0 0 {name=MN2B l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 420 0 1 {name=p1052 lab=N3}
C {lab_pin.sym} 1940 480 0 0 {name=p1053 lab=SUM}
C {lab_pin.sym} 2020 540 0 1 {name=p1054 lab=VSS}
C {lab_pin.sym} 2100 480 0 1 {name=p1055 lab=VSS}
N 2380 450 2380 420 {lab=N3}
N 2340 480 2300 480 {lab=SUM}
N 2380 510 2380 540 {lab=VSS}
N 2380 480 2460 480 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2360 480 0 0 {name=MN3B l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 420 0 1 {name=p1056 lab=N3}
C {lab_pin.sym} 2300 480 0 0 {name=p1057 lab=SUM}
C {lab_pin.sym} 2380 540 0 1 {name=p1058 lab=VSS}
C {lab_pin.sym} 2460 480 0 1 {name=p1059 lab=VSS}
N 2740 450 2740 420 {lab=N3}
N 2700 480 2660 480 {lab=SUM}
N 2740 510 2740 540 {lab=VSS}
N 2740 480 2820 480 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 480 0 0 {name=MN4B l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 420 0 1 {name=p1060 lab=N3}
C {lab_pin.sym} 2660 480 0 0 {name=p1061 lab=SUM}
C {lab_pin.sym} 2740 540 0 1 {name=p1062 lab=VSS}
C {lab_pin.sym} 2820 480 0 1 {name=p1063 lab=VSS}
N 220 770 220 800 {lab=VP}
N 180 740 140 740 {lab=VP}
N 220 710 220 680 {lab=P1}
N 220 740 300 740 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 740 0 0 {name=MP1A l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 800 0 1 {name=p1064 lab=VP}
C {lab_pin.sym} 140 740 0 0 {name=p1065 lab=VP}
C {lab_pin.sym} 220 680 0 1 {name=p1066 lab=P1}
C {lab_pin.sym} 300 740 0 1 {name=p1067 lab=VDD}
N 580 770 580 800 {lab=VP}
N 540 740 500 740 {lab=VP}
N 580 710 580 680 {lab=P1}
N 580 740 660 740 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 740 0 0 {name=MP2A l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 800 0 1 {name=p1068 lab=VP}
C {lab_pin.sym} 500 740 0 0 {name=p1069 lab=VP}
C {lab_pin.sym} 580 680 0 1 {name=p1070 lab=P1}
C {lab_pin.sym} 660 740 0 1 {name=p1071 lab=VDD}
N 940 770 940 800 {lab=P1}
N 900 740 860 740 {lab=VP}
N 940 710 940 680 {lab=VDD}
N 940 740 1020 740 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 740 0 0 {name=MP1B l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 800 0 1 {name=p1072 lab=P1}
C {lab_pin.sym} 860 740 0 0 {name=p1073 lab=VP}
C {lab_pin.sym} 940 680 0 1 {name=p1074 lab=VDD}
C {lab_pin.sym} 1020 740 0 1 {name=p1075 lab=VDD}
N 1300 770 1300 800 {lab=P1}
N 1260 740 1220 740 {lab=VP}
N 1300 710 1300 680 {lab=VDD}
N 1300 740 1380 740 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 740 0 0 {name=MP2B l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 800 0 1 {name=p1076 lab=P1}
C {lab_pin.sym} 1220 740 0 0 {name=p1077 lab=VP}
C {lab_pin.sym} 1300 680 0 1 {name=p1078 lab=VDD}
C {lab_pin.sym} 1380 740 0 1 {name=p1079 lab=VDD}
N 1660 770 1660 800 {lab=ICH}
N 1620 740 1580 740 {lab=VP}
N 1660 710 1660 680 {lab=P2}
N 1660 740 1740 740 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 740 0 0 {name=MC1A l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 800 0 1 {name=p1080 lab=ICH}
C {lab_pin.sym} 1580 740 0 0 {name=p1081 lab=VP}
C {lab_pin.sym} 1660 680 0 1 {name=p1082 lab=P2}
C {lab_pin.sym} 1740 740 0 1 {name=p1083 lab=VDD}
N 2020 770 2020 800 {lab=ICH}
N 1980 740 1940 740 {lab=VP}
N 2020 710 2020 680 {lab=P2}
N 2020 740 2100 740 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 740 0 0 {name=MC2A l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 800 0 1 {name=p1084 lab=ICH}
C {lab_pin.sym} 1940 740 0 0 {name=p1085 lab=VP}
C {lab_pin.sym} 2020 680 0 1 {name=p1086 lab=P2}
C {lab_pin.sym} 2100 740 0 1 {name=p1087 lab=VDD}
N 2380 770 2380 800 {lab=ICH}
N 2340 740 2300 740 {lab=VP}
N 2380 710 2380 680 {lab=P2}
N 2380 740 2460 740 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2360 740 0 0 {name=MC3A l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 800 0 1 {name=p1088 lab=ICH}
C {lab_pin.sym} 2300 740 0 0 {name=p1089 lab=VP}
C {lab_pin.sym} 2380 680 0 1 {name=p1090 lab=P2}
C {lab_pin.sym} 2460 740 0 1 {name=p1091 lab=VDD}
N 2740 770 2740 800 {lab=ICH}
N 2700 740 2660 740 {lab=VP}
N 2740 710 2740 680 {lab=P2}
N 2740 740 2820 740 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 740 0 0 {name=MC4A l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 800 0 1 {name=p1092 lab=ICH}
C {lab_pin.sym} 2660 740 0 0 {name=p1093 lab=VP}
C {lab_pin.sym} 2740 680 0 1 {name=p1094 lab=P2}
C {lab_pin.sym} 2820 740 0 1 {name=p1095 lab=VDD}
N 220 1030 220 1060 {lab=P2}
N 180 1000 140 1000 {lab=VP}
N 220 970 220 940 {lab=VDD}
N 220 1000 300 1000 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1000 0 0 {name=MC1B l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1060 0 1 {name=p1096 lab=P2}
C {lab_pin.sym} 140 1000 0 0 {name=p1097 lab=VP}
C {lab_pin.sym} 220 940 0 1 {name=p1098 lab=VDD}
C {lab_pin.sym} 300 1000 0 1 {name=p1099 lab=VDD}
N 580 1030 580 1060 {lab=P2}
N 540 1000 500 1000 {lab=VP}
N 580 970 580 940 {lab=VDD}
N 580 1000 660 1000 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 1000 0 0 {name=MC2B l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1060 0 1 {name=p1100 lab=P2}
C {lab_pin.sym} 500 1000 0 0 {name=p1101 lab=VP}
C {lab_pin.sym} 580 940 0 1 {name=p1102 lab=VDD}
C {lab_pin.sym} 660 1000 0 1 {name=p1103 lab=VDD}
N 940 1030 940 1060 {lab=P2}
N 900 1000 860 1000 {lab=VP}
N 940 970 940 940 {lab=VDD}
N 940 1000 1020 1000 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 1000 0 0 {name=MC3B l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1060 0 1 {name=p1104 lab=P2}
C {lab_pin.sym} 860 1000 0 0 {name=p1105 lab=VP}
C {lab_pin.sym} 940 940 0 1 {name=p1106 lab=VDD}
C {lab_pin.sym} 1020 1000 0 1 {name=p1107 lab=VDD}
N 1300 1030 1300 1060 {lab=P2}
N 1260 1000 1220 1000 {lab=VP}
N 1300 970 1300 940 {lab=VDD}
N 1300 1000 1380 1000 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1000 0 0 {name=MC4B l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1060 0 1 {name=p1108 lab=P2}
C {lab_pin.sym} 1220 1000 0 0 {name=p1109 lab=VP}
C {lab_pin.sym} 1300 940 0 1 {name=p1110 lab=VDD}
C {lab_pin.sym} 1380 1000 0 1 {name=p1111 lab=VDD}
N 1660 970 1660 940 {lab=SUM}
N 1620 1000 1580 1000 {lab=PD}
N 1660 1030 1660 1060 {lab=VSS}
N 1660 1000 1740 1000 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 1000 0 0 {name=MPDN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 940 0 1 {name=p1112 lab=SUM}
C {lab_pin.sym} 1580 1000 0 0 {name=p1113 lab=PD}
C {lab_pin.sym} 1660 1060 0 1 {name=p1114 lab=VSS}
C {lab_pin.sym} 1740 1000 0 1 {name=p1115 lab=VSS}
N 2020 1030 2020 1060 {lab=VP}
N 1980 1000 1940 1000 {lab=PDB}
N 2020 970 2020 940 {lab=VDD}
N 2020 1000 2100 1000 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1000 0 0 {name=MPDP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1060 0 1 {name=p1116 lab=VP}
C {lab_pin.sym} 1940 1000 0 0 {name=p1117 lab=PDB}
C {lab_pin.sym} 2020 940 0 1 {name=p1118 lab=VDD}
C {lab_pin.sym} 2100 1000 0 1 {name=p1119 lab=VDD}
