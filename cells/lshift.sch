v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input inverter, drives one hv gate} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=INB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input inverter, half of MP0} 440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=INB}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pull-down, must beat MP1 at 1.08 V gate and 3.6 V ff} 840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=XB}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pull-down, as MN1} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=X}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=INB}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MP1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak long latch load so the pull-down wins} 1640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=X}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=XB}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MP2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak long latch load, as MP1} 2040 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=XB}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=X}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MP3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {first stage, small load on the latch} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=X}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=N1}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {first stage, half of MP3} 440 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 0 {name=l29 lab=N1}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=X}
C {lab_pin.sym} 420 330 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 300 0 0 {name=MP4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {second stage, taper of four} 840 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 270 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=N1}
C {lab_pin.sym} 820 330 0 0 {name=l35 lab=OUT}
C {lab_pin.sym} 820 300 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MN4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {second stage, half of MP4} 1240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 0 {name=l37 lab=OUT}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=N1}
C {lab_pin.sym} 1220 330 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=MP5 l=0.45u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {driver, 0.9 pF of switch gates under 3 ns at 2.7 V} 1640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 270 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=OUT}
C {lab_pin.sym} 1620 330 0 0 {name=l43 lab=OUTB}
C {lab_pin.sym} 1620 300 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=MN5 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {driver, falls under 3 ns into 0.9 pF at 2.7 V} 2040 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 270 0 0 {name=l45 lab=OUTB}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=OUT}
C {lab_pin.sym} 2020 330 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 2020 300 0 0 {name=l48 lab=VSS}
T {OUT follows IN and is for light loads, OUTB drives the switch gates} 0 -300 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=IN}
C {iopin.sym} -400 40 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 80 0 0 {name=p3 lab=OUTB}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
