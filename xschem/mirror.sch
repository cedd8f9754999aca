v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -640 120 0 0 {name=p1 lab=SUM}
C {opin.sym} 2260 -120 0 0 {name=p2 lab=ICH}
C {opin.sym} 2260 120 0 0 {name=p3 lab=IDIS}
C {ipin.sym} -640 220 0 0 {name=p4 lab=PD}
C {ipin.sym} 420 -220 0 0 {name=p5 lab=PDB}
C {iopin.sym} -640 -380 0 0 {name=p6 lab=VDD}
C {iopin.sym} -640 380 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=MS1A l=1.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=MS1B l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 120 20 190 {}
N 20 250 20 270 {}
N 20 270 20 290 {}
N 20 350 20 380 {}
N -20 220 -20 240 {}
N -20 240 -20 320 {}
N -20 120 -20 220 {}
N 20 220 130 220 {}
C {lab_pin.sym} 130 220 0 1 {name=l16 lab=VSS}
N 20 320 130 320 {}
C {lab_pin.sym} 130 320 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 220 0 0 {name=MS2A l=1.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 320 0 0 {name=MS2B l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 280 120 280 190 {}
N 280 250 280 270 {}
N 280 270 280 290 {}
N 280 350 280 380 {}
N 240 220 240 240 {}
N 240 240 240 320 {}
C {lab_pin.sym} 240 240 0 0 {name=l27 lab=SUM}
N 280 220 390 220 {}
C {lab_pin.sym} 390 220 0 1 {name=l29 lab=VSS}
N 280 320 390 320 {}
C {lab_pin.sym} 390 320 0 1 {name=l31 lab=VSS}
N -500 120 -20 120 {}
N -20 120 20 120 {}
N 20 120 280 120 {}
N -640 120 -500 120 {}
T {summing diode, 2 half-units} -40 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -520 220 0 0 {name=MPDN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -500 120 -500 190 {}
N -500 250 -500 380 {}
N -500 220 -470 220 {}
N -470 220 -470 380 {}
N -640 220 -540 220 {}
T {small, leakage only} -620 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -220 0 0 {name=MPDP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 540 -380 540 -250 {}
N 540 -220 570 -220 {}
N 570 -220 570 -380 {}
N 540 -190 540 0 {}
N 420 -220 500 -220 {}
T {small, leakage only} 440 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 220 0 0 {name=MK1A l=1.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 320 0 0 {name=MK1B l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 800 120 800 190 {}
N 800 250 800 270 {}
N 800 270 800 290 {}
N 800 350 800 380 {}
N 760 220 760 240 {}
N 760 240 760 320 {}
C {lab_pin.sym} 760 240 0 0 {name=l59 lab=SUM}
N 800 220 910 220 {}
C {lab_pin.sym} 910 220 0 1 {name=l61 lab=VSS}
N 800 320 910 320 {}
C {lab_pin.sym} 910 320 0 1 {name=l63 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 220 0 0 {name=MK2A l=1.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 320 0 0 {name=MK2B l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1060 120 1060 190 {}
N 1060 250 1060 270 {}
N 1060 270 1060 290 {}
N 1060 350 1060 380 {}
N 1020 220 1020 240 {}
N 1020 240 1020 320 {}
C {lab_pin.sym} 1020 240 0 0 {name=l72 lab=SUM}
N 1060 220 1170 220 {}
C {lab_pin.sym} 1170 220 0 1 {name=l74 lab=VSS}
N 1060 320 1170 320 {}
C {lab_pin.sym} 1170 320 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -320 0 0 {name=MP1B l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -220 0 0 {name=MP1A l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 800 -380 800 -350 {}
N 800 -290 800 -270 {}
N 800 -270 800 -250 {}
N 800 -190 800 -120 {}
N 760 -320 760 -285 {}
N 760 -285 760 -220 {}
C {lab_pin.sym} 760 -285 0 0 {name=l85 lab=VP}
N 800 -220 910 -220 {}
C {lab_pin.sym} 910 -220 0 1 {name=l87 lab=VDD}
N 800 -320 910 -320 {}
C {lab_pin.sym} 910 -320 0 1 {name=l89 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -320 0 0 {name=MP2B l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -220 0 0 {name=MP2A l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1060 -380 1060 -350 {}
N 1060 -290 1060 -270 {}
N 1060 -270 1060 -250 {}
N 1060 -190 1060 -120 {}
N 1020 -320 1020 -285 {}
N 1020 -285 1020 -220 {}
C {lab_pin.sym} 1020 -285 0 0 {name=l98 lab=VP}
N 1060 -220 1170 -220 {}
C {lab_pin.sym} 1170 -220 0 1 {name=l100 lab=VDD}
N 1060 -320 1170 -320 {}
C {lab_pin.sym} 1170 -320 0 1 {name=l102 lab=VDD}
N 800 120 800 0 {}
N 800 0 800 -120 {}
N 1060 120 1060 0 {}
N 1060 0 1060 -120 {}
N 540 0 800 0 {}
N 800 0 1060 0 {}
C {lab_pin.sym} 1100 0 0 1 {name=l109 lab=VP}
N 1060 0 1100 0 {}
T {copy, 2 half-units, 1:1} 740 410 0 0 0.2 0.2 {}
T {VP diode, 2 half-units} 740 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 220 0 0 {name=MN1A l=1.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 320 0 0 {name=MN1B l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1320 120 1320 190 {}
N 1320 250 1320 270 {}
N 1320 270 1320 290 {}
N 1320 350 1320 380 {}
N 1280 220 1280 240 {}
N 1280 240 1280 320 {}
C {lab_pin.sym} 1280 240 0 0 {name=l121 lab=SUM}
N 1320 220 1430 220 {}
C {lab_pin.sym} 1430 220 0 1 {name=l123 lab=VSS}
N 1320 320 1430 320 {}
C {lab_pin.sym} 1430 320 0 1 {name=l125 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 220 0 0 {name=MN2A l=1.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 320 0 0 {name=MN2B l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1580 120 1580 190 {}
N 1580 250 1580 270 {}
N 1580 270 1580 290 {}
N 1580 350 1580 380 {}
N 1540 220 1540 240 {}
N 1540 240 1540 320 {}
C {lab_pin.sym} 1540 240 0 0 {name=l134 lab=SUM}
N 1580 220 1690 220 {}
C {lab_pin.sym} 1690 220 0 1 {name=l136 lab=VSS}
N 1580 320 1690 320 {}
C {lab_pin.sym} 1690 320 0 1 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 220 0 0 {name=MN3A l=1.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 320 0 0 {name=MN3B l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1840 120 1840 190 {}
N 1840 250 1840 270 {}
N 1840 270 1840 290 {}
N 1840 350 1840 380 {}
N 1800 220 1800 240 {}
N 1800 240 1800 320 {}
C {lab_pin.sym} 1800 240 0 0 {name=l147 lab=SUM}
N 1840 220 1950 220 {}
C {lab_pin.sym} 1950 220 0 1 {name=l149 lab=VSS}
N 1840 320 1950 320 {}
C {lab_pin.sym} 1950 320 0 1 {name=l151 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 220 0 0 {name=MN4A l=1.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 320 0 0 {name=MN4B l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2100 120 2100 190 {}
N 2100 250 2100 270 {}
N 2100 270 2100 290 {}
N 2100 350 2100 380 {}
N 2060 220 2060 240 {}
N 2060 240 2060 320 {}
C {lab_pin.sym} 2060 240 0 0 {name=l160 lab=SUM}
N 2100 220 2210 220 {}
C {lab_pin.sym} 2210 220 0 1 {name=l162 lab=VSS}
N 2100 320 2210 320 {}
C {lab_pin.sym} 2210 320 0 1 {name=l164 lab=VSS}
N 1320 120 1580 120 {}
N 1580 120 1840 120 {}
N 1840 120 2100 120 {}
N 2100 120 2260 120 {}
T {discharge, 4 half-units, 1:2} 1260 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -320 0 0 {name=MC1B l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -220 0 0 {name=MC1A l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1320 -380 1320 -350 {}
N 1320 -290 1320 -270 {}
N 1320 -270 1320 -250 {}
N 1320 -190 1320 -120 {}
N 1280 -320 1280 -285 {}
N 1280 -285 1280 -220 {}
C {lab_pin.sym} 1280 -285 0 0 {name=l178 lab=VP}
N 1320 -220 1430 -220 {}
C {lab_pin.sym} 1430 -220 0 1 {name=l180 lab=VDD}
N 1320 -320 1430 -320 {}
C {lab_pin.sym} 1430 -320 0 1 {name=l182 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -320 0 0 {name=MC2B l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -220 0 0 {name=MC2A l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1580 -380 1580 -350 {}
N 1580 -290 1580 -270 {}
N 1580 -270 1580 -250 {}
N 1580 -190 1580 -120 {}
N 1540 -320 1540 -285 {}
N 1540 -285 1540 -220 {}
C {lab_pin.sym} 1540 -285 0 0 {name=l191 lab=VP}
N 1580 -220 1690 -220 {}
C {lab_pin.sym} 1690 -220 0 1 {name=l193 lab=VDD}
N 1580 -320 1690 -320 {}
C {lab_pin.sym} 1690 -320 0 1 {name=l195 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 -320 0 0 {name=MC3B l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 -220 0 0 {name=MC3A l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1840 -380 1840 -350 {}
N 1840 -290 1840 -270 {}
N 1840 -270 1840 -250 {}
N 1840 -190 1840 -120 {}
N 1800 -320 1800 -285 {}
N 1800 -285 1800 -220 {}
C {lab_pin.sym} 1800 -285 0 0 {name=l204 lab=VP}
N 1840 -220 1950 -220 {}
C {lab_pin.sym} 1950 -220 0 1 {name=l206 lab=VDD}
N 1840 -320 1950 -320 {}
C {lab_pin.sym} 1950 -320 0 1 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -320 0 0 {name=MC4B l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -220 0 0 {name=MC4A l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2100 -380 2100 -350 {}
N 2100 -290 2100 -270 {}
N 2100 -270 2100 -250 {}
N 2100 -190 2100 -120 {}
N 2060 -320 2060 -285 {}
N 2060 -285 2060 -220 {}
C {lab_pin.sym} 2060 -285 0 0 {name=l217 lab=VP}
N 2100 -220 2210 -220 {}
C {lab_pin.sym} 2210 -220 0 1 {name=l219 lab=VDD}
N 2100 -320 2210 -320 {}
C {lab_pin.sym} 2210 -320 0 1 {name=l221 lab=VDD}
N 1320 -120 1580 -120 {}
N 1580 -120 1840 -120 {}
N 1840 -120 2100 -120 {}
N 2100 -120 2260 -120 {}
T {charge, 4 half-units, 1:2} 1260 -460 0 0 0.2 0.2 {}
T {top 20u/0.5u, 2.5x NMOS width} -360 -230 0 0 0.2 0.2 {}
T {bottom 5u/2u, long for matching} -360 -330 0 0 0.2 0.2 {}
T {top 8u/1.5u, long for copy at 0.35 uA} -400 210 0 0 0.2 0.2 {}
T {bottom 2u/2u, long for matching} -400 310 0 0 0.2 0.2 {}
T {SELF-CASCODE MIRRORS} -640 -520 0 0 0.4 0.4 {}
T {generated by xschem/mirror_sch.py} -640 -480 0 0 0.2 0.2 {}
N -640 -380 540 -380 {}
N 540 -380 570 -380 {}
N 570 -380 800 -380 {}
N 800 -380 1060 -380 {}
N 1060 -380 1320 -380 {}
N 1320 -380 1580 -380 {}
N 1580 -380 1840 -380 {}
N 1840 -380 2100 -380 {}
N -640 380 -500 380 {}
N -500 380 -470 380 {}
N -470 380 20 380 {}
N 20 380 280 380 {}
N 280 380 800 380 {}
N 800 380 1060 380 {}
N 1060 380 1320 380 {}
N 1320 380 1580 380 {}
N 1580 380 1840 380 {}
N 1840 380 2100 380 {}
N 20 270 280 270 {}
N 800 270 1060 270 {}
N 1320 270 1580 270 {}
N 1580 270 1840 270 {}
N 1840 270 2100 270 {}
N 800 -270 1060 -270 {}
N 1320 -270 1580 -270 {}
N 1580 -270 1840 -270 {}
N 1840 -270 2100 -270 {}
