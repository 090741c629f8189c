v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MB: 1 uA bias diode,
long for matching} -420 40 0 0 0.2 0.2 {}
T {MT: tail, two copies
of the diode, 2 uA} 160 225 0 0 0.2 0.2 {}
T {M1, M2: input pair, wide for weak inversion
at 1 uA, about 10 fF on IN} -300 -60 0 0 0.2 0.2 {}
T {M3, M4: mirror load. The diode on the IN side
keeps IN free of kickback. DB falls when IN < VTH.
Small for low capacitance on DB} 40 -300 0 0 0.2 0.2 {}
T {R1: 400 kOhm, gain 4 to 8 with DB held
within 0.4 V of balance, so DB never
slews from the rail} 75 -190 0 0 0.2 0.2 {}
T {M6: two copies of M4, 2 uA at balance
against M7, for a 25 ns decision at 125 C} 600 -300 0 0 0.2 0.2 {}
T {M7: 2 uA sink,
two copies of the diode} 600 225 0 0 0.2 0.2 {}
T {M8, M9: thick-oxide inverter on VDDD
takes the VDD-level O2, no static current
at either rail. M9 small, a light load on O2} 800 110 0 0 0.2 0.2 {}
T {M10, M11: logic-level output, drives one kit gate.
M11 is half of M10} 900 -160 0 0 0.2 0.2 {}
T {OUT is high when IN < VTH. IB takes 1 uA, total bias 5 uA} -700 -480 0 0 0.3 0.3 {}
T {ESTIMATED WIRE LOADS} -680 400 0 0 0.25 0.25 {}
T {Estimates of routing at 0.15 fF per um, from the route length that each net will have
in a compact layout of the cell (below each capacitor). They are dropped once the cell is drawn.} -680 420 0 0 0.18 0.18 {}
T {10 um} -655 575 0 0 0.18 0.18 {}
T {20 um} -505 575 0 0 0.18 0.18 {}
T {20 um} -355 575 0 0 0.18 0.18 {}
T {15 um} -205 575 0 0 0.18 0.18 {}
T {8 um} -55 575 0 0 0.18 0.18 {}
L 4 -700 390 90 390 {dash=5}
L 4 90 390 90 650 {dash=5}
L 4 90 650 -700 650 {dash=5}
L 4 -700 650 -700 390 {dash=5}
C {ipin.sym} -700 0 0 0 {name=p1 lab=IN}
C {ipin.sym} -700 250 0 0 {name=p2 lab=VTH}
C {opin.sym} 1180 0 0 0 {name=p3 lab=OUT}
C {ipin.sym} -700 120 0 0 {name=p4 lab=IB}
C {iopin.sym} -700 -320 0 1 {name=p5 lab=VDD}
C {iopin.sym} -700 -380 0 1 {name=p6 lab=VDDD}
C {iopin.sym} -700 300 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 180 0 0 {name=MB l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 130 180 0 0 {name=MT l=4u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 0 0 0 {name=M1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 0 0 1 {name=M2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 1 {name=M3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=M4 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/rhigh.sym} 150 -100 0 0 {name=R1 w=0.5e-6 l=147e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -200 0 0 {name=M6 l=1u w=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 180 0 0 {name=M7 l=4u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 180 0 0 {name=l3 lab=IB}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -60 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 60 0 0 {name=M9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -60 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 60 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} -20 -100 0 0 {name=l4 lab=DA}
C {lab_wire.sym} 320 -60 0 0 {name=l5 lab=DB}
C {lab_wire.sym} 240 80 0 0 {name=l6 lab=TAIL}
C {lab_wire.sym} 580 -100 0 0 {name=l7 lab=O2}
C {lab_wire.sym} 860 0 0 0 {name=l8 lab=O3}
C {capa.sym} -640 530 0 0 {name=CW_TAIL value=1.5f m=1}
C {lab_pin.sym} -640 500 0 0 {name=l9 lab=TAIL}
C {lab_pin.sym} -640 560 0 0 {name=l10 lab=VSS}
C {capa.sym} -490 530 0 0 {name=CW_DA value=3f m=1}
C {lab_pin.sym} -490 500 0 0 {name=l11 lab=DA}
C {lab_pin.sym} -490 560 0 0 {name=l12 lab=VSS}
C {capa.sym} -340 530 0 0 {name=CW_DB value=3f m=1}
C {lab_pin.sym} -340 500 0 0 {name=l13 lab=DB}
C {lab_pin.sym} -340 560 0 0 {name=l14 lab=VSS}
C {capa.sym} -190 530 0 0 {name=CW_O2 value=2.25f m=1}
C {lab_pin.sym} -190 500 0 0 {name=l15 lab=O2}
C {lab_pin.sym} -190 560 0 0 {name=l16 lab=VSS}
C {capa.sym} -40 530 0 0 {name=CW_O3 value=1.2f m=1}
C {lab_pin.sym} -40 500 0 0 {name=l17 lab=O3}
C {lab_pin.sym} -40 560 0 0 {name=l18 lab=VSS}
N -280 180 -280 210 {}
N -280 210 -280 300 {}
N 150 180 150 210 {}
N 150 210 150 300 {}
N -700 120 -340 120 {}
N -340 120 -280 120 {}
N -280 120 -280 150 {}
N -340 180 -320 180 {}
N -340 120 -340 180 {}
N -280 120 90 120 {}
N 90 120 90 180 {}
N 90 180 110 180 {}
N -20 -230 -20 -200 {}
N -20 -320 -20 -230 {}
N 320 -230 320 -200 {}
N 320 -320 320 -230 {}
N -700 0 -60 0 {}
N -700 250 400 250 {}
N 400 0 400 250 {}
N 360 0 400 0 {}
N -20 30 -20 80 {}
N -20 80 150 80 {}
N 150 80 240 80 {}
N 240 80 320 80 {}
N 320 30 320 80 {}
N 150 80 150 150 {}
N 20 -200 60 -200 {}
N 60 -200 280 -200 {}
N -20 -170 -20 -140 {}
N -20 -140 60 -140 {}
N 60 -200 60 -140 {}
N -20 -140 -20 -100 {}
N -20 -100 -20 -70 {}
N -20 -70 -20 -30 {}
N 320 -170 320 -130 {}
N 320 -130 320 -100 {}
N 320 -100 320 -60 {}
N 320 -60 320 -30 {}
N -20 -70 150 -70 {}
N 150 -130 320 -130 {}
N 580 -230 580 -200 {}
N 580 -320 580 -230 {}
N 580 180 580 210 {}
N 580 210 580 300 {}
N 320 -100 500 -100 {}
N 500 -200 500 -100 {}
N 500 -200 540 -200 {}
N 580 -170 580 -100 {}
N 580 -100 580 0 {}
N 580 0 580 150 {}
N -700 -320 -20 -320 {}
N -20 -320 320 -320 {}
N 320 -320 580 -320 {}
N 780 -90 780 -60 {}
N 780 -380 780 -90 {}
N 780 60 780 90 {}
N 780 90 780 300 {}
N 1000 -90 1000 -60 {}
N 1000 -380 1000 -90 {}
N 1000 60 1000 90 {}
N 1000 90 1000 300 {}
N 580 0 720 0 {}
N 720 -60 740 -60 {}
N 720 -60 720 0 {}
N 720 0 720 60 {}
N 720 60 740 60 {}
N 780 -30 780 0 {}
N 780 0 780 30 {}
N 780 0 860 0 {}
N 860 0 940 0 {}
N 940 -60 960 -60 {}
N 940 -60 940 0 {}
N 940 0 940 60 {}
N 940 60 960 60 {}
N 1000 -30 1000 0 {}
N 1000 0 1000 30 {}
N 1000 0 1180 0 {}
N -700 -380 780 -380 {}
N 780 -380 1000 -380 {}
N -700 300 -280 300 {}
N -280 300 150 300 {}
N 150 300 580 300 {}
N 580 300 780 300 {}
N 780 300 1000 300 {}
