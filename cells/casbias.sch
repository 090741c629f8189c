v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MN0: bias
input, 2 uA} -690 330 0 0 0.2 0.2 {}
T {MN1: 2 uA to the
PMOS reference} -250 340 0 0 0.2 0.2 {}
T {MP0: PMOS reference} -260 -300 0 0 0.2 0.2 {}
T {MPS: 3 uA shared
by MPF and MPA} 170 -300 0 0 0.2 0.2 {}
T {MPF: senses the bases} 40 30 0 0 0.2 0.2 {}
T {MPA: matches MPF, so
N2 copies the bases} 340 30 0 0 0.2 0.2 {}
T {MN2: 4.5 uA, MPA
plus the stack} 370 340 0 0 0.2 0.2 {}
T {R1: 33 k, 0.1 V collector-base
voltage at the limit current} 650 310 0 0 0.2 0.2 {}
T {MPB: 3 uA stack current} 690 -300 0 0 0.2 0.2 {}
T {MREP: a cascode finger plus 10% at 3 uA,
density of 23 uA in a cascode} 660 -100 0 0 0.2 0.2 {}
T {MP2: 1 uA, falls off
gracefully at low VDD} 1030 -300 0 0 0.2 0.2 {}
T {MDG: level shift for the
dump cascode gate} 1070 0 0 0 0.2 0.2 {}
T {R2: 50 k trim of the
dump cascode gate} 1120 160 0 0 0.2 0.2 {}
T {MPF2: second base follower} 1070 290 0 0 0.2 0.2 {}
T {ESTIMATED WIRE LOADS} -680 530 0 0 0.25 0.25 {}
T {Estimates of routing at 0.15 fF per um, from the route length that each net will have
in a compact layout of the cell (below each capacitor). They are dropped once the cell is drawn.} -680 550 0 0 0.18 0.18 {}
T {50 um} -655 705 0 0 0.18 0.18 {}
T {15 um} -505 705 0 0 0.18 0.18 {}
T {25 um} -355 705 0 0 0.18 0.18 {}
T {10 um} -205 705 0 0 0.18 0.18 {}
T {20 um} -55 705 0 0 0.18 0.18 {}
L 4 -720 520 80 520 {dash=5}
L 4 80 520 80 750 {dash=5}
L 4 80 750 -720 750 {dash=5}
L 4 -720 750 -720 520 {dash=5}
C {ipin.sym} -700 -50 0 0 {name=p1 lab=BASE}
C {opin.sym} 1300 -150 0 0 {name=p2 lab=VG}
C {opin.sym} 1300 -70 0 0 {name=p3 lab=VGD}
C {opin.sym} 1300 100 0 0 {name=p4 lab=VL}
C {ipin.sym} -700 290 0 0 {name=p5 lab=IB}
C {iopin.sym} -700 -400 0 1 {name=p6 lab=VDD}
C {iopin.sym} -700 450 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 350 0 0 {name=MN0 l=4u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -340 350 0 0 {name=MN1 l=4u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -250 0 1 {name=MP0 l=4u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -250 0 0 {name=MPS l=4u w=12u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -50 0 0 {name=MPF l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -50 0 0 {name=MPA l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 350 0 0 {name=MN2 l=4u w=9u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 620 170 0 0 {name=R1 w=0.5e-6 l=11.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -250 0 0 {name=MPB l=4u w=12u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 50 0 0 {name=MREP l=0.5u w=5.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -250 0 0 {name=MP2 l=4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 20 0 0 {name=MDG l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 960 170 0 0 {name=R2 w=0.5e-6 l=17e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 270 0 0 {name=MPF2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 50 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 960 20 0 1 {name=l2 lab=VSS}
C {lab_wire.sym} -100 -250 0 0 {name=l3 lab=PD}
C {lab_pin.sym} 580 -250 0 0 {name=l4 lab=PD}
C {lab_pin.sym} 920 -250 0 0 {name=l5 lab=PD}
C {lab_pin.sym} 280 350 0 0 {name=l6 lab=IB}
C {lab_wire.sym} 200 -120 0 0 {name=l7 lab=SF}
C {lab_wire.sym} 470 250 0 0 {name=l8 lab=N2}
C {lab_wire.sym} 960 80 0 1 {name=l9 lab=Q}
C {lab_wire.sym} 960 230 0 1 {name=l10 lab=S2}
C {lab_pin.sym} 920 270 0 0 {name=l11 lab=BASE}
C {capa.sym} -640 660 0 0 {name=CW_PD value=7.5f m=1}
C {lab_pin.sym} -640 630 0 0 {name=l20 lab=PD}
C {lab_pin.sym} -640 690 0 0 {name=l21 lab=VSS}
C {capa.sym} -490 660 0 0 {name=CW_SF value=2.25f m=1}
C {lab_pin.sym} -490 630 0 0 {name=l22 lab=SF}
C {lab_pin.sym} -490 690 0 0 {name=l23 lab=VSS}
C {capa.sym} -340 660 0 0 {name=CW_N2 value=3.75f m=1}
C {lab_pin.sym} -340 630 0 0 {name=l24 lab=N2}
C {lab_pin.sym} -340 690 0 0 {name=l25 lab=VSS}
C {capa.sym} -190 660 0 0 {name=CW_Q value=1.5f m=1}
C {lab_pin.sym} -190 630 0 0 {name=l26 lab=Q}
C {lab_pin.sym} -190 690 0 0 {name=l27 lab=VSS}
C {capa.sym} -40 660 0 0 {name=CW_S2 value=3f m=1}
C {lab_pin.sym} -40 630 0 0 {name=l28 lab=S2}
C {lab_pin.sym} -40 690 0 0 {name=l29 lab=VSS}
N -700 -400 -320 -400 {}
N -320 -400 100 -400 {}
N 100 -400 620 -400 {}
N 620 -400 960 -400 {}
N -700 450 -480 450 {}
N -480 450 -320 450 {}
N -320 450 20 450 {}
N 20 450 320 450 {}
N 320 450 960 450 {}
N -320 -400 -320 -280 {}
N -320 -280 -320 -250 {}
N 100 -400 100 -280 {}
N 100 -280 100 -250 {}
N 620 -400 620 -280 {}
N 620 -280 620 -250 {}
N 960 -400 960 -280 {}
N 960 -280 960 -250 {}
N -480 450 -480 380 {}
N -480 380 -480 350 {}
N -320 450 -320 380 {}
N -320 380 -320 350 {}
N 320 450 320 380 {}
N 320 380 320 350 {}
N -700 290 -540 290 {}
N -540 290 -480 290 {}
N -480 290 -380 290 {}
N -380 290 -380 350 {}
N -380 350 -360 350 {}
N -540 290 -540 350 {}
N -540 350 -520 350 {}
N -480 290 -480 320 {}
N -320 -220 -320 -190 {}
N -320 -190 -320 320 {}
N -280 -250 -240 -250 {}
N -240 -250 -100 -250 {}
N -100 -250 60 -250 {}
N -240 -250 -240 -190 {}
N -240 -190 -320 -190 {}
N -700 -50 -20 -50 {}
N 20 -50 20 -80 {}
N 20 -80 20 -120 {}
N 20 -120 100 -120 {}
N 100 -120 200 -120 {}
N 200 -120 320 -120 {}
N 320 -120 320 -80 {}
N 320 -80 320 -50 {}
N 100 -220 100 -120 {}
N 20 -20 20 450 {}
N 280 -50 260 -50 {}
N 260 -50 260 10 {}
N 260 10 320 10 {}
N 320 -20 320 10 {}
N 320 10 320 250 {}
N 320 250 320 320 {}
N 620 200 620 250 {}
N 620 250 470 250 {}
N 470 250 320 250 {}
N 620 -220 620 -150 {}
N 620 -150 620 0 {}
N 620 0 620 20 {}
N 580 50 560 50 {}
N 560 50 560 0 {}
N 560 0 620 0 {}
N 620 -150 1300 -150 {}
N 620 80 620 100 {}
N 620 100 620 140 {}
N 620 100 1300 100 {}
N 960 -220 960 -70 {}
N 960 -70 960 -40 {}
N 960 -40 960 -10 {}
N 920 20 900 20 {}
N 900 20 900 -40 {}
N 900 -40 960 -40 {}
N 960 -70 1300 -70 {}
N 960 50 960 80 {}
N 960 80 960 120 {}
N 960 120 960 140 {}
N 960 200 960 230 {}
N 960 230 960 240 {}
N 960 240 960 270 {}
N 960 300 960 450 {}
