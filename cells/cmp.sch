v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1 uA bias diode, long for matching} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MT[1:0] l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tail, two copies of the diode: 2 uA} 440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {input pair, wide for weak inversion at 1 uA, about 10 fF on IN} 840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=DA}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {input pair, as M1} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=DB}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=VTH}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=M3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror load, diode on the IN side keeps IN free of kickback} 1640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=DA}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=DA}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=M4 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror load, DB falls when IN < VTH, small for low capacitance on DB} 2040 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=DA}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=DB}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/rhigh.sym} 0 300 0 0 {name=R1 w=0.5e-6 l=147e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {400 kOhm: gain 4 to 8 with DB held within 0.4 V of balance, so DB never slews from the rail} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 270 0 0 {name=l25 lab=DB}
C {lab_pin.sym} 0 330 0 0 {name=l26 lab=DA}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=M6[1:0] l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {two copies of M4: 2 uA at balance against M7, for a 25 ns decision at 125 C} 440 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 380 300 0 0 {name=l28 lab=DB}
C {lab_pin.sym} 420 330 0 0 {name=l29 lab=O2}
C {lab_pin.sym} 420 300 0 0 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=M7[1:0] l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2 uA sink, two copies of the diode} 840 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 270 0 0 {name=l31 lab=O2}
C {lab_pin.sym} 780 300 0 0 {name=l32 lab=IB}
C {lab_pin.sym} 820 330 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {hv inverter on VDDD takes the VDD-level O2, no static current at either rail} 1240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 0 {name=l35 lab=VDDD}
C {lab_pin.sym} 1180 300 0 0 {name=l36 lab=O2}
C {lab_pin.sym} 1220 330 0 0 {name=l37 lab=O3}
C {lab_pin.sym} 1220 300 0 0 {name=l38 lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=M9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hv inverter on VDDD, small load on O2} 1640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 270 0 0 {name=l39 lab=O3}
C {lab_pin.sym} 1580 300 0 0 {name=l40 lab=O2}
C {lab_pin.sym} 1620 330 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 1620 300 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {logic-level output, drives one kit gate} 2040 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 270 0 0 {name=l43 lab=VDDD}
C {lab_pin.sym} 1980 300 0 0 {name=l44 lab=O3}
C {lab_pin.sym} 2020 330 0 0 {name=l45 lab=OUT}
C {lab_pin.sym} 2020 300 0 0 {name=l46 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {logic-level output, half of M10} 40 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 0 {name=l47 lab=OUT}
C {lab_pin.sym} -20 600 0 0 {name=l48 lab=O3}
C {lab_pin.sym} 20 630 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l50 lab=VSS}
T {OUT is high when IN < VTH. IB takes 1 uA, total bias 5 uA} 0 -300 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=IN}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VTH}
C {iopin.sym} -400 80 0 0 {name=p3 lab=OUT}
C {iopin.sym} -400 120 0 0 {name=p4 lab=IB}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VDDD}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
