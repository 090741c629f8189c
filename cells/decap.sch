v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C[3:0] model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
T {four 5 pF plates, each under 75 um a side: 20 pF on a reference} 40 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=P}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=M}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=P}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=M}
