v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -500 -400 620 -400 {}
N -500 400 620 400 {}
N -500 250 -320 250 {}
N -320 250 -280 250 {}
N -280 250 -280 270 {}
N -320 300 -320 250 {}
N -280 330 -280 400 {}
N -280 250 180 250 {}
N 180 250 180 200 {}
N 220 230 220 400 {}
N -500 50 80 50 {}
N -500 150 270 150 {}
N 270 150 270 50 {}
N 270 50 300 50 {}
N 120 80 120 120 {}
N 120 120 220 120 {}
N 220 120 340 120 {}
N 340 120 340 80 {}
N 220 170 220 120 {}
N 120 -120 120 -100 {}
N 120 -100 120 -60 {}
N 120 -60 120 20 {}
N 80 -150 80 -100 {}
N 80 -100 120 -100 {}
N 120 -100 300 -100 {}
N 300 -100 300 -150 {}
N 340 -120 340 -20 {}
N 340 -20 340 20 {}
N 340 -20 580 -20 {}
N 580 -20 700 -20 {}
N 120 -180 120 -400 {}
N 340 -180 340 -400 {}
N -500 -320 500 -320 {}
N 500 -320 500 -150 {}
N 500 -150 540 -150 {}
N 580 -180 580 -260 {}
N 580 -260 700 -260 {}
N 580 -120 580 -20 {}
T {25 um} -410 680 0 0 0.15 0.15 {}
T {30 um} -260 680 0 0 0.15 0.15 {}
T {ESTIMATED WIRE LOADS
Internal nets at about 0.15 fF per um of Metal2, from the route
length of a compact floorplan (below each). They go once the
cell is drawn and extracted.} -480 500 0 0 0.2 0.2 {}
T {MB: diode for the 0.5 uA on IB} -480 330 0 0 0.15 0.15 {}
T {MT: tail, 4 uA (eight MB units)} 240 170 0 0 0.15 0.15 {}
T {M1, M2: NMOS pair, 2 uA each, 32/2 in weak
inversion for gm, 64 um2 each for the 1/f noise} 150 60 0 0 0.15 0.15 {}
T {M3, M4: mirror, 16/4 in moderate inversion: strong
enough that its noise stays below the pair's, yet
saturated with the 0.35 V that OUT leaves at 2.7 V} 150 -250 0 0 0.15 0.15 {}
T {One stage into the 150 pF on OUT: about 20 kohm
and a 3 us time constant, 12 uV rms above 1 kHz
at 125 C} 380 -80 0 0 0.15 0.15 {}
T {MPRE: joins OUT to PRE (the hold reference) while TMR is low
at start-up, because the 4 uA tail alone would take 90 us
to charge the 150 pF. 1 kohm on, its well on PRE against the body
effect, off once TMR passes about 1.6 V, some 10 us after the supply} 600 -380 0 0 0.15 0.15 {}
L 4 -490 490 100 490 {dash=5}
L 4 100 490 100 720 {dash=5}
L 4 100 720 -490 720 {dash=5}
L 4 -490 720 -490 490 {dash=5}
C {ipin.sym} -500 50 0 0 {name=p1 lab=IN}
C {ipin.sym} -500 150 0 0 {name=p2 lab=FB}
C {opin.sym} 700 -20 0 0 {name=p3 lab=OUT}
C {ipin.sym} -500 250 0 0 {name=p4 lab=IB}
C {ipin.sym} -500 -320 0 0 {name=p5 lab=TMR}
C {ipin.sym} 700 -260 0 0 {name=p6 lab=PRE}
C {iopin.sym} -500 -400 0 0 {name=p7 lab=VDD}
C {iopin.sym} -500 400 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 300 0 0 {name=MB l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MT l=4u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 50 0 0 {name=M1 l=2u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 50 0 0 {name=M2 l=2u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -150 0 0 {name=M3 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -150 0 0 {name=M4 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -150 0 0 {name=MPRE l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {capa.sym} -420 640 0 0 {name=CWD1 value=4f m=1}
C {capa.sym} -270 640 0 0 {name=CWTAIL value=4f m=1}
C {lab_pin.sym} -280 300 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 120 50 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 340 50 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 120 -150 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 340 -150 0 1 {name=l6 lab=VDD}
C {lab_wire.sym} 120 -60 0 0 {name=l7 lab=D1}
C {lab_wire.sym} 220 120 0 0 {name=l8 lab=TAIL}
C {lab_pin.sym} 580 -150 0 1 {name=l9 lab=PRE}
C {lab_pin.sym} -420 610 0 0 {name=l10 lab=D1}
C {lab_pin.sym} -420 670 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} -270 610 0 0 {name=l12 lab=TAIL}
C {lab_pin.sym} -270 670 0 0 {name=l13 lab=VSS}
