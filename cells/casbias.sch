v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN0 l=4u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bias input, 2 uA} 60 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=MN1 l=4u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2 uA to the PMOS reference} 560 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=PD}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MP0 l=4u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS reference} 1060 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=PD}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=PD}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MPS l=4u w=12u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
T {3 uA shared by MPF and MPA} 1560 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=PD}
C {lab_pin.sym} 1520 30 0 0 {name=l15 lab=SF}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MPF l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {senses the bases} 2060 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 lab=SF}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=BASE}
C {lab_pin.sym} 2020 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=SF}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 0 0 0 {name=MPA l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matches MPF, so N2 copies the bases} 2560 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 -30 0 0 {name=l21 lab=SF}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=N2}
C {lab_pin.sym} 2520 30 0 0 {name=l23 lab=N2}
C {lab_pin.sym} 2520 0 0 0 {name=l24 lab=SF}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MN2 l=4u w=9u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
T {4.5 uA, MPA plus the stack} 60 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 0 {name=l25 lab=N2}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=IB}
C {lab_pin.sym} 20 430 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/rhigh.sym} 500 400 0 0 {name=R1 w=0.5e-6 l=11.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {33 k, 0.1 V collector-base voltage at the limit current} 560 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 370 0 0 {name=l29 lab=VL}
C {lab_pin.sym} 500 430 0 0 {name=l30 lab=N2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 400 0 0 {name=MPB l=4u w=12u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
T {3 uA stack current} 1060 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 370 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 980 400 0 0 {name=l32 lab=PD}
C {lab_pin.sym} 1020 430 0 0 {name=l33 lab=VG}
C {lab_pin.sym} 1020 400 0 0 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 400 0 0 {name=MREP l=0.5u w=5.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {a cascode finger plus 10% at 3 uA, density of 23 uA in a cascode} 1560 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 370 0 0 {name=l35 lab=VG}
C {lab_pin.sym} 1480 400 0 0 {name=l36 lab=VG}
C {lab_pin.sym} 1520 430 0 0 {name=l37 lab=VL}
C {lab_pin.sym} 1520 400 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 400 0 0 {name=MP2 l=4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1 uA, falls off gracefully at low VDD} 2060 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 370 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1980 400 0 0 {name=l40 lab=PD}
C {lab_pin.sym} 2020 430 0 0 {name=l41 lab=VGD}
C {lab_pin.sym} 2020 400 0 0 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 400 0 0 {name=MDG l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {level shift for the dump cascode gate} 2560 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 370 0 0 {name=l43 lab=VGD}
C {lab_pin.sym} 2480 400 0 0 {name=l44 lab=VGD}
C {lab_pin.sym} 2520 430 0 0 {name=l45 lab=Q}
C {lab_pin.sym} 2520 400 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 800 0 0 {name=R2 w=0.5e-6 l=17e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {50 k trim of the dump cascode gate} 60 720 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 770 0 0 {name=l47 lab=Q}
C {lab_pin.sym} 0 830 0 0 {name=l48 lab=S2}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 800 0 0 {name=MPF2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {second base follower} 560 720 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 770 0 0 {name=l49 lab=S2}
C {lab_pin.sym} 480 800 0 0 {name=l50 lab=BASE}
C {lab_pin.sym} 520 830 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 520 800 0 0 {name=l52 lab=S2}
C {iopin.sym} -400 0 0 0 {name=p1 lab=BASE}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VG}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VGD}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VL}
C {iopin.sym} -400 160 0 0 {name=p5 lab=IB}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
