v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -120 -60 0 -60 {lab=TC}
N 0 -60 0 -30 {lab=TC}
N 0 30 0 60 {lab=VSS}
N -120 60 0 60 {lab=VSS}
T {Ct 0.44 pF centers K at 14 MHz/V} -120 80 0 0 0.2 0.2 {}
T {top plate on TC, bottom plate on VSS} -120 100 0 0 0.2 0.2 {}
C {iopin.sym} -120 -60 0 1 {name=p1 lab=TC}
C {iopin.sym} -120 60 0 1 {name=p2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C model=cap_cmim w=17u l=17u m=1 spiceprefix=X}
