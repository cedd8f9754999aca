v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 380 -190 380 -160 {lab=TC}
N 340 -220 300 -220 {lab=FB}
N 380 -250 380 -280 {lab=PA}
N 380 -220 460 -220 {lab=VDD}
N 380 -410 380 -380 {lab=PA}
N 340 -440 300 -440 {lab=VP}
N 380 -470 380 -500 {lab=PB}
N 380 -440 460 -440 {lab=VDD}
N 740 -410 740 -380 {lab=PA}
N 700 -440 660 -440 {lab=VP}
N 740 -470 740 -500 {lab=PB}
N 740 -440 820 -440 {lab=VDD}
N 380 -630 380 -600 {lab=PB}
N 340 -660 300 -660 {lab=VP}
N 380 -690 380 -720 {lab=VDD}
N 380 -660 460 -660 {lab=VDD}
N 740 -630 740 -600 {lab=PB}
N 700 -660 660 -660 {lab=VP}
N 740 -690 740 -720 {lab=VDD}
N 740 -660 820 -660 {lab=VDD}
N 380 190 380 160 {lab=TC}
N 340 220 300 220 {lab=FB}
N 380 250 380 280 {lab=NA}
N 380 220 460 220 {lab=VSS}
N 380 410 380 380 {lab=NA}
N 340 440 300 440 {lab=VN}
N 380 470 380 500 {lab=NB}
N 380 440 460 440 {lab=VSS}
N 740 410 740 380 {lab=NA}
N 700 440 660 440 {lab=VN}
N 740 470 740 500 {lab=NB}
N 740 440 820 440 {lab=VSS}
N 380 630 380 600 {lab=NB}
N 340 660 300 660 {lab=VN}
N 380 690 380 720 {lab=VSS}
N 380 660 460 660 {lab=VSS}
N 740 630 740 600 {lab=NB}
N 700 660 660 660 {lab=VN}
N 740 690 740 720 {lab=VSS}
N 740 660 820 660 {lab=VSS}
N 1100 190 1100 160 {lab=TC}
N 1060 220 1020 220 {lab=PD}
N 1100 250 1100 280 {lab=VSS}
N 1100 220 1180 220 {lab=VSS}
T {CHARGE SOURCE} 280 -770 0 0 0.4 0.4 {}
T {charge switch, small for low tc cap} 300 -145 0 0 0.2 0.2 {}
T {charge top unit 1, as vp diode} 300 -365 0 0 0.2 0.2 {}
T {charge source top unit 2} 660 -365 0 0 0.2 0.2 {}
T {charge source bottom unit 1} 300 -585 0 0 0.2 0.2 {}
T {charge source bottom unit 2} 660 -585 0 0 0.2 0.2 {}
T {DISCHARGE SOURCE} 280 110 0 0 0.4 0.4 {}
T {discharge switch} 300 295 0 0 0.2 0.2 {}
T {discharge top unit 1, as summing diode} 300 515 0 0 0.2 0.2 {}
T {discharge source top unit 2} 660 515 0 0 0.2 0.2 {}
T {discharge source bottom unit 1} 300 735 0 0 0.2 0.2 {}
T {discharge source bottom unit 2} 660 735 0 0 0.2 0.2 {}
T {RESET} 1000 110 0 0 0.4 0.4 {}
T {PD reset of tc} 1020 295 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=FB}
C {opin.sym} 1440 0 0 0 {name=p2 lab=TC}
C {ipin.sym} -400 40 0 0 {name=p3 lab=VN}
C {ipin.sym} -400 80 0 0 {name=p4 lab=VP}
C {ipin.sym} -400 120 0 0 {name=p5 lab=PD}
C {iopin.sym} -420 -720 0 0 {name=p6 lab=VDD}
C {iopin.sym} -420 -690 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -220 0 0 {name=MPA l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -440 0 0 {name=MPB1 l=0.5u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -440 0 0 {name=MPB2 l=0.5u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -660 0 0 {name=MPC1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -660 0 0 {name=MPC2 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 220 0 0 {name=MNA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 440 0 0 {name=MNB1 l=0.5u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 440 0 0 {name=MNB2 l=0.5u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 660 0 0 {name=MNC1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 660 0 0 {name=MNC2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 220 0 0 {name=MRS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -160 0 1 {name=p8 lab=TC}
C {lab_pin.sym} 300 -220 0 0 {name=p9 lab=FB}
C {lab_pin.sym} 380 -280 0 1 {name=p10 lab=PA}
C {lab_pin.sym} 460 -220 0 1 {name=p11 lab=VDD}
C {lab_pin.sym} 380 -380 0 1 {name=p12 lab=PA}
C {lab_pin.sym} 300 -440 0 0 {name=p13 lab=VP}
C {lab_pin.sym} 380 -500 0 1 {name=p14 lab=PB}
C {lab_pin.sym} 460 -440 0 1 {name=p15 lab=VDD}
C {lab_pin.sym} 740 -380 0 1 {name=p16 lab=PA}
C {lab_pin.sym} 660 -440 0 0 {name=p17 lab=VP}
C {lab_pin.sym} 740 -500 0 1 {name=p18 lab=PB}
C {lab_pin.sym} 820 -440 0 1 {name=p19 lab=VDD}
C {lab_pin.sym} 380 -600 0 1 {name=p20 lab=PB}
C {lab_pin.sym} 300 -660 0 0 {name=p21 lab=VP}
C {lab_pin.sym} 380 -720 0 1 {name=p22 lab=VDD}
C {lab_pin.sym} 460 -660 0 1 {name=p23 lab=VDD}
C {lab_pin.sym} 740 -600 0 1 {name=p24 lab=PB}
C {lab_pin.sym} 660 -660 0 0 {name=p25 lab=VP}
C {lab_pin.sym} 740 -720 0 1 {name=p26 lab=VDD}
C {lab_pin.sym} 820 -660 0 1 {name=p27 lab=VDD}
C {lab_pin.sym} 380 160 0 1 {name=p28 lab=TC}
C {lab_pin.sym} 300 220 0 0 {name=p29 lab=FB}
C {lab_pin.sym} 380 280 0 1 {name=p30 lab=NA}
C {lab_pin.sym} 460 220 0 1 {name=p31 lab=VSS}
C {lab_pin.sym} 380 380 0 1 {name=p32 lab=NA}
C {lab_pin.sym} 300 440 0 0 {name=p33 lab=VN}
C {lab_pin.sym} 380 500 0 1 {name=p34 lab=NB}
C {lab_pin.sym} 460 440 0 1 {name=p35 lab=VSS}
C {lab_pin.sym} 740 380 0 1 {name=p36 lab=NA}
C {lab_pin.sym} 660 440 0 0 {name=p37 lab=VN}
C {lab_pin.sym} 740 500 0 1 {name=p38 lab=NB}
C {lab_pin.sym} 820 440 0 1 {name=p39 lab=VSS}
C {lab_pin.sym} 380 600 0 1 {name=p40 lab=NB}
C {lab_pin.sym} 300 660 0 0 {name=p41 lab=VN}
C {lab_pin.sym} 380 720 0 1 {name=p42 lab=VSS}
C {lab_pin.sym} 460 660 0 1 {name=p43 lab=VSS}
C {lab_pin.sym} 740 600 0 1 {name=p44 lab=NB}
C {lab_pin.sym} 660 660 0 0 {name=p45 lab=VN}
C {lab_pin.sym} 740 720 0 1 {name=p46 lab=VSS}
C {lab_pin.sym} 820 660 0 1 {name=p47 lab=VSS}
C {lab_pin.sym} 1100 160 0 1 {name=p48 lab=TC}
C {lab_pin.sym} 1020 220 0 0 {name=p49 lab=PD}
C {lab_pin.sym} 1100 280 0 1 {name=p50 lab=VSS}
C {lab_pin.sym} 1180 220 0 1 {name=p51 lab=VSS}
