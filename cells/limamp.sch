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
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=MNT l=4u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {4 uA tail} 560 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MN1 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {large pair for low offset against the 8 mV window} 1060 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=X1}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MN2 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matches MN1} 1560 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 lab=X}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=REF}
C {lab_pin.sym} 1520 30 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MP1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror load} 2060 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=X1}
C {lab_pin.sym} 2020 30 0 0 {name=l19 lab=X1}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 0 0 0 {name=MP2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror load} 2560 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=X1}
C {lab_pin.sym} 2520 30 0 0 {name=l23 lab=X}
C {lab_pin.sym} 2520 0 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MPO l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {sources 70 uA of dump base current at 2.7 V} 60 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=X}
C {lab_pin.sym} 20 430 0 0 {name=l27 lab=OUT}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 400 0 0 {name=MNO l=4u w=40u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
T {20 uA pull-down turns the dump off within 0.1 us of an overload ending} 560 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 370 0 0 {name=l29 lab=OUT}
C {lab_pin.sym} 480 400 0 0 {name=l30 lab=IB}
C {lab_pin.sym} 520 430 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 520 400 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1000 400 0 0 {name=RZ w=0.5e-6 l=6.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {20 k moves the Miller zero into the left half plane} 1060 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 370 0 0 {name=l33 lab=X}
C {lab_pin.sym} 1000 430 0 0 {name=l34 lab=XZ}
C {sg13g2_pr/cap_cmim.sym} 1500 400 0 0 {name=CC model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
T {0.25 pF Miller compensation, so the dump base slews 16 V per us} 1560 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 370 0 0 {name=l35 lab=XZ}
C {lab_pin.sym} 1500 430 0 0 {name=l36 lab=OUT}
C {iopin.sym} -400 0 0 0 {name=p1 lab=IN}
C {iopin.sym} -400 40 0 0 {name=p2 lab=REF}
C {iopin.sym} -400 80 0 0 {name=p3 lab=OUT}
C {iopin.sym} -400 120 0 0 {name=p4 lab=IB}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
