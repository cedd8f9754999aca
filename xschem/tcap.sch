v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -30 0 -60 {lab=TC}
N 0 30 0 60 {lab=VSS}
T {Ct 0.54 pF centers K at 14 MHz/V} -60 75 0 0 0.2 0.2 {}
C {iopin.sym} -420 -60 0 0 {name=p1 lab=TC}
C {iopin.sym} -420 -30 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C model=cap_cmim w=19u l=19u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -60 0 1 {name=p3 lab=TC}
C {lab_pin.sym} 0 60 0 1 {name=p4 lab=VSS}
