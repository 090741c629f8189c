v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT INVERTER, VDDD} -20 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum: the bit is static} 40 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=INB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=MNI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum: the bit is static} 290 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 270 -30 0 0 {name=l5 lab=INB}
C {lab_pin.sym} 230 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 270 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 270 0 0 0 {name=l8 lab=VSS}
T {CROSS-COUPLED STAGE, VDD} -20 170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {overpowers MP1 from 1.08 V of gate drive} 40 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 220 0 0 {name=l9 lab=OUTB}
C {lab_pin.sym} -20 250 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 20 280 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 250 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 250 0 0 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {overpowers MP2 from 1.08 V of gate drive} 290 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 270 220 0 0 {name=l13 lab=X}
C {lab_pin.sym} 230 250 0 0 {name=l14 lab=INB}
C {lab_pin.sym} 270 280 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 270 250 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 250 0 0 {name=MP1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak, long: loses to MN1} 540 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 220 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 480 250 0 0 {name=l18 lab=X}
C {lab_pin.sym} 520 280 0 0 {name=l19 lab=OUTB}
C {lab_pin.sym} 520 250 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 250 0 0 {name=MP2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak, long: loses to MN2} 790 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 770 220 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 730 250 0 0 {name=l22 lab=OUTB}
C {lab_pin.sym} 770 280 0 0 {name=l23 lab=X}
C {lab_pin.sym} 770 250 0 0 {name=l24 lab=VDD}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=IN}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=OUTB}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=VDDD}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=VSS}

