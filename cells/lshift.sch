v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -100 0 0 0 {name=p1 lab=IN}
C {opin.sym} 780 0 0 0 {name=p2 lab=OUT}
C {opin.sym} 780 100 0 0 {name=p3 lab=OUTB}
C {iopin.sym} -100 -200 0 0 {name=p4 lab=VDD}
C {iopin.sym} -100 -120 0 0 {name=p5 lab=VDDD}
C {iopin.sym} -100 160 0 0 {name=p6 lab=VSS}
N -100 -200 140 -200 {lab=VDD}
N 140 -200 440 -200 {lab=VDD}
N 440 -200 640 -200 {lab=VDD}
N -100 -120 120 -120 {lab=VDDD}
N 120 -120 140 -120 {lab=VDDD}
N -100 160 120 160 {lab=VSS}
N 120 160 140 160 {lab=VSS}
N 140 160 420 160 {lab=VSS}
N 420 160 440 160 {lab=VSS}
N 440 160 620 160 {lab=VSS}
N 620 160 640 160 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=MP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=MN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 -90 120 -120 {}
N 120 90 120 160 {}
N 120 -60 140 -60 {}
N 140 -60 140 -120 {}
N 120 60 140 60 {}
N 140 60 140 160 {}
N -100 0 40 0 {lab=IN}
N 40 0 80 0 {}
N 80 -60 80 0 {}
N 80 0 80 60 {}
N 120 -30 120 0 {lab=INB}
N 120 0 120 30 {lab=INB}
T {complement for the latch} 150 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -60 0 0 {name=MP1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 60 0 0 {name=MN1 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -60 0 0 {name=MP2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 60 0 0 {name=MN2 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 -90 420 -200 {}
N 620 -90 620 -200 {}
N 420 90 420 160 {}
N 620 90 620 160 {}
N 420 -60 440 -60 {}
N 440 -60 440 -200 {}
N 620 -60 640 -60 {}
N 640 -60 640 -200 {}
N 420 60 440 60 {}
N 440 60 440 160 {}
N 620 60 640 60 {}
N 640 60 640 160 {}
N 420 -30 420 0 {lab=OUTB}
N 420 0 420 30 {lab=OUTB}
N 620 -30 620 0 {lab=OUT}
N 620 0 620 30 {lab=OUT}
N 40 0 40 120 {}
N 40 120 360 120 {}
N 360 120 360 60 {}
N 360 60 380 60 {}
N 120 0 250 0 {}
N 250 0 250 130 {}
N 250 130 540 130 {}
N 540 130 540 60 {}
N 540 60 580 60 {}
N 420 0 500 0 {}
N 500 0 500 -60 {}
N 500 -60 580 -60 {}
N 500 0 500 100 {}
N 500 100 780 100 {}
N 620 0 700 0 {}
N 700 0 780 0 {}
N 700 0 700 -130 {}
N 700 -130 340 -130 {}
N 340 -130 340 -60 {}
N 340 -60 380 -60 {}
T {1 ns into a 0.5 pF gate line: 4 um pull-ups} 300 -260 0 0 0.25 0.25 {}
T {20 um pull-downs beat the 4 um pull-ups at 1.08 V on the gate} 300 200 0 0 0.25 0.25 {}
C {lab_wire.sym} 250 0 0 0 {name=l20 lab=INB}
T {ESTIMATED WIRE LOADS} -80 270 0 0 0.25 0.25 {}
T {Estimates of routing at 0.15 fF per um, from the route length that each net will have
in a compact layout of the cell (below each capacitor). They are dropped once the cell is drawn.} -80 290 0 0 0.18 0.18 {}
T {20 um} -55 445 0 0 0.18 0.18 {}
C {capa.sym} -40 400 0 0 {name=CW_INB value=3f m=1}
C {lab_pin.sym} -40 370 0 0 {name=l40 lab=INB}
C {lab_pin.sym} -40 430 0 0 {name=l41 lab=VSS}
T {20 um} 95 445 0 0 0.18 0.18 {}
C {capa.sym} 110 400 0 0 {name=CW_OUT value=3f m=1}
C {lab_pin.sym} 110 370 0 0 {name=l42 lab=OUT}
C {lab_pin.sym} 110 430 0 0 {name=l43 lab=VSS}
T {20 um} 245 445 0 0 0.18 0.18 {}
C {capa.sym} 260 400 0 0 {name=CW_OUTB value=3f m=1}
C {lab_pin.sym} 260 370 0 0 {name=l44 lab=OUTB}
C {lab_pin.sym} 260 430 0 0 {name=l45 lab=VSS}
T {Latch nodes: drain strap and cross-over to the other pull-up's gate,
on top of the line load that the control level adds to the output in use} 320 380 0 0 0.18 0.18 {}
L 4 -120 260 560 260 {dash=5}
L 4 560 260 560 490 {dash=5}
L 4 560 490 -120 490 {dash=5}
L 4 -120 490 -120 260 {dash=5}
