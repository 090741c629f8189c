v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -100 0 -100 {}
N 0 -100 0 -30 {}
N -200 100 0 100 {}
N 0 100 0 30 {}
T {50 pF: ten 5 pF plates, each under 75 um a side.
Three of them decouple a VRST copy} 40 -20 0 0 0.2 0.2 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=P}
C {iopin.sym} -200 100 0 0 {name=p2 lab=M}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C model=cap_cmim w=58e-6 l=58e-6 m=10 spiceprefix=X}
