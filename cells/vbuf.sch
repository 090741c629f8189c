v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS} -20 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MB l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {unit sink, long L for ro} 40 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MT[1:0] l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tail, two units: 2 uA} 240 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 170 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} 180 200 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 220 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MS[3:0] l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {output sink, four units: 4 uA sets gm of MP at no load} 440 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 170 0 0 {name=l9 lab=OUT}
C {lab_pin.sym} 380 200 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 420 230 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l12 lab=VSS}
T {INPUT PAIR} -20 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MF l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {feedback side; L=4u keeps gm near 10 uS for a 250 kHz GBW} 40 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l13 lab=D1}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=OUT}
C {lab_pin.sym} 20 30 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 20 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MI l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {input side, matched to MF} 240 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 0 {name=l17 lab=X}
C {lab_pin.sym} 180 0 0 0 {name=l18 lab=IN}
C {lab_pin.sym} 220 30 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 220 0 0 0 {name=l20 lab=VSS}
T {LOAD AND OUTPUT} -20 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=ML1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror diode} 40 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -330 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l22 lab=D1}
C {lab_pin.sym} 20 -270 0 0 {name=l23 lab=D1}
C {lab_pin.sym} 20 -300 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=ML2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror output} 240 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -330 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 180 -300 0 0 {name=l26 lab=D1}
C {lab_pin.sym} 220 -270 0 0 {name=l27 lab=X}
C {lab_pin.sym} 220 -300 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MP l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {sources up to 40 uA into a rail with 1 V of gate drive} 440 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -330 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 380 -300 0 0 {name=l30 lab=X}
C {lab_pin.sym} 420 -270 0 0 {name=l31 lab=OUT}
C {lab_pin.sym} 420 -300 0 0 {name=l32 lab=VDD}
T {COMPENSATION} 580 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RZ w=1e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {2.6 kohm zero nulling, near 1/gm of MP} 620 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -30 0 0 {name=l33 lab=X}
C {lab_pin.sym} 600 30 0 0 {name=l34 lab=Z}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CC model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
T {5.4 pF Miller: 61 degrees with 20 pF at no load} 820 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 0 {name=l35 lab=Z}
C {lab_pin.sym} 800 30 0 0 {name=l36 lab=OUT}
C {iopin.sym} -200 -500 0 0 {name=p1 lab=IN}
C {iopin.sym} -200 -470 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 -440 0 0 {name=p3 lab=IB}
C {iopin.sym} -200 -410 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 -380 0 0 {name=p5 lab=VSS}
