v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN0[3:0] l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bias input, 2 uA} 60 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=MN1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {0.5 uA to the PMOS reference} 560 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=PD}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MP0 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS reference} 1060 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=PD}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=PD}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MPT l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {0.5 uA tail sets gm near 7 uS} 1560 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=PD}
C {lab_pin.sym} 1520 30 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MPC l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode bias feed} 2060 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=PD}
C {lab_pin.sym} 2020 30 0 0 {name=l19 lab=VCN}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 0 0 0 {name=MNCB l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {long diode puts the fold nodes near 0.3 V} 2560 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 -30 0 0 {name=l21 lab=VCN}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=VCN}
C {lab_pin.sym} 2520 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 2520 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=M1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak inversion, gate at 0.25 V} 60 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 0 {name=l25 lab=TAIL}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=VX}
C {lab_pin.sym} 20 430 0 0 {name=l27 lab=F1}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 400 0 0 {name=M2 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matches M1} 560 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 370 0 0 {name=l29 lab=TAIL}
C {lab_pin.sym} 480 400 0 0 {name=l30 lab=IIN}
C {lab_pin.sym} 520 430 0 0 {name=l31 lab=F2}
C {lab_pin.sym} 520 400 0 0 {name=l32 lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=MB1[1:0] l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fold sink 1 uA} 1060 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 370 0 0 {name=l33 lab=F1}
C {lab_pin.sym} 980 400 0 0 {name=l34 lab=IB}
C {lab_pin.sym} 1020 430 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1020 400 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 400 0 0 {name=MB2[1:0] l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fold sink 1 uA} 1560 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 370 0 0 {name=l37 lab=F2}
C {lab_pin.sym} 1480 400 0 0 {name=l38 lab=IB}
C {lab_pin.sym} 1520 430 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1520 400 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 400 0 0 {name=MC1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fold cascode} 2060 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 370 0 0 {name=l41 lab=G1}
C {lab_pin.sym} 1980 400 0 0 {name=l42 lab=VCN}
C {lab_pin.sym} 2020 430 0 0 {name=l43 lab=F1}
C {lab_pin.sym} 2020 400 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 400 0 0 {name=MC2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fold cascode} 2560 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 370 0 0 {name=l45 lab=Y}
C {lab_pin.sym} 2480 400 0 0 {name=l46 lab=VCN}
C {lab_pin.sym} 2520 430 0 0 {name=l47 lab=F2}
C {lab_pin.sym} 2520 400 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=ML1 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long load for gain} 60 720 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l50 lab=G1}
C {lab_pin.sym} 20 830 0 0 {name=l51 lab=G1}
C {lab_pin.sym} 20 800 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 800 0 0 {name=ML2 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long load for gain} 560 720 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 770 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 480 800 0 0 {name=l54 lab=G1}
C {lab_pin.sym} 520 830 0 0 {name=l55 lab=Y}
C {lab_pin.sym} 520 800 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1000 800 0 0 {name=CY model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
T {10 pF, crossover near 100 kHz below the emitter pole} 1060 720 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 770 0 0 {name=l57 lab=Y}
C {lab_pin.sym} 1000 830 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 800 0 0 {name=MF l=0.5u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {follower, sources 45 uA of base current with Y below VDD - 0.3 V} 1560 720 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 770 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1480 800 0 0 {name=l60 lab=Y}
C {lab_pin.sym} 1520 830 0 0 {name=l61 lab=BASE}
C {lab_pin.sym} 1520 800 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 800 0 0 {name=MSK[3:0] l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2 uA follower bias} 2060 720 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 770 0 0 {name=l63 lab=BASE}
C {lab_pin.sym} 1980 800 0 0 {name=l64 lab=IB}
C {lab_pin.sym} 2020 830 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 2020 800 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 800 0 0 {name=MNS l=7u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {0.3 uA sink on IIN keeps the loop alive at zero input} 2560 720 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 770 0 0 {name=l67 lab=IIN}
C {lab_pin.sym} 2480 800 0 0 {name=l68 lab=IB}
C {lab_pin.sym} 2520 830 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 2520 800 0 0 {name=l70 lab=VSS}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VX}
C {iopin.sym} -400 40 0 0 {name=p2 lab=IIN}
C {iopin.sym} -400 80 0 0 {name=p3 lab=BASE}
C {iopin.sym} -400 120 0 0 {name=p4 lab=IB}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
