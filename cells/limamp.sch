v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MN0: bias input, 2 uA} -240 290 0 0 0.2 0.2 {}
T {MNT: 4 uA tail} 210 290 0 0 0.2 0.2 {}
T {MN1, MN2: large pair for low
offset against the 8 mV window} 20 -150 0 0 0.2 0.2 {}
T {MP1, MP2: mirror load} 290 -300 0 0 0.2 0.2 {}
T {MPO: sources 70 uA of dump
base current at 2.7 V} 1000 -130 0 0 0.2 0.2 {}
T {MNO: 20 uA pull-down turns the
dump off within 0.1 us of an
overload ending} 1000 270 0 0 0.2 0.2 {}
T {RZ: 20 k moves the Miller zero
into the left half plane} 640 -50 0 0 0.2 0.2 {}
T {CC: 0.25 pF Miller compensation,
so the dump base slews 16 V per us} 640 80 0 0 0.2 0.2 {}
T {ESTIMATED WIRE LOADS} -680 480 0 0 0.25 0.25 {}
T {Estimates of routing at 0.15 fF per um, from the route length that each net will have
in a compact layout of the cell (below each capacitor). They are dropped once the cell is drawn.} -680 500 0 0 0.18 0.18 {}
T {20 um} -655 655 0 0 0.18 0.18 {}
T {25 um} -505 655 0 0 0.18 0.18 {}
T {35 um} -355 655 0 0 0.18 0.18 {}
T {10 um} -205 655 0 0 0.18 0.18 {}
L 4 -720 470 80 470 {dash=5}
L 4 80 470 80 700 {dash=5}
L 4 80 700 -720 700 {dash=5}
L 4 -720 700 -720 470 {dash=5}
C {ipin.sym} -700 50 0 0 {name=p1 lab=IN}
C {ipin.sym} -700 110 0 0 {name=p2 lab=REF}
C {opin.sym} 1200 120 0 0 {name=p3 lab=OUT}
C {ipin.sym} -700 230 0 0 {name=p4 lab=IB}
C {iopin.sym} -700 -400 0 1 {name=p5 lab=VDD}
C {iopin.sym} -700 400 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -360 300 0 0 {name=MN0 l=4u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 300 0 0 {name=MNT l=4u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 50 0 0 {name=MN1 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 50 0 0 {name=MN2 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -250 0 1 {name=MP1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -250 0 0 {name=MP2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -100 0 0 {name=MPO l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=MNO l=4u w=40u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 460 -30 0 0 {name=RZ w=0.5e-6 l=6.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 460 90 0 0 {name=CC model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -20 50 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 240 50 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 880 300 0 0 {name=l3 lab=IB}
C {lab_wire.sym} 60 140 0 0 {name=l4 lab=TAIL}
C {lab_wire.sym} -20 -100 0 1 {name=l5 lab=X1}
C {lab_wire.sym} 340 -100 0 0 {name=l6 lab=X}
C {lab_wire.sym} 460 40 0 1 {name=l7 lab=XZ}
C {capa.sym} -640 610 0 0 {name=CW_TAIL value=3f m=1}
C {lab_pin.sym} -640 580 0 0 {name=l20 lab=TAIL}
C {lab_pin.sym} -640 640 0 0 {name=l21 lab=VSS}
C {capa.sym} -490 610 0 0 {name=CW_X1 value=3.75f m=1}
C {lab_pin.sym} -490 580 0 0 {name=l22 lab=X1}
C {lab_pin.sym} -490 640 0 0 {name=l23 lab=VSS}
C {capa.sym} -340 610 0 0 {name=CW_X value=5.25f m=1}
C {lab_pin.sym} -340 580 0 0 {name=l24 lab=X}
C {lab_pin.sym} -340 640 0 0 {name=l25 lab=VSS}
C {capa.sym} -190 610 0 0 {name=CW_XZ value=1.5f m=1}
C {lab_pin.sym} -190 580 0 0 {name=l26 lab=XZ}
C {lab_pin.sym} -190 640 0 0 {name=l27 lab=VSS}
N -700 -400 -20 -400 {}
N -20 -400 240 -400 {}
N 240 -400 920 -400 {}
N -700 400 -340 400 {}
N -340 400 120 400 {}
N 120 400 920 400 {}
N -20 -400 -20 -280 {}
N -20 -280 -20 -250 {}
N 240 -400 240 -280 {}
N 240 -280 240 -250 {}
N 920 -400 920 -130 {}
N 920 -130 920 -100 {}
N -340 400 -340 330 {}
N -340 330 -340 300 {}
N 120 400 120 330 {}
N 120 330 120 300 {}
N 920 400 920 330 {}
N 920 330 920 300 {}
N -700 230 -420 230 {}
N -420 230 -340 230 {}
N -340 230 60 230 {}
N 60 230 60 300 {}
N 60 300 80 300 {}
N -340 230 -340 270 {}
N -420 230 -420 300 {}
N -420 300 -380 300 {}
N -700 50 -60 50 {}
N -700 110 180 110 {}
N 180 110 180 50 {}
N 180 50 200 50 {}
N -20 80 -20 140 {}
N -20 140 60 140 {}
N 60 140 120 140 {}
N 120 140 240 140 {}
N 240 140 240 80 {}
N 120 140 120 270 {}
N 20 -250 80 -250 {}
N 80 -250 200 -250 {}
N 80 -250 80 -190 {}
N 80 -190 -20 -190 {}
N -20 -220 -20 -190 {}
N -20 -190 -20 -100 {}
N -20 -100 -20 20 {}
N 240 -220 240 -100 {}
N 240 -100 240 20 {}
N 240 -100 340 -100 {}
N 340 -100 460 -100 {}
N 460 -100 880 -100 {}
N 460 -100 460 -60 {}
N 460 0 460 40 {}
N 460 40 460 60 {}
N 460 120 920 120 {}
N 920 -70 920 120 {}
N 920 120 920 270 {}
N 920 120 1200 120 {}
