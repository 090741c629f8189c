v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -500 -400 820 -400 {}
N -500 400 820 400 {}
N -500 250 -320 250 {}
N -320 250 -280 250 {}
N -280 250 -280 270 {}
N -320 300 -320 250 {}
N -280 330 -280 400 {}
N -280 250 180 250 {}
N 180 250 600 250 {}
N 600 250 600 200 {}
N 180 250 180 200 {}
N 220 230 220 400 {}
N 640 230 640 400 {}
N -500 50 80 50 {}
N -500 150 270 150 {}
N 270 150 270 50 {}
N 270 50 300 50 {}
N 120 80 120 120 {}
N 120 120 260 120 {}
N 260 120 340 120 {}
N 340 120 340 80 {}
N 220 170 220 120 {}
N 120 -120 120 -100 {}
N 120 -100 120 -60 {}
N 120 -60 120 20 {}
N 80 -150 80 -100 {}
N 80 -100 120 -100 {}
N 120 -100 300 -100 {}
N 300 -100 300 -150 {}
N 340 -120 340 -60 {}
N 340 -60 340 -20 {}
N 340 -20 340 20 {}
N 120 -180 120 -400 {}
N 340 -180 340 -400 {}
N 340 -60 600 -60 {}
N 600 -60 600 -150 {}
N 640 -180 640 -400 {}
N 640 -120 640 -20 {}
N 640 -20 640 20 {}
N 640 20 640 170 {}
N 640 20 900 20 {}
N 340 -20 390 -20 {}
N 450 -20 470 -20 {}
N 470 -20 490 -20 {}
N 550 -20 640 -20 {}
T {35 um} -410 680 0 0 0.15 0.15 {}
T {20 um} -260 680 0 0 0.15 0.15 {}
T {20 um} -110 680 0 0 0.15 0.15 {}
T {12 um} 40 680 0 0 0.15 0.15 {}
T {ESTIMATED WIRE LOADS
Internal nets at about 0.15 fF per um of Metal2, from the route length of a compact
floorplan (below each). They go once the cell is drawn and extracted.} -480 500 0 0 0.2 0.2 {}
T {MB: diode for the 0.5 uA on IB} -480 330 0 0 0.15 0.15 {}
T {MT: tail, 6 uA (12 MB units)} 240 170 0 0 0.15 0.15 {}
T {MS: class-A sink, 20 uA. It sets MO's quiescent gm, so
the output pole stays above the crossover with
the Range 2 integrator joined} 660 220 0 0 0.15 0.15 {}
T {M1, M2: NMOS pair, 3 uA each, 4 um long
for the first-stage gain that holds the
load error near 0.5 mV at 33 uA} 150 60 0 0 0.15 0.15 {}
T {M3, M4: mirror, 8/4 at 3 uA, so that D1 sits
near the quiescent gate of MO and the
systematic offset stays near 1 mV} 150 -250 0 0 0.15 0.15 {}
T {MO: pull-up, 160/0.5 in weak inversion, so its
gm follows the load up to 33 uA and the
Miller cap pulls it on at a dump} 660 -250 0 0 0.15 0.15 {}
T {RZ, CC: 31 kohm and 0.5 pF. The 8.6 pF of the Range 2
integrator joins at no load, so MS takes 20 uA and
the tail 3 uA a side to hold near 50 degrees and settle
the dump to 1.6 mV by 375 ns at the slow corner} 420 40 0 0 0.15 0.15 {}
L 4 -490 490 330 490 {dash=5}
L 4 330 490 330 720 {dash=5}
L 4 330 720 -490 720 {dash=5}
L 4 -490 720 -490 490 {dash=5}
C {ipin.sym} -500 150 0 0 {name=p1 lab=IN}
C {ipin.sym} -500 50 0 0 {name=p2 lab=FB}
C {opin.sym} 900 20 0 0 {name=p3 lab=OUT}
C {ipin.sym} -500 250 0 0 {name=p4 lab=IB}
C {iopin.sym} -500 -400 0 0 {name=p5 lab=VDD}
C {iopin.sym} -500 400 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 300 0 0 {name=MB l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MT l=4u w=12u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 200 0 0 {name=MS l=4u w=40u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 50 0 0 {name=M1 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 50 0 0 {name=M2 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -150 0 0 {name=M3 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -150 0 0 {name=M4 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -150 0 0 {name=MO l=0.5u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 420 -20 1 0 {name=RZ w=1e-6 l=120e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 520 -20 1 0 {name=CC model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {capa.sym} -420 640 0 0 {name=CWX value=5f m=1}
C {capa.sym} -270 640 0 0 {name=CWD1 value=3f m=1}
C {capa.sym} -120 640 0 0 {name=CWTAIL value=3f m=1}
C {capa.sym} 30 640 0 0 {name=CWZ value=2f m=1}
C {lab_pin.sym} -280 300 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 640 200 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 50 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 340 50 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 120 -150 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 340 -150 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 640 -150 0 1 {name=l8 lab=VDD}
C {lab_wire.sym} 340 -60 0 0 {name=l9 lab=X}
C {lab_wire.sym} 120 -60 0 0 {name=l10 lab=D1}
C {lab_wire.sym} 260 120 0 0 {name=l11 lab=TAIL}
C {lab_wire.sym} 470 -20 0 0 {name=l12 lab=Z}
C {lab_pin.sym} -420 610 0 0 {name=l13 lab=X}
C {lab_pin.sym} -420 670 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -270 610 0 0 {name=l15 lab=D1}
C {lab_pin.sym} -270 670 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} -120 610 0 0 {name=l17 lab=TAIL}
C {lab_pin.sym} -120 670 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 30 610 0 0 {name=l19 lab=Z}
C {lab_pin.sym} 30 670 0 0 {name=l20 lab=VSS}
